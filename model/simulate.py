# ------------------------------------------------------------------------------
# simulate.py   Verilator build and runs of the real-number model
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from trim import measure, spice

from . import ModelError

HERE         = Path(__file__).resolve().parent
SOURCES      = (HERE / "garlowpass_model_tb.sv", HERE / "garlowpass_model.sv")
TOP          = "garlowpass_model_tb"
BINARY       = "model_sim"
COLUMNS      = ("time", "iout")
STEP         = 0.5e-9     # the bench's STEP, s
IMPULSE_STOP = 20e-6      # length of the impulse response, s
IMPULSE_AMPS = 1.0        # the model is linear, so a unit sample is taken
TAIL_SHARE   = 0.1        # last part of the impulse response that must have died away
TAIL_LIMIT   = 1e-9       # its largest value over the response's peak
BUILD_SECONDS = 600
RUN_SECONDS   = 120


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build(folder):
    """Verilator build of the model and its bench in folder; returns the binary."""
    folder = Path(folder)
    if not shutil.which("verilator"):
        raise ModelError("verilator is not on the PATH")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
               "-Mdir", str(folder), "--top-module", TOP, "-o", BINARY, *map(str, SOURCES)]
    log = folder / "build.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=BUILD_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the Verilator build did not end within {BUILD_SECONDS} s; see {log}") from None
    binary = folder / BINARY
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"the Verilator build failed with exit code {done.returncode}; see {log}")
    return binary


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def plusargs(parameters):
    arguments = []
    for name, value in parameters.items():
        if isinstance(value, (list, tuple)):
            arguments.append(f"+{name}=" + ",".join(f"{item:.10g}" for item in value))
        else:
            arguments.append(f"+{name}={value:.10g}")
    return arguments


def run(binary, parameters, folder, name, mode, code, stop, amplitude):
    folder = Path(folder).resolve()
    waveform = folder / f"{name}.txt"
    waveform.unlink(missing_ok=True)
    command = [str(binary), f"+mode={mode}", f"+code={code}", f"+stop={stop:.10g}", f"+amplitude={amplitude:.10g}",
               f"+out={waveform}", *plusargs(parameters)]
    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model run {name} did not end within {RUN_SECONDS} s; see {log}") from None
    if done.returncode != 0:
        raise ModelError(f"the model run {name} failed with exit code {done.returncode}; see {log}")
    return measure.read_waveform(waveform, COLUMNS)


def tone_ratio(binary, parameters, folder, code):
    """4 MHz over 200 kHz level of the model's output, as the tester reads it."""
    data = run(binary, parameters, folder, f"model_tones_code{code:02d}", "tones", code, spice.TRAN_STOP,
               spice.TONE_AMPLITUDE)
    high, low = measure.fit_tones(data[:, 0], data[:, 1], [spice.HIGH_TONE_HZ, spice.LOW_TONE_HZ],
                                  spice.SETTLE, spice.TRAN_STOP)
    ratio = measure.ratio_db(high, low)
    print(f"model  code {code:2d}   4 MHz {high * 1e6:7.3f} uA   200 kHz {low * 1e6:7.3f} uA   "
          f"ratio {ratio:+.3f} dB", flush=True)
    return ratio


# ------------------------------------------------------------------------------
# Frequency response from the impulse response
# ------------------------------------------------------------------------------

def frequency_grid():
    decades = math.log10(spice.AC_STOP / spice.AC_START)
    return np.logspace(math.log10(spice.AC_START), math.log10(spice.AC_STOP),
                       round(decades * spice.AC_PER_DECADE) + 1)


def transfer(time, impulse, frequency, amplitude=IMPULSE_AMPS):
    """Discrete-time Fourier transform of a sampled impulse response."""
    time, impulse = np.asarray(time, float), np.asarray(impulse, float)
    peak = np.max(np.abs(impulse))
    if not peak > 0:
        raise ModelError("the impulse response is zero throughout")
    tail = impulse[int(len(impulse) * (1 - TAIL_SHARE)):]
    if np.max(np.abs(tail)) > TAIL_LIMIT * peak:
        raise ModelError(f"the impulse response has not died away by {time[-1] * 1e6:g} us "
                         f"(tail {np.max(np.abs(tail)) / peak:.3g} of its peak)")
    phase = np.exp(-2j * math.pi * np.outer(frequency, time))
    return phase @ impulse / amplitude


def response(binary, parameters, folder, code):
    data = run(binary, parameters, folder, f"model_impulse_code{code:02d}", "impulse", code, IMPULSE_STOP,
               IMPULSE_AMPS)
    frequency = frequency_grid()
    gain = transfer(data[:, 0], data[:, 1], frequency)
    return frequency, 20 * np.log10(np.abs(gain))


def corner_mhz(binary, parameters, folder, code):
    return measure.response_figures(*response(binary, parameters, folder, code))["f0_mhz"]
