# ------------------------------------------------------------------------------
# test_thd.py   Distortion deck and its waveform at the tester's code
# ------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from trim import TrimError, spice, thd

CASES   = Path(__file__).resolve().parent / "cases"
CIRCUIT = spice.Circuit(Path("/kit/header.spice"), Path("/kit/cells.spice"))


def window_file(path, third=0.01, rows=None):
    # 20 uA through a gain of 0.74 into the harness's 1 kOhm, with a third harmonic
    time = np.arange(5000, 10001) * 1e-9
    current = 0.74 * 20e-6 * (np.sin(2 * math.pi * 1e6 * time + 0.4) + third * np.sin(2 * math.pi * 3e6 * time - 1.2))
    lines = [" time v(iout) v(vmid)"]
    lines += [f" {t:.10e} {0.9 + 1e3 * i:.10e} 9.0e-01" for t, i in zip(time, current)]
    path.write_text("\n".join(lines[:rows]) + "\n")


def fake_run(write):
    def run(text, deck_path, outputs, environment=None):
        assert f"wrdata {outputs[0]} v(iout) v(vmid)" in text
        write(Path(outputs[0]))
        log = Path(deck_path).with_suffix(".log")
        log.write_text("")
        return log
    return run


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_takes_the_chosen_code_and_file(tmp_path):
    text = thd.thd_deck(CIRCUIT, 25, tmp_path / "thd_code25.txt")
    assert ".param code = 25" in text and ".param code = 13" not in text
    assert f"wrdata {tmp_path / 'thd_code25.txt'} v(iout) v(vmid)" in text and "thd_window.txt" not in text
    assert '.include "/kit/header.spice"' in text.split("\n")[1]
    assert f'.include "{spice.ROOT / "netlist" / "garlowpass.spice"}"' in text


# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("third, expected", [(0.01, -40.0), (0.1, -20.0)])
def test_waveform_gives_its_distortion(monkeypatch, tmp_path, third, expected):
    monkeypatch.setattr(spice, "run", fake_run(lambda path: window_file(path, third)))
    assert thd.distortion(CIRCUIT, tmp_path, 5, None) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("write, message", [
    (lambda path: None,                                                  "is missing"),
    (lambda path: window_file(path, rows=2000),                          "window"),
    (lambda path: shutil.copy(CASES / "thd_window_garbled.txt", path),   r"line 4 .* is not numbers"),
    (lambda path: path.write_text(" time v(iout)\n 0 0.9\n 1e-9 0.9\n"), "heads its columns"),
])
def test_bad_waveform_fails(monkeypatch, tmp_path, write, message):
    monkeypatch.setattr(spice, "run", fake_run(write))
    with pytest.raises(TrimError, match=message):
        thd.distortion(CIRCUIT, tmp_path, 5, None)


def test_deck_through_ngspice(monkeypatch, tmp_path):
    # thd.sp's own analysis on a behavioural output with a 1 % third harmonic
    control = thd.THD_DECK.read_text().split(".control", 1)[1]
    plant = ["* thd plant", ".param code = 13",
             "Vmid  vmid 0  dc 0.9",
             "Bout  iout 0  V = 0.9 + 1k*14.8u*(sin(2*pi*1e6*time) + 0.01*sin(2*pi*3e6*time))"]
    deck = tmp_path / "thd_plant.sp"
    deck.write_text("\n".join(plant) + "\n.control" + control)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(thd, "THD_DECK", deck)

    circuit = spice.Circuit(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert thd.distortion(circuit, tmp_path, 13, spice.own_environment(tmp_path)) == pytest.approx(-40.0, abs=0.05)
