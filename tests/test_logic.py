# ------------------------------------------------------------------------------
# test_logic.py   Counts, failures and fault patch of the logic command
# ------------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "trim_register_reversed_stored.patch"

specification = importlib.util.spec_from_file_location("logic", ROOT / "rtl" / "logic.py")
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)


def python(tmp_path, name, program, seconds=60):
    return logic.run([sys.executable, "-c", program], tmp_path, name, seconds)


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def test_count_read():
    assert logic.count("tone  code 13\nfailures = 3\ntrim_code = 13\n", "failures", "bench.log") == 3


def test_missing_count_fails():
    with pytest.raises(logic.LogicError, match="holds 0 lines 'failures = N'"):
        logic.count("tone  code 13\n", "failures", "bench.log")


def test_repeated_count_fails():
    with pytest.raises(logic.LogicError, match="holds 2 lines"):
        logic.count("failures = 0\nfailures = 2\n", "failures", "bench.log")


def test_count_is_whole_line():
    with pytest.raises(logic.LogicError, match="holds 0 lines"):
        logic.count("reset_failures = 0\nfailures = 0.5\n", "failures", "bench.log")


# ------------------------------------------------------------------------------
# Runs that cannot pass
# ------------------------------------------------------------------------------

def test_crash_fails_with_its_error_line(tmp_path):
    program = "import sys; print('failures = 0'); print('%Error: bench.sv:3: broken'); sys.exit(3)"
    with pytest.raises(logic.LogicError, match=r"exited with code 3 \(%Error: bench.sv:3: broken\)"):
        python(tmp_path, "crash", program)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="is not on the PATH"):
        logic.run([tmp_path / "absent_simulator"], tmp_path, "absent", 60)


def test_hung_run_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="did not end within 1 s"):
        python(tmp_path, "hung", "import time; time.sleep(30)", seconds=1)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="absent.sv is missing"):
        logic.sources(ROOT / "rtl" / "trim_register.sv", tmp_path / "absent.sv")


def test_failed_bench_prints_no_figure(monkeypatch, tmp_path, capsys):
    def broken(folder):
        raise logic.LogicError("logic_bench_build exited with code 1")

    def passing(folder):
        log_path = folder / "reset_test.log"
        log_path.write_text("unknown_outputs = 0\n")
        return {"unknown_outputs": 0}, log_path

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "logic_bench", broken)
    monkeypatch.setattr(logic, "reset_test", passing)
    assert logic.main() == 1
    printed = capsys.readouterr()
    assert "failures =" not in printed.out
    assert "unknown_outputs = 0" in printed.out
    assert "Error: logic bench: logic_bench_build exited with code 1" in printed.err


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_fault_patch_says_so_and_applies(tmp_path):
    assert FAULT.read_text().startswith("This patch is a deliberate test bug.")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "trim_register.sv", tmp_path / "rtl")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
