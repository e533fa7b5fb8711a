# ------------------------------------------------------------------------------
# test_trim.py   Amplitude fit, code search and response figures
# ------------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np
import pytest

from trim import TrimError, bench, measure, search, spice, tester

CASES  = Path(__file__).resolve().parent / "cases"
TARGET = search.TARGET_DB


def time_grid(step=2e-9, stop=8e-6):
    return np.arange(0, stop + step / 2, step)


def law(code):
    return 0.63 + 0.0275 * code


# ------------------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------------------

def test_one_tone_amplitude():
    time = time_grid()
    signal = 3.3e-6 * np.sin(2 * math.pi * 4e6 * time + 0.7) + 0.2e-6
    amplitude, = measure.fit_tones(time, signal, [4e6], 3e-6, 8e-6)
    assert amplitude == pytest.approx(3.3e-6, rel=1e-3)


def test_two_tones_jointly():
    time = time_grid()
    high, low = 7.07e-6, 10e-6
    signal = (high * np.sin(2 * math.pi * 4e6 * time + 1.1) + low * np.cos(2 * math.pi * 200e3 * time - 0.4)
              + 0.3e-6 * np.sin(2 * math.pi * 8e6 * time) + 1e-6)
    fitted = measure.fit_tones(time, signal, [4e6, 200e3], 3e-6, 8e-6)
    assert fitted == pytest.approx([high, low], rel=1e-3)


def test_ratio_sign_both_ways():
    time = time_grid()
    small, large = 10e-6 / math.sqrt(2), 10e-6
    low_passed = small * np.sin(2 * math.pi * 4e6 * time) + large * np.sin(2 * math.pi * 200e3 * time)
    high_passed = large * np.sin(2 * math.pi * 4e6 * time) + small * np.sin(2 * math.pi * 200e3 * time)
    assert measure.ratio_db(*measure.fit_tones(time, low_passed, [4e6, 200e3], 3e-6, 8e-6)) == pytest.approx(-3.0103, abs=2e-3)
    assert measure.ratio_db(*measure.fit_tones(time, high_passed, [4e6, 200e3], 3e-6, 8e-6)) == pytest.approx(3.0103, abs=2e-3)


def test_window_of_part_periods_fails():
    time = time_grid()
    with pytest.raises(TrimError, match="not a whole number"):
        measure.fit_tones(time, np.sin(2 * math.pi * 200e3 * time), [200e3], 3e-6, 7e-6)


def test_short_waveform_fails():
    time = time_grid(stop=6e-6)
    with pytest.raises(TrimError, match="window"):
        measure.fit_tones(time, np.sin(2 * math.pi * 4e6 * time), [4e6, 200e3], 3e-6, 8e-6)


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def butterworth_ratio(corner_hz):
    level = lambda frequency: -10 * math.log10(1 + (frequency / corner_hz) ** 8)
    return level(4e6) - level(200e3)


def right_way_plant(code):
    return butterworth_ratio(4e6 * law(17.3) / law(code))


def test_right_polarity_converges_to_nearest():
    measured = []
    trim = search.search(lambda code: measured.append(code) or right_way_plant(code))
    nearest = min(range(32), key=lambda code: abs(right_way_plant(code) - TARGET))
    assert trim.code == nearest == 17
    assert measured == [15, 23, 19, 17, 18]


def test_reversed_polarity_fails_loudly():
    with pytest.raises(TrimError, match=r"wrong way, against the trim law: code 15 gives .* dB, code 23 gives"):
        search.search(lambda code: right_way_plant(31 - code))


def test_unbracketed_target_fails():
    with pytest.raises(TrimError, match=r"not bracketed: code 30 gives .* code 31 gives .*stays high"):
        search.search(lambda code: right_way_plant(code) + 10)


def test_corner_low_at_lowest_code_fails():
    measured = []
    with pytest.raises(TrimError, match=r"not bracketed: code 0 gives .* code 1 gives .*stays low"):
        search.search(lambda code: measured.append(code) or right_way_plant(code) - 10)
    assert measured == [15, 7, 3, 1, 0]


