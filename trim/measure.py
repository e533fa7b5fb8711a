# ------------------------------------------------------------------------------
# measure.py   Tone, response and loop figures of the filter
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from . import TrimError

LOAD_OHMS      = 1e3          # harness load from iout to vmid
OFFSET_COLUMNS = ("i-sweep", "v(iout)", "v(vmid)")
REFERENCE_HZ   = 200e3        # level that f0, ripple and attenuation refer to
CORNER_DROP_DB = 3.01
RIPPLE_BAND_HZ = (10e3, 2e6)
STOP_HZ        = 16e6
AC_COLUMNS     = ("frequency", "v(iout)", "v(iout)", "v(vmid)", "v(vmid)")
TONE_PEAK      = 20e-6        # input tone of the tran and thd benches
HARMONICS      = range(2, 10)
LOOP_COLUMNS   = ("frequency", "loop_gain", "loop_gain")
LOOPS          = ("ddcc1", "ddcc2", "cf", "midrail")


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

# An extracted block is one flat netlist, where signoff renames the probe
# v(xdut.xcore.t4) to v(xdut.xcore_t4).
def flattened(name):
    match = re.fullmatch(r"(\w+\(\w+\.)(.+)", name)
    return match[1] + match[2].replace(".", "_") if match else name


def read_waveform(path, names):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"waveform file {path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise TrimError(f"waveform file {path} is empty")

    # column names
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    number, heading = lines[0]
    if heading != list(names) and heading != [flattened(name) for name in names]:
        raise TrimError(f"waveform file {path} heads its columns '{' '.join(heading)[:80]}', "
                        f"not '{' '.join(names)}'")
    if len(lines) < 3:
        raise TrimError(f"waveform file {path} holds {len(lines) - 1} rows of data, too few to measure")

    # rows
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise TrimError(f"line {number} of waveform file {path} holds {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TrimError(f"line {number} of waveform file {path} is not numbers: '{' '.join(words)[:80]}'") from None
    data = np.array(rows)

    # finite values on a rising scale
    bad = np.nonzero(~np.all(np.isfinite(data), axis=1))[0]
    if bad.size:
        raise TrimError(f"waveform file {path} holds a value that is not finite on data row {bad[0] + 1}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TrimError(f"the {names[0]} column of waveform file {path} does not rise row by row")
    return data


def read_offset(path):
    """Output current into the load at zero input, from a sweep about zero."""
    data = read_waveform(path, OFFSET_COLUMNS)
    zero = np.nonzero(np.abs(data[:, 0]) < 1e-15)[0]
    if zero.size != 1:
        raise TrimError(f"waveform file {path} holds no single zero-input row")
    return (data[zero[0], 1] - data[zero[0], 2]) / LOAD_OHMS


# ------------------------------------------------------------------------------
# Tone amplitudes
# ------------------------------------------------------------------------------

def fit_tones(time, signal, frequencies, start, stop):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    span = stop - start

    # whole periods of every tone
    for frequency in frequencies:
        periods = span * frequency
        if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
            raise TrimError(f"the window {start * 1e6:g} us to {stop * 1e6:g} us holds {periods:.4g} periods "
                            f"of {frequency / 1e6:g} MHz, not a whole number")

    # samples of the window
    if time.size < 2:
        raise TrimError("the waveform holds fewer than two samples")
    step = float(np.median(np.diff(time)))
    inside = (time >= start - 1e-3 * step) & (time < stop - 1e-3 * step)
    needed = 10 * span * max(frequencies)
    if inside.sum() < needed or time[inside][0] > start + 2 * step or time[inside][-1] < stop - 2 * step:
        raise TrimError(f"the waveform from {time[0] * 1e6:g} us to {time[-1] * 1e6:g} us holds {inside.sum()} "
                        f"samples in the window {start * 1e6:g} us to {stop * 1e6:g} us; the fit needs it covered "
                        f"with at least {math.ceil(needed)}")

    # joint least squares on sine, cosine and offset
    phase = 2 * math.pi * np.outer(time[inside], frequencies)
    design = np.hstack([np.sin(phase), np.cos(phase), np.ones((phase.shape[0], 1))])
    weights, _, rank, _ = np.linalg.lstsq(design, signal[inside], rcond=None)
    if rank < design.shape[1]:
        raise TrimError("the tones cannot be told apart in the window (rank-deficient fit)")
    count = len(frequencies)
    return np.hypot(weights[:count], weights[count:2 * count])


def ratio_db(numerator, denominator):
    if not (numerator > 0 and denominator > 0):
        raise TrimError(f"a tone amplitude is not positive ({numerator:.4g} over {denominator:.4g})")
    return 20 * math.log10(numerator / denominator)


# ------------------------------------------------------------------------------
# AC response
# ------------------------------------------------------------------------------

def read_ac_response(path):
    data = read_waveform(path, AC_COLUMNS)
    voltage = (data[:, 1] + 1j * data[:, 2]) - (data[:, 3] + 1j * data[:, 4])
    current = np.abs(voltage) / LOAD_OHMS
    if np.any(current <= 0):
        raise TrimError(f"the output current of {path} is zero at {data[current <= 0, 0][0]:.4g} Hz")
    return data[:, 0], 20 * np.log10(current)


def level_at(frequency, level, at):
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise TrimError(f"the response from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz does not reach {at:.4g} Hz")
    return float(np.interp(math.log10(at), np.log10(frequency), level))


def corner_frequency(frequency, level):
    target = level_at(frequency, level, REFERENCE_HZ) - CORNER_DROP_DB

    # first fall through the target above the reference
    below = np.nonzero((frequency > REFERENCE_HZ) & (level < target))[0]
    if not below.size:
        raise TrimError(f"the response never falls {CORNER_DROP_DB} dB below its {REFERENCE_HZ / 1e3:g} kHz level "
                        f"up to {frequency[-1] / 1e6:g} MHz")
    index = below[0]
    if index == 0 or level[index - 1] < target:
        raise TrimError(f"the response is already {CORNER_DROP_DB} dB down just above {REFERENCE_HZ / 1e3:g} kHz")

    # interpolated on log frequency
    share = (level[index - 1] - target) / (level[index - 1] - level[index])
    low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
    return 10 ** (low + share * (high - low))


def ripple(frequency, level):
    start, stop = RIPPLE_BAND_HZ
    inside = (frequency >= start) & (frequency <= stop)
    band = np.concatenate([level[inside], [level_at(frequency, level, start), level_at(frequency, level, stop)]])
    return float(band.max() - band.min())


def attenuation(frequency, level):
    return level_at(frequency, level, REFERENCE_HZ) - level_at(frequency, level, STOP_HZ)


def response_figures(frequency, level):
    frequency, level = np.asarray(frequency, float), np.asarray(level, float)
    return {"f0_mhz":       corner_frequency(frequency, level) / 1e6,
            "ripple_db":    ripple(frequency, level),
            "atten_16m_db": attenuation(frequency, level)}


# ------------------------------------------------------------------------------
# Tone figures of the whole filter
# ------------------------------------------------------------------------------

def distortion_dbc(time, signal, fundamental_hz, start, stop):
    """Harmonics 2 to 9 over the fundamental, fitted jointly over whole periods."""
    orders = [1, *HARMONICS]
    amplitudes = fit_tones(time, signal, [order * fundamental_hz for order in orders], start, stop)
    fundamental, harmonic_power = amplitudes[0], float(np.sum(amplitudes[1:] ** 2))
    if not (fundamental > 0 and harmonic_power > 0):
        raise TrimError(f"the fundamental ({fundamental:.4g}) or the harmonic power ({harmonic_power:.4g}) "
                        f"of the {fundamental_hz / 1e6:g} MHz tone is not positive")
    return 10 * math.log10(harmonic_power / fundamental ** 2)


def pass_level_db(time, signal, tone):
    """Output amplitude of one tone over the 20 uA input peak; tone is (Hz, start, stop)."""
    frequency, start, stop = tone
    amplitude, = fit_tones(time, signal, [frequency], start, stop)
    return ratio_db(amplitude, TONE_PEAK)


def selectivity_db(time, signal, passed_tone, stopped_tone):
    passed, = fit_tones(time, signal, [passed_tone[0]], *passed_tone[1:])
    stopped, = fit_tones(time, signal, [stopped_tone[0]], *stopped_tone[1:])
    return ratio_db(passed, stopped)


def loaded_code(time, supply, bits, instant):
    """Code held at the strings, most significant bit first, read against half the supply."""
    time = np.asarray(time, float)
    if not time[0] <= instant <= time[-1]:
        raise TrimError(f"the waveform from {time[0] * 1e6:g} us to {time[-1] * 1e6:g} us does not reach "
                        f"{instant * 1e6:g} us, where the code is read")
    level = float(np.interp(instant, time, supply))
    if not level > 0:
        raise TrimError(f"the supply is {level:.4g} V at {instant * 1e6:g} us, where the code is read")

    # A bit between a quarter and three quarters of the supply is no logic level.
    code = 0
    for position, bit in enumerate(bits):
        share = float(np.interp(instant, time, bit)) / level
        if 0.25 < share < 0.75:
            raise TrimError(f"bit {len(bits) - 1 - position} of the code sits at {share:.2f} of the supply "
                            f"at {instant * 1e6:g} us")
        code = 2 * code + (share >= 0.5)
    return int(code)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def read_loop_gain(path):
    data = read_waveform(path, LOOP_COLUMNS)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loop_margin(frequency, gain):
    """Phase margin in degrees and crossing in Hz at the last fall of |T| through unity."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise TrimError(f"the loop gain is zero at {frequency[magnitude <= 0][0]:.4g} Hz")
    level = 20 * np.log10(magnitude)

    # last fall through 0 dB, with the sweep's top below unity
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if not falls.size:
        raise TrimError(f"the loop gain never falls through unity from {frequency[0]:.4g} Hz "
                        f"to {frequency[-1]:.4g} Hz")
    if level[-1] > 0:
        raise TrimError(f"the loop gain is still above unity at {frequency[-1]:.4g} Hz, the top of the sweep")
    index = falls[-1]

    # crossing and phase interpolated on log frequency
    share = level[index] / (level[index] - level[index + 1])
    low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
    crossing = 10 ** (low + share * (high - low))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])

    # The X-follower loops enclose the ladder, whose own loops turn the phase
    # up through +180 degrees below the crossing, so the phase is wrapped into
    # one turn before the margin is read.
    wrapped = crossing_phase - 360 * math.floor((crossing_phase + 180) / 360)
    return 180 - abs(wrapped), crossing


def margin_figures(loops):
    """Margin and crossing of each follower loop, given as name: (frequency, gain)."""
    margins, crossings = {}, {}
    for name in LOOPS:
        if name not in loops:
            raise TrimError(f"there is no loop gain of loop {name}")
        try:
            margins[name], crossings[name] = loop_margin(*loops[name])
        except TrimError as error:
            raise TrimError(f"loop {name}: {error}") from None

    # A DDCC margin is the smaller of the two inductors'
    return {"pm_ddcc1_deg":    margins["ddcc1"],
            "pm_ddcc2_deg":    margins["ddcc2"],
            "pm_ddcc_deg":     min(margins["ddcc1"], margins["ddcc2"]),
            "pm_cf_deg":       margins["cf"],
            "pm_midrail_deg":  margins["midrail"],
            "ugf_ddcc1_mhz":   crossings["ddcc1"] / 1e6,
            "ugf_ddcc2_mhz":   crossings["ddcc2"] / 1e6,
            "ugf_cf_mhz":      crossings["cf"] / 1e6,
            "ugf_midrail_mhz": crossings["midrail"] / 1e6}
