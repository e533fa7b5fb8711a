# ------------------------------------------------------------------------------
# bench.py   Sign-off trim bench with the trimmed response
# ------------------------------------------------------------------------------

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import TrimError, measure, search, spice

FLOOR_RATIO    = 0.1      # lowest 200 kHz output over input that counts as a tone
TARGET_MHZ     = 4.0
WORST_RESIDUAL = 0.02     # largest trim error that the nearer of two codes leaves


# ------------------------------------------------------------------------------
# One code's tone ratio
# ------------------------------------------------------------------------------

def tone_ratio(circuit, folder, code, environment):
    name = f"trim_code{code:02d}"
    waveform = folder / f"{name}.txt"
    spice.run(spice.tone_deck(circuit, code, waveform), folder / f"{name}.sp", [waveform], environment)
    data = measure.read_waveform(waveform, spice.TRAN_COLUMNS)

    # supply of the trim condition
    supply = data[:, 3]
    if np.max(np.abs(supply - spice.TRIM_VDD)) > 1e-3:
        raise TrimError(f"{waveform} shows vdd from {supply.min():.4g} V to {supply.max():.4g} V, "
                        f"not the trim condition's {spice.TRIM_VDD} V")

    # readback of the written frame
    read = [int(np.interp(instant, data[:, 0], data[:, 4]) > spice.TRIM_VDD / 2) for instant in spice.readback_times()]
    if read != spice.frame_bits(code):
        raise TrimError(f"the register reads back {read} on sdo after code {code} was written as "
                        f"{spice.frame_bits(code)}; see {waveform}")

    # joint fit of both tones
    current = (data[:, 1] - data[:, 2]) / measure.LOAD_OHMS
    high, low = measure.fit_tones(data[:, 0], current, [spice.HIGH_TONE_HZ, spice.LOW_TONE_HZ],
                                  spice.SETTLE, spice.TRAN_STOP)
    if low < FLOOR_RATIO * spice.TONE_AMPLITUDE:
        raise TrimError(f"code {code} passes only {low * 1e6:.3g} uA of the {spice.TONE_AMPLITUDE * 1e6:g} uA "
                        f"200 kHz tone to the output; see {waveform}")
    ratio = measure.ratio_db(high, low)
    print(f"trim  code {code:2d}   4 MHz {high * 1e6:7.3f} uA   200 kHz {low * 1e6:7.3f} uA   "
          f"ratio {ratio:+.3f} dB", flush=True)
    return ratio


# ------------------------------------------------------------------------------
# Response figures at one code
# ------------------------------------------------------------------------------

def response_level(circuit, folder, code, trim_condition, environment):
    name = f"ac_code{code:02d}_{'trim' if trim_condition else 'run'}"
    waveform = folder / f"{name}.txt"
    spice.run(spice.ac_deck(circuit, code, trim_condition, waveform), folder / f"{name}.sp", [waveform], environment)
    return measure.read_ac_response(waveform)


def response(circuit, folder, code, trim_condition, environment):
    return measure.response_figures(*response_level(circuit, folder, code, trim_condition, environment))


def small_signal_ratio(circuit, folder, code, environment):
    """The tone pair's ratio read off the small-signal response at the trim condition."""
    frequency, level = response_level(circuit, folder, code, True, environment)
    ratio = (measure.level_at(frequency, level, spice.HIGH_TONE_HZ)
             - measure.level_at(frequency, level, spice.LOW_TONE_HZ))
    print(f"trim  code {code:2d}   small-signal ratio {ratio:+.3f} dB", flush=True)
    return ratio


def small_signal_code(circuit, folder, environment):
    """The tester's bisection run on the small-signal ratio at the trim condition."""
    return search.search(lambda code: small_signal_ratio(circuit, folder, code, environment))


def bracketed_code(circuit, folder, environment, tone=None):
    """The tester's choice between the two codes that bracket the target, for runs away from the trim condition.

    The small-signal bisection finds the bracketing codes, and the tone pair
    then measures both and keeps the nearer, as the tester does. The two
    ratios differ by about 0.02 dB, so a target near the midpoint of two codes
    must be decided by the tester's own measurement.
    """
    tone = tone or (lambda code: tone_ratio(circuit, folder, code, environment))
    bisection = small_signal_code(circuit, folder, environment)
    ratios = dict(bisection.steps)
    chosen = bisection.code
    low, high = (chosen, chosen + 1) if ratios[chosen] > search.TARGET_DB else (chosen - 1, chosen)
    low, high = max(low, search.LOWEST_CODE), min(high, search.HIGHEST_CODE)
    measured = {code: tone(code) for code in (low, high)}
    code = min(measured, key=lambda code: (abs(measured[code] - search.TARGET_DB), code))
    return search.Trim(code, measured[code], sorted(measured.items())), bisection.code