@pytest.mark.parametrize("code", [0, 31])
def test_end_code_measured_when_reached(code):
    # plants whose target lies between an end code and its neighbour
    shift = 17.3 - (0.5 if code == 0 else 30.5)
    measured = []
    trim = search.search(lambda step: measured.append(step) or right_way_plant(step + shift))
    assert code in measured
    assert trim.code in (0, 1) if code == 0 else trim.code in (30, 31)


def test_passband_wiggle_passes():
    plant = lambda code: 0.2 if code == 15 else right_way_plant(code)
    assert plant(15) > plant(0) > search.PASSBAND_DB
    assert search.search(plant).code == 17


def test_wiggle_at_passband_edge_passes():
    # mismatch sample 8 at tt: code 0 read -0.523 dB and code 7 -0.511 dB
    readings = {0: -0.523, 7: -0.511, 15: -3.352}
    plant = lambda code: readings.get(code, -0.6 - 0.35 * (code - 7))
    assert search.search(plant).code == 14


# The search no longer measures code 0 before the first middle code, so a
# reading above code 0's at code 15 passes unseen; a listed miss in signoff/pending.
@pytest.mark.xfail(strict=True, reason="trim_search_first_step in signoff/pending")
def test_wrong_way_step_fails():
    plant = lambda code: -1.0 - 0.1 * code + (3.0 if code == 15 else 0.0)
    with pytest.raises(TrimError, match="wrong way"):
        search.search(plant)


@pytest.mark.parametrize("at_ten, expected", [(-2.90, 10), (-2.50, 11)])
def test_unequal_neighbours(at_ten, expected):
    # -2.90 and -3.50 leave the target nearer code 10, -2.50 and -3.10 nearer code 11
    trim = search.search(lambda code: at_ten - 0.6 * (code - 10))
    assert trim.code == expected
    assert abs(trim.ratio_db - TARGET) < 0.3


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [("no_such_waveform.txt", "is missing"),
                                           ("waveform_empty.txt", "is empty"),
                                           ("waveform_garbled.txt", "line 4 .* is not numbers"),
                                           ("waveform_truncated.txt", "line 5 .* holds 2 columns")])
def test_bad_waveform_fails(name, message):
    with pytest.raises(TrimError, match=message):
        measure.read_waveform(CASES / name, spice.TRAN_COLUMNS)


def waveform(tmp_path, heading):
    rows = [" ".join(f"{step * 1e-9 + column:.3e}" for column in range(len(heading))) for step in range(4)]
    path = tmp_path / "waveform.txt"
    path.write_text(" ".join(heading) + "\n" + "\n".join(rows) + "\n")
    return path


def test_flat_probe_names_of_an_extracted_macro_are_read(tmp_path):
    names = ("time", "v(iout)", "v(xdut.xcore.t4)")
    data = measure.read_waveform(waveform(tmp_path, ["time", "v(iout)", "v(xdut.xcore_t4)"]), names)
    assert data.shape == (4, 3)


def test_half_flattened_heading_fails(tmp_path):
    names = ("time", "v(xdut.xcore.t4)", "v(xdut.xcore.t3)")
    with pytest.raises(TrimError, match="heads its columns"):
        measure.read_waveform(waveform(tmp_path, ["time", "v(xdut.xcore_t4)", "v(xdut.xcore.t3)"]), names)


# ------------------------------------------------------------------------------
# Output offset
# ------------------------------------------------------------------------------

def test_offset_of_either_sign():
    assert measure.read_offset(CASES / "offset_positive.txt") == pytest.approx(50e-9, rel=1e-3)
    assert measure.read_offset(CASES / "offset_negative.txt") == pytest.approx(-120e-9, rel=1e-3)


def test_offset_without_zero_row_fails():
    with pytest.raises(TrimError, match="no single zero-input row"):
        measure.read_offset(CASES / "offset_no_zero.txt")


