# ------------------------------------------------------------------------------
# test_datasheet.py   Worst figures and inputs of the datasheet generator
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "doc" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SOURCE)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


# ------------------------------------------------------------------------------
# Worst of several values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[3.9, 4.05], [4.05, 3.9]])
def test_worst_of_a_band_is_nearest_an_edge(values):
    assert datasheet.worst({"min": 3.88, "max": 4.12}, values) == 3.9


@pytest.mark.parametrize("values", [[40.9, 65.9], [65.9, 40.9]])
def test_worst_above_a_floor_is_the_lowest(values):
    assert datasheet.worst({"min": 40.0}, values) == 40.9


@pytest.mark.parametrize("values", [[-46.4, -56.7], [-56.7, -46.4]])
def test_worst_below_a_ceiling_is_the_highest(values):
    assert datasheet.worst({"max": -45.0}, values) == -46.4


def test_a_value_across_the_limit_is_the_worst():
    assert datasheet.worst({"min": 3.88, "max": 4.12}, [4.0, 4.3, 3.9]) == 4.3


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_run("garlowpass")


def test_garbled_values_fail(tmp_path, monkeypatch):
    folder = tmp_path / "garlowpass"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "OPEN", "figures": {}, "checks": {}}')
    (folder / "spec" / "values.csv").write_text("name,value\nf0,4.0\n")
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_run("garlowpass")


def test_model_record_without_codes_fails(tmp_path, monkeypatch):
    record = tmp_path / "model.md"
    record.write_text("# Model records\n\n## 3. Corner against code\n\n| Code | tt |\n|------|----|\n| 0 | 5.9 |\n\n## 4. Held\n")
    monkeypatch.setattr(datasheet, "MODEL", record)
    with pytest.raises(datasheet.DatasheetError, match="32 codes"):
        datasheet.read_model_codes()
