# ------------------------------------------------------------------------------
# test_figures.py   Known answers of the tran, thd and stb figures
# ------------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from trim import TrimError, measure, post

CASES = Path(__file__).resolve().parent / "cases"


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def distortion_window():
    time = np.arange(5000, 10001) * 1e-9
    return time, tone(time, 14.8e-6, 1e6, 0.4) + 0.3e-6


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

def test_one_percent_third_harmonic_is_minus_40_dbc():
    time, signal = distortion_window()
    signal = signal + tone(time, 0.148e-6, 3e6, -1.2)
    assert measure.distortion_dbc(time, signal, 1e6, 5e-6, 10e-6) == pytest.approx(-40.0, abs=0.05)


def test_harmonic_powers_add():
    # 1 % at the second and 2 % at the ninth harmonic: 10*log10(0.01^2 + 0.02^2)
    time, signal = distortion_window()
    signal = signal + tone(time, 0.148e-6, 2e6, 0.3) + tone(time, 0.296e-6, 9e6, 2.0)
    assert measure.distortion_dbc(time, signal, 1e6, 5e-6, 10e-6) == pytest.approx(-33.01, abs=0.05)


def test_tenth_harmonic_is_left_out():
    time, signal = distortion_window()
    signal = signal + tone(time, 0.01e-6, 2e6) + tone(time, 1.48e-6, 10e6)
    assert measure.distortion_dbc(time, signal, 1e6, 5e-6, 10e-6) == pytest.approx(-63.41, abs=0.05)


def test_dead_output_fails():
    time, _ = distortion_window()
    with pytest.raises(TrimError, match="not positive"):
        measure.distortion_dbc(time, np.zeros_like(time), 1e6, 5e-6, 10e-6)


# ------------------------------------------------------------------------------
# Passband level, selectivity and loaded code
# ------------------------------------------------------------------------------

PASSED  = (1e6, 7e-6, 10e-6)
STOPPED = (16e6, 12e-6, 14e-6)


def tran_current(passed_amplitude, stopped_amplitude):
    # the tran bench's tone, 1 MHz switching to 16 MHz at 10 us
    time = np.arange(7001) * 2e-9
    current = np.where(time < 10e-6, tone(time, passed_amplitude, 1e6, 0.2),
                       tone(time - 10e-6, stopped_amplitude, 16e6, 0.7))
    return time, current + 0.5e-6


@pytest.mark.parametrize("gain, expected", [(0.74, -2.6154), (1.25, 1.9382)])
def test_20_ua_tone_through_a_known_gain(gain, expected):
    time, current = tran_current(gain * 20e-6, 0.1e-6)
    assert measure.pass_level_db(time, current, PASSED) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("passed, stopped, expected", [(14.8e-6, 0.1e-6, 43.4052), (0.1e-6, 14.8e-6, -43.4052)])
def test_selectivity_both_ways(passed, stopped, expected):
    time, current = tran_current(passed, stopped)
    assert measure.selectivity_db(time, current, PASSED, STOPPED) == pytest.approx(expected, abs=0.01)


def code_levels(code, supply=1.8):
    time = np.array([0.0, 2e-6, 5e-6, 14e-6])
    ramp = np.array([0.0, supply, supply, supply])
    bits = [ramp * ((code >> bit) & 1) for bit in range(4, -1, -1)]
    return time, ramp, bits


@pytest.mark.parametrize("code", [13, 22, 1, 16])
def test_loaded_code_most_significant_bit_first(code):
    assert measure.loaded_code(*code_levels(code), 5e-6) == code


def test_bit_at_half_supply_fails():
    time, supply, bits = code_levels(13)
    bits[0][2] = 0.9
    with pytest.raises(TrimError, match="bit 4 of the code sits at 0.50 of the supply"):
        measure.loaded_code(time, supply, bits, 5e-6)


def test_code_read_after_the_waveform_fails():
    with pytest.raises(TrimError, match="does not reach 15 us"):
        measure.loaded_code(*code_levels(13), 15e-6)


def test_code_without_supply_fails():
    time, supply, bits = code_levels(13)
    with pytest.raises(TrimError, match="supply is 0 V"):
        measure.loaded_code(time, 0 * supply, bits, 5e-6)