def offset_current(circuit, folder, code, environment):
    waveform = folder / f"offset_code{code:02d}.txt"
    spice.run(spice.offset_deck(circuit, code, waveform), folder / f"offset_code{code:02d}.sp", [waveform], environment)
    return measure.read_offset(waveform)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Trim, then response
# ------------------------------------------------------------------------------

def trim_and_measure(circuit, folder, environment, held=True, tester=True):
    folder = Path(folder)

    # The tester's whole search runs only where the run stands at the trim
    # condition. A run at another condition brackets the target by the
    # small-signal bisection and lets the tone pair choose between the two
    # codes, and the trim-condition run does both so that a row can hold the
    # two codes equal.
    start = cpu_seconds()
    measured = {}

    def tone(code):
        if code not in measured:
            measured[code] = tone_ratio(circuit, folder, code, environment)
        return measured[code]

    if tester:
        trim = search.search(tone)
        bracketed, small_signal = bracketed_code(circuit, folder, environment, tone)
        seconds = cpu_seconds() - start
        print(f"trim  chose code {trim.code} at {trim.ratio_db:+.3f} dB against {search.TARGET_DB} dB "
              f"after {len(trim.steps)} transients, bracketed code {bracketed.code}, in {seconds:.1f} s of one core",
              flush=True)
        code = trim.code
        figures = {"code": code, "code_bracketed": bracketed.code, "code_small_signal": small_signal,
                   "code_difference": abs(code - bracketed.code)}
    else:
        bracketed, small_signal = bracketed_code(circuit, folder, environment, tone)
        seconds = cpu_seconds() - start
        print(f"trim  code {bracketed.code} by the tone pair between the small-signal bracket "
              f"in {seconds:.1f} s of one core", flush=True)
        code = bracketed.code
        figures = {"code": code, "code_small_signal": small_signal}

    # response at the trim condition, then at the run's own
    trimmed = response(circuit, folder, code, True, environment)
    untrimmed = trimmed if code == search.RESET_CODE else response(circuit, folder, search.RESET_CODE, True,
                                                                    environment)
    figures |= {"f0_trim_mhz": trimmed["f0_mhz"]}
    if held:
        run = response(circuit, folder, code, False, environment)

        # A die may leave the trim up to the worst residual off target, so the
        # held corner is the measured drift applied to that die, on the side
        # the drift runs, and not to the residual this run happened to leave.
        drift = run["f0_mhz"] / trimmed["f0_mhz"]
        worst = TARGET_MHZ * drift * (1 + WORST_RESIDUAL if drift >= 1 else 1 - WORST_RESIDUAL)
        figures |= {"f0_mhz": worst, "f0_run_mhz": run["f0_mhz"], "drift_pct": (drift - 1) * 100,
                    "ripple_db": run["ripple_db"], "atten_16m_db": run["atten_16m_db"],
                    "offset_na": offset_current(circuit, folder, code, environment) * 1e9}
    else:
        figures |= {"ripple_db": trimmed["ripple_db"], "atten_16m_db": trimmed["atten_16m_db"]}
    figures |= {f"f0_code{search.RESET_CODE}_mhz": untrimmed["f0_mhz"], "trim_seconds": seconds}
    return figures


def at_trim_condition():
    """Whether the sign-off run stands at the trim condition."""
    try:
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise TrimError("SIGNOFF_TEMP and SIGNOFF_VDD must give the run's temperature and supply") from None
    return abs(temp - spice.TRIM_TEMP) < 1e-6 and abs(vdd - spice.TRIM_VDD) < 1e-6


def signoff_trim(circuit, folder, environment):
    return trim_and_measure(circuit, folder, environment, tester=at_trim_condition())


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


# ------------------------------------------------------------------------------
# Sign-off command
# ------------------------------------------------------------------------------

def run_under_signoff(name, figures_of):
    missing = [variable for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(variable)]
    if missing:
        print(f"Error: the {name} bench runs under signoff, and {' and '.join(missing)} "
              f"{'is' if len(missing) == 1 else 'are'} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    circuit = spice.Circuit(Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve())

    # signoff's start-up file where it gives one
    environment = os.environ if "SPICE_USERINIT_DIR" in os.environ else spice.own_environment(folder)

    try:
        figures = figures_of(circuit, folder, environment)
    except TrimError as error:
        print(f"Error: {name} bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main():
    return run_under_signoff("trim", signoff_trim)


if __name__ == "__main__":
    sys.exit(main())