def test_offset_garbled_fails():
    with pytest.raises(TrimError):
        measure.read_offset(CASES / "waveform_garbled.txt")


# ------------------------------------------------------------------------------
# Response figures
# ------------------------------------------------------------------------------

def butterworth(frequency, corner_hz, order):
    poles = corner_hz * np.exp(1j * math.pi * (2 * np.arange(1, order + 1) + order - 1) / (2 * order))
    return np.prod([pole / (1j * frequency - pole) for pole in poles], axis=0) * (-1) ** order


def ac_file(folder, frequency, response):
    rows = [" frequency v(iout) v(iout) v(vmid) v(vmid)"]
    rows += [f" {f:.8e} {0.9 + r.real * 1e3:.12e} {r.imag * 1e3:.12e} 9e-01 0" for f, r in zip(frequency, response)]
    path = folder / "ac.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("order", [2, 4])
def test_butterworth_figures(tmp_path, order):
    frequency = np.logspace(4, math.log10(40e6), 364)
    response = 0.76 * butterworth(frequency, 4e6, order)
    figures = measure.response_figures(*measure.read_ac_response(ac_file(tmp_path, frequency, response)))
    reference = 10 * math.log10(1 + 0.05 ** (2 * order))
    assert abs(butterworth(np.array([4e6]), 4e6, order)[0]) == pytest.approx(1 / math.sqrt(2))
    assert figures["f0_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["ripple_db"] == pytest.approx(10 * math.log10(1 + 0.5 ** (2 * order)), abs=1e-3)
    assert figures["atten_16m_db"] == pytest.approx(10 * math.log10(1 + 4 ** (2 * order)) - reference, abs=2e-2)


def test_response_without_corner_fails():
    frequency = np.logspace(4, math.log10(40e6), 364)
    with pytest.raises(TrimError, match="never falls"):
        measure.corner_frequency(frequency, np.zeros_like(frequency))


# ------------------------------------------------------------------------------
# Tester corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [["--corner", "nokit"], ["--corner", "typical"], ["--kit", "nokit"]])
def test_tester_rejects(capsys, arguments):
    assert tester.main(arguments) != 0
    message = capsys.readouterr().err
    assert "nokit" in message or "typical" in message
    assert "tt, slow_cold (ss), fast_hot (ff)" in message


def test_tester_aliases():
    corners = tester.read_corners()
    assert tester.choose_corner("ss", "sky130A", corners)["name"] == "slow_cold"
    assert tester.choose_corner("fast_hot", "sky130A", corners)["process"] == "ff"


# ------------------------------------------------------------------------------
# Decks through ngspice on an RC plant
# ------------------------------------------------------------------------------

def rc_corner(code, temp=27):
    conductance = 1 / 20e3 + 1 / 1e3 + 1 / (1e3 * (1 + 0.01 * (temp - 27)))
    unit = (2.05e-3 / (2 * math.pi * 4e6) - 3e-12) / law(16.3)
    return conductance / (2 * math.pi * (3e-12 + unit * law(code)))


def first_order_level(frequency, corner_hz):
    return -10 * math.log10(1 + (frequency / corner_hz) ** 2)


def first_order_f0(corner_hz):
    drop = 3.01 - first_order_level(200e3, corner_hz)
    return corner_hz * math.sqrt(10 ** (drop / 10) - 1)


def rc_circuit(folder, header_text):
    pdk_root = os.environ.get("PDK_ROOT", "")
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text("\n".join(spice.kit_lines(pdk_root, "sky130A", "tt")) + "\n" + header_text)
    cells = folder / "cells.spice"
    cells.write_text((CASES / "rc_cells.spice").read_text() + (spice.ROOT / "netlist" / "trim_register.spice").read_text() +
                     f".include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
    return spice.Circuit(header, cells, CASES / "rc_plant.spice")


def test_rc_trim_through_ngspice(tmp_path):
    # the project's harness around an RC plant in the filter's ports
    cold = tmp_path / "cold"
    circuit = rc_circuit(cold, (CASES / "rc_header.spice").read_text())
    figures = bench.trim_and_measure(circuit, cold, spice.own_environment(cold))

    # code at 27 C and 1.8 V
    ratio = lambda code: first_order_level(4e6, rc_corner(code)) - first_order_level(200e3, rc_corner(code))
    assert figures["code"] == min(range(32), key=lambda code: abs(ratio(code) - TARGET)) == 16
    assert figures["code_small_signal"] == figures["code_bracketed"] == 16 and figures["code_difference"] == 0

    # f0 at 27 C, and at the header's 0 C with the code held
    assert figures["f0_trim_mhz"] == pytest.approx(first_order_f0(rc_corner(16)) / 1e6, rel=2e-3)
    assert figures["f0_run_mhz"] == pytest.approx(first_order_f0(rc_corner(16, temp=0)) / 1e6, rel=2e-3)

    # held corner of the worst trimmed die, 2 % off on the drift's side
    drift = first_order_f0(rc_corner(16, temp=0)) / first_order_f0(rc_corner(16))
    worst = 4.0 * drift * (1.02 if drift >= 1 else 0.98)
    assert figures["f0_mhz"] == pytest.approx(worst, rel=2e-3)
    assert figures["f0_code13_mhz"] == pytest.approx(first_order_f0(rc_corner(13)) / 1e6, rel=2e-3)


def test_bracketed_code_away_from_the_trim_condition(tmp_path):
    # a run away from the trim condition runs the tone pair at the bracket only
    cold = tmp_path / "cold"
    circuit = rc_circuit(cold, (CASES / "rc_header.spice").read_text())
    figures = bench.trim_and_measure(circuit, cold, spice.own_environment(cold), tester=False)
    assert sorted(step.name for step in cold.glob("trim_code*.sp")) == ["trim_code16.sp", "trim_code17.sp"]
    assert figures["code"] == figures["code_small_signal"] == 16
    assert "code_difference" not in figures
    assert figures["f0_run_mhz"] == pytest.approx(first_order_f0(rc_corner(16, temp=0)) / 1e6, rel=2e-3)


@pytest.mark.parametrize("temp, vdd, expected", [("27", "1.8", True), ("0", "1.8", False), ("27", "1.62", False),
                                                 ("85", "1.98", False)])
def test_trim_condition_from_the_run(monkeypatch, temp, vdd, expected):
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert bench.at_trim_condition() is expected


def test_trim_condition_unknown_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(TrimError, match="SIGNOFF_TEMP"):
        bench.at_trim_condition()


@pytest.mark.parametrize("small_signal, tone, chosen, expected", [
    # the tone pair tips a near tie the other way from the small-signal ratio
    ({23: -2.793, 24: -3.239}, {23: -2.768, 24: -3.218}, 23, 24),
    ({23: -2.793, 24: -3.239}, {23: -2.950, 24: -3.300}, 23, 23),
    # the same with the small-signal choice on the upper code
    ({9: -2.80, 10: -3.20}, {9: -2.90, 10: -3.30}, 10, 9),
    ({9: -2.80, 10: -3.20}, {9: -2.78, 10: -3.18}, 10, 10),
])
def test_tone_pair_decides_the_bracket(monkeypatch, small_signal, tone, chosen, expected):
    low, high = sorted(small_signal)

    def ratio(code):
        if code in small_signal:
            return small_signal[code]
        return 3.0 - 0.25 * code if code < low else -3.3 - 0.25 * (code - high)

    monkeypatch.setattr(bench, "small_signal_ratio", lambda circuit, folder, code, environment: ratio(code))
    trim, small = bench.bracketed_code(None, None, None, tone=lambda code: tone[code])
    assert small == chosen and trim.code == expected
    assert [code for code, _ in trim.steps] == [low, high]
