# ------------------------------------------------------------------------------
# sweep.py   f0 over every code at the run's conditions
# ------------------------------------------------------------------------------

import math
import sys
import time
from multiprocessing.pool import ThreadPool
from pathlib import Path

from . import TrimError
from .bench import response, run_under_signoff

CODES      = range(32)
PROCESSES  = 2              # ngspice runs at once
LOW_CODE   = 2              # ends of the trim range that the spec keeps
HIGH_CODE  = 29


# ------------------------------------------------------------------------------
# Steps between neighbouring codes
# ------------------------------------------------------------------------------

def percent_steps(corners):
    if len(corners) < 2:
        raise TrimError(f"{len(corners)} corner frequencies give no step")
    bad = [f"{corner!r}" for corner in corners if not (math.isfinite(corner) and corner > 0)]
    if bad:
        raise TrimError(f"a corner frequency of the sweep is not a positive number: {', '.join(bad)}")
    return [100 * (after - before) / before for before, after in zip(corners, corners[1:])]


def step_figures(steps):
    if not steps or not all(math.isfinite(step) for step in steps):
        raise TrimError(f"the steps of f0 are not a list of numbers: {steps!r}")

    # The law is linear in R, so f0 falls by a near-constant share per code and
    # not by a constant number of MHz; the ratio therefore compares percentages.
    mean = sum(steps) / len(steps)
    if not mean < 0:
        raise TrimError(f"f0 does not fall on average over codes {CODES[0]} to {CODES[-1]} "
                        f"(mean step {mean:+.3f} %), so no step ratio can be taken")
    ratios = [step / mean for step in steps]
    return {"wrong_way_codes": sum(1 for step in steps if step >= 0),
            "step_min_pct":    min(steps),
            "step_max_pct":    max(steps),
            "step_ratio_min":  min(ratios),
            "step_ratio_max":  max(ratios)}


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def code_responses(circuit, folder, environment):
    folder = Path(folder)
    with ThreadPool(PROCESSES) as pool:
        return pool.map(lambda code: response(circuit, folder, code, False, environment), CODES)


def sweep(circuit, folder, environment):

    # every code, two ngspice runs at a time
    start = time.monotonic()
    responses = code_responses(circuit, folder, environment)
    seconds = time.monotonic() - start

    # table
    steps = percent_steps([result["f0_mhz"] for result in responses])
    for code, result in zip(CODES, responses):
        step = f"{steps[code - 1]:+7.3f} %" if code > CODES[0] else "      -  "
        print(f"sweep  code {code:2d}   f0 {result['f0_mhz']:7.4f} MHz   step {step}   "
              f"ripple {result['ripple_db']:6.3f} dB   16 MHz {result['atten_16m_db']:6.2f} dB", flush=True)
    print(f"sweep  {len(CODES)} codes in {seconds:.1f} s with {PROCESSES} ngspice runs at a time", flush=True)

    # steps, then ends of the trim range
    figures = step_figures(steps)
    for code in (LOW_CODE, HIGH_CODE):
        figures[f"atten_code{code}_db"] = responses[code]["atten_16m_db"]
    for code in (LOW_CODE, HIGH_CODE):
        figures[f"f0_code{code}_mhz"] = responses[code]["f0_mhz"]
    return figures


# ------------------------------------------------------------------------------
# Sign-off command
# ------------------------------------------------------------------------------

def main():
    return run_under_signoff("sweep", sweep)


if __name__ == "__main__":
    sys.exit(main())
