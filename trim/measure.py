# ------------------------------------------------------------------------------
# measure.py   Tone amplitudes and response figures of the filter
# ------------------------------------------------------------------------------

import math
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


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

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
    if heading != list(names):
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