# ------------------------------------------------------------------------------
# Loop margin
# ------------------------------------------------------------------------------

def stb_sweep():
    return np.logspace(4, 10, 241)


def two_pole(frequency, dc=1000, first=10e3, second=30e6):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_answer(dc=1000, first=10e3, second=30e6):
    # |T| = 1 gives a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return margin, crossing


@pytest.mark.parametrize("second", [30e6, 8e6])
def test_two_pole_loop(second):
    margin, crossing = two_pole_answer(second=second)
    frequency = stb_sweep()
    found = measure.loop_margin(frequency, two_pole(frequency, second=second))
    assert found[0] == pytest.approx(margin, abs=0.5)
    assert found[1] == pytest.approx(crossing, rel=0.01)
    assert 20 < margin < 80 and 3e6 < crossing < 20e6


def test_phase_a_turn_up_reads_the_same_margin():
    # a lossless turn of +360 degrees below the crossing, as the ladder's loops give
    frequency = stb_sweep()
    turn = np.exp(2j * math.pi * 0.5 * (1 + np.tanh(4 * np.log10(frequency / 300e3))))
    margin, crossing = two_pole_answer()
    found = measure.loop_margin(frequency, two_pole(frequency) * turn)
    assert np.degrees(np.unwrap(np.angle(two_pole(frequency) * turn)))[-1] > 90
    assert found[0] == pytest.approx(margin, abs=0.5)
    assert found[1] == pytest.approx(crossing, rel=0.01)


def test_phase_turned_past_the_half_turn_reads_its_distance_from_it():
    # The wrap reads +140 degrees at the crossing as 40 degrees of margin, the
    # same as -140 degrees.
    frequency = stb_sweep()
    level = np.interp(np.log10(frequency), [4, 7, 10], [60, 0, -60])
    for crossing_phase in (140, -140):
        phase = np.interp(np.log10(frequency), [4, 7, 10], [-90, crossing_phase, crossing_phase - 100])
        gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
        assert measure.loop_margin(frequency, gain)[0] == pytest.approx(40.0, abs=0.05)


def test_last_unity_crossing_is_read():
    # level and phase straight on log frequency: unity at 1, 3 and 10 MHz, the last with 40 degrees
    frequency = stb_sweep()
    level = np.interp(np.log10(frequency), [4, 6, 6.4771, 7, 10], [40, 0, 10, 0, -60])
    phase = np.interp(np.log10(frequency), [4, 7, 10], [-90, -140, -250])
    gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    margin, crossing = measure.loop_margin(frequency, gain)
    assert crossing == pytest.approx(10e6, rel=1e-3)
    assert margin == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("gain, message", [
    (lambda frequency: 0.5e-3 * two_pole(frequency),                         "never falls through unity"),
    (lambda frequency: 2 + 0 * frequency,                                    "never falls through unity"),
    (lambda frequency: two_pole(frequency) + (frequency / 3e9) ** 2,         "still above unity"),
    (lambda frequency: np.where(frequency > 1e9, 0, two_pole(frequency)),    "zero at"),
])
def test_loop_without_a_reading_fails(gain, message):
    frequency = stb_sweep()
    with pytest.raises(TrimError, match=message):
        measure.loop_margin(frequency, gain(frequency))


def margin_loops(first_second, second_second):
    frequency = stb_sweep()
    return {"ddcc1":   (frequency, two_pole(frequency, second=first_second)),
            "ddcc2":   (frequency, two_pole(frequency, second=second_second)),
            "cf":      (frequency, two_pole(frequency, second=20e6)),
            "midrail": (frequency, two_pole(frequency, second=12e6))}


@pytest.mark.parametrize("first_second, second_second", [(30e6, 8e6), (8e6, 30e6)])
def test_ddcc_margin_is_the_smaller_in_either_order(first_second, second_second):
    figures = measure.margin_figures(margin_loops(first_second, second_second))
    smaller = two_pole_answer(second=8e6)[0]
    assert figures["pm_ddcc_deg"] == pytest.approx(smaller, abs=0.5)
    assert figures["pm_ddcc1_deg"] == pytest.approx(two_pole_answer(second=first_second)[0], abs=0.5)
    assert figures["pm_ddcc2_deg"] == pytest.approx(two_pole_answer(second=second_second)[0], abs=0.5)
    assert figures["ugf_ddcc2_mhz"] == pytest.approx(two_pole_answer(second=second_second)[1] / 1e6, rel=0.01)
    assert figures["pm_cf_deg"] == pytest.approx(two_pole_answer(second=20e6)[0], abs=0.5)
    assert figures["ugf_midrail_mhz"] == pytest.approx(two_pole_answer(second=12e6)[1] / 1e6, rel=0.01)


