# ------------------------------------------------------------------------------
# test_flow.py   Reading of the stock flow's metrics and final reports
# ------------------------------------------------------------------------------

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# The flow folder is no package, so the bench loads from its path.
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

KNOWN = {"setup_slack_ns": 12.5, "hold_slack_ns": -0.0375, "route_violations": 5, "area_um2": 4900, "cell_count": 80}


def work_tree(root, report="flow_report.json"):
    logs, results = bench.folder(root, "logs"), bench.folder(root, "results")
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / report, logs / "6_report.json")
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    shutil.copy(CASES / "flow_final.sdc", results / "6_final.sdc")
    return root


def rewrite_report(root, change):
    path = bench.folder(root, "logs") / "6_report.json"
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


def fake_flow(root, recipe):
    (root / "Makefile").write_text(f"finish clean_synth synth:\n\t{recipe}\n")
    return root


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_reports_give_their_figures(tmp_path):
    figures = bench.figures(work_tree(tmp_path))
    assert figures == pytest.approx(KNOWN)
    assert isinstance(figures["route_violations"], int) and isinstance(figures["cell_count"], int)


def test_electrical_violations_are_counted(tmp_path):
    # 1 max slew, 10 max capacitance and 100 max fanout on top of the route's 5
    figures = bench.figures(work_tree(tmp_path, "flow_report_electrical.json"))
    assert figures["route_violations"] == 116


def test_report_without_a_fanout_count_fails(tmp_path):
    with pytest.raises(bench.FlowError, match="no finite number for finish__timing__drv__max_fanout "):
        bench.figures(work_tree(tmp_path, "flow_report_no_fanout.json"))


def test_figures_print_as_name_and_number(tmp_path, capsys):
    bench.print_figures(bench.figures(work_tree(tmp_path)))
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 12.5000", "hold_slack_ns = -0.0375", "route_violations = 5",
                     "area_um2 = 4900", "cell_count = 80"]


# ------------------------------------------------------------------------------
# Missing or garbled reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["logs/6_report.json", "logs/5_2_route.json", "logs/6_report.log",
                                  "results/6_final.sdc"])
def test_missing_report_fails(tmp_path, name):
    work_tree(tmp_path)
    kind, file_name = name.split("/")
    (bench.folder(tmp_path, kind) / file_name).unlink()
    with pytest.raises(bench.FlowError, match=f"wrote no .*{file_name}"):
        bench.figures(tmp_path)


def test_garbled_report_fails(tmp_path):
    with pytest.raises(bench.FlowError, match="not JSON"):
        bench.figures(work_tree(tmp_path, "flow_report_garbled.json"))


def test_report_that_is_no_table_fails(tmp_path):
    work_tree(tmp_path)
    (bench.folder(tmp_path, "logs") / "6_report.json").write_text("[12.5, 0.1]")
    with pytest.raises(bench.FlowError, match="no table"):
        bench.figures(tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("finish__timing__hold__ws",                       None,           "no finite number"),
    ("finish__timing__setup__ws",                      "N/A",          "no finite number"),
    ("finish__timing__setup__ws",                      float("inf"),   "no finite number"),
    ("finish__timing__hold__ws",                       True,           "no finite number"),
    ("finish__design__instance__count__class:tap_cell", 2.5,           "not a count"),
    ("finish__design__instance__count",                -1,             "not a count"),
    ("finish__timing__drv__max_slew",                  None,           "no finite number"),
    ("finish__timing__drv__max_cap",                   None,           "no finite number"),
    ("finish__timing__drv__max_cap",                   1.5,            "not a count"),
    ("finish__timing__drv__max_slew",                  "N/A",          "no finite number"),
])
def test_bad_metric_fails(tmp_path, key, value, message):
    work_tree(tmp_path)
    rewrite_report(tmp_path, lambda metrics: metrics.pop(key) if value is None else metrics.update({key: value}))
    with pytest.raises(bench.FlowError, match=message):
        bench.figures(tmp_path)


# ------------------------------------------------------------------------------
# Corners, extraction and derate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dropped, message", [("-corner fast", "fast corner"), ("RCX-0045", "no extraction")])
def test_final_log_without_a_corner_or_extraction_fails(tmp_path, dropped, message):
    log = bench.folder(work_tree(tmp_path), "logs") / "6_report.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if dropped not in line))
    with pytest.raises(bench.FlowError, match=message):
        bench.figures(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("set_timing_derate -late 1.0500\n",  "",                                     "no late derate"),
    ("-early 0.9500",                     "-early 0.9700",                        "no early derate"),
    ("-late 1.0500",                      "-late 1.05x",                          "not a number"),
    ("-late 1.0500",                      "-late -cell_delay 1.0500",             "not one plain"),
])
def test_wrong_derate_fails(tmp_path, old, new, message):
    sdc = bench.folder(work_tree(tmp_path), "results") / "6_final.sdc"
    sdc.write_text(sdc.read_text().replace(old, new))
    with pytest.raises(bench.FlowError, match=message):
        bench.figures(tmp_path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_failed_flow_exits_with_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path, "exit 3")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert "make finish stopped with exit code" in captured.err and "=" not in captured.out


def test_flow_that_writes_nothing_exits_with_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path, "@true")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert "wrote no" in captured.err and captured.out == ""


def test_missing_flow_home_exits_with_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert bench.main(["--synthesis-only", str(tmp_path)]) == 1
    assert "FLOW_HOME (unset)" in capsys.readouterr().err


def test_synthesis_without_netlist_exits_with_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path, "@true")))
    assert bench.main(["--synthesis-only", str(tmp_path / "synth")]) == 1
    assert "1_2_yosys.v" in capsys.readouterr().err
