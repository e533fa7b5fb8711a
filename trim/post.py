# ------------------------------------------------------------------------------
# post.py   Figures of the tran and stb benches from their waveforms
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from . import TrimError, measure
from .bench import print_figures

# ------------------------------------------------------------------------------
# tran bench
# ------------------------------------------------------------------------------

TRAN_WAVEFORM = "tran_waveform.txt"
CODE_NODES    = tuple(f"v(xdut.xcore.t{bit})" for bit in range(4, -1, -1))
TRAN_COLUMNS  = ("time", "v(iout)", "v(vmid)", "v(vdd)", *CODE_NODES)
PASSED_TONE   = (1e6,  7e-6,  10e-6)    # Hz, window start and stop
STOPPED_TONE  = (16e6, 12e-6, 14e-6)
CODE_INSTANT  = 5e-6                    # after the supply ramp and the reset


def tran_figures(folder):
    data = measure.read_waveform(Path(folder) / TRAN_WAVEFORM, TRAN_COLUMNS)
    time = data[:, 0]
    current = (data[:, 1] - data[:, 2]) / measure.LOAD_OHMS
    return {"pass_1m_db":     measure.pass_level_db(time, current, PASSED_TONE),
            "selectivity_db": measure.selectivity_db(time, current, PASSED_TONE, STOPPED_TONE),
            "loaded_code":    measure.loaded_code(time, data[:, 3], data[:, 4:].T, CODE_INSTANT)}


# ------------------------------------------------------------------------------
# stb bench
# ------------------------------------------------------------------------------

def stb_figures(folder):
    loops = {name: measure.read_loop_gain(Path(folder) / f"stb_loop{index}.txt")
             for index, name in enumerate(measure.LOOPS, start=1)}
    return measure.margin_figures(loops)


# ------------------------------------------------------------------------------
# Post script of a deck bench
# ------------------------------------------------------------------------------

BENCHES = {"tran": tran_figures, "stb": stb_figures}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Prints a deck bench's figures from the waveforms of its run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"Error: {options.bench} post: SIGNOFF_DIR, the folder of the run, is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[options.bench](folder)
    except TrimError as error:
        print(f"Error: {options.bench} post: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