def test_missing_loop_fails():
    loops = margin_loops(30e6, 8e6)
    del loops["cf"]
    with pytest.raises(TrimError, match="no loop gain of loop cf"):
        measure.margin_figures(loops)


# ------------------------------------------------------------------------------
# Post scripts on run folders
# ------------------------------------------------------------------------------

def write_tran(folder, gain=0.74):
    time, current = tran_current(gain * 20e-6, 0.1e-6)
    supply = np.minimum(time / 2e-6, 1) * 1.8
    bits = [supply * ((13 >> bit) & 1) for bit in range(4, -1, -1)]
    rows = [" time v(iout) v(vmid) v(vdd) v(xdut.xcore.t4) v(xdut.xcore.t3) v(xdut.xcore.t2) v(xdut.xcore.t1) "
            "v(xdut.xcore.t0)"]
    for k in range(time.size):
        values = [time[k], 0.9 + 1e3 * current[k], 0.9, supply[k], *(bit[k] for bit in bits)]
        rows.append(" " + " ".join(f"{value:.10e}" for value in values))
    (folder / post.TRAN_WAVEFORM).write_text("\n".join(rows) + "\n")


def write_loop(path, gain):
    frequency = stb_sweep()
    rows = [" frequency loop_gain loop_gain"]
    rows += [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")


def write_stb(folder):
    for index, (name, (frequency, gain)) in enumerate(margin_loops(30e6, 8e6).items(), start=1):
        write_loop(folder / f"stb_loop{index}.txt", gain)


def test_tran_post_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    write_tran(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tran"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["pass_1m_db", "selectivity_db", "loaded_code"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["pass_1m_db"] == pytest.approx(-2.6154, abs=0.01)
    assert figures["selectivity_db"] == pytest.approx(43.4052, abs=0.01)
    assert lines[2] == "loaded_code = 13"


def test_stb_post_prints_the_margins(tmp_path, monkeypatch, capsys):
    write_stb(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["stb"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "pm_ddcc1_deg", "pm_ddcc2_deg", "pm_ddcc_deg", "pm_cf_deg", "pm_midrail_deg",
        "ugf_ddcc1_mhz", "ugf_ddcc2_mhz", "ugf_cf_mhz", "ugf_midrail_mhz"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["pm_ddcc_deg"] == pytest.approx(two_pole_answer(second=8e6)[0], abs=0.5)
    assert figures["ugf_ddcc1_mhz"] == pytest.approx(two_pole_answer()[1] / 1e6, rel=0.01)


@pytest.mark.parametrize("bench, spoil, message", [
    ("tran", lambda folder: (folder / post.TRAN_WAVEFORM).unlink(),                   "is missing"),
    ("tran", lambda folder: shutil.copy(CASES / "tran_waveform_garbled.txt", folder / post.TRAN_WAVEFORM),
     "line 3 .* is not numbers"),
    ("stb",  lambda folder: (folder / "stb_loop3.txt").unlink(),                      "stb_loop3.txt is missing"),
    ("stb",  lambda folder: shutil.copy(CASES / "stb_loop_nan.txt", folder / "stb_loop2.txt"),
     "not finite on data row 3"),
    ("stb",  lambda folder: shutil.copy(CASES / "stb_loop_short.txt", folder / "stb_loop4.txt"),
     "loop midrail: the loop gain never falls"),
    ("stb",  lambda folder: (folder / "stb_loop1.txt").write_text(""),                "is empty"),
])
def test_bad_run_folder_fails(tmp_path, monkeypatch, capsys, bench, spoil, message):
    write_tran(tmp_path) if bench == "tran" else write_stb(tmp_path)
    spoil(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"Error: {bench} post: ")
    assert re.search(message, captured.err)


def test_post_outside_a_run_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["stb"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
