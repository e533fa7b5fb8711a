# ------------------------------------------------------------------------------
# test_thd.py   Distortion deck and log reading at the tester's code
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from trim import TrimError, spice, thd

CIRCUIT = spice.Circuit(Path("/kit/header.spice"), Path("/kit/cells.spice"))


def fake_run(log_text):
    def run(text, deck_path, outputs, environment=None):
        log = Path(deck_path).with_suffix(".log")
        log.write_text(log_text)
        return log
    return run


def test_deck_takes_the_chosen_code():
    text = thd.thd_deck(CIRCUIT, 25)
    assert ".param code = 25" in text and ".param code = 13" not in text
    assert '.include "/kit/header.spice"' in text.split("\n")[1]
    assert f'.include "{spice.ROOT / "netlist" / "garlowpass.spice"}"' in text


@pytest.mark.parametrize("log_text, value", [("thd_dbc = -51.25\n", -51.25), ("note\nthd_dbc = -4.5e+01\n", -45.0)])
def test_log_is_read(monkeypatch, tmp_path, log_text, value):
    monkeypatch.setattr(spice, "run", fake_run(log_text))
    assert thd.distortion(CIRCUIT, tmp_path, 5, None) == pytest.approx(value)


@pytest.mark.parametrize("log_text, message", [
    ("",                                   "holds 0 lines"),
    ("thd_dbc = -50\nthd_dbc = -51\n",    "holds 2 lines"),
    ("thd_dbc = nan-ish\n",                "not a number"),
    ("thd_dbc = nan\n",                    "not a number"),
])
def test_bad_log_fails(monkeypatch, tmp_path, log_text, message):
    monkeypatch.setattr(spice, "run", fake_run(log_text))
    with pytest.raises(TrimError, match=message):
        thd.distortion(CIRCUIT, tmp_path, 5, None)
