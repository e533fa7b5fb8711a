# ------------------------------------------------------------------------------
# thd.py   Distortion bench at the trimmed code
# ------------------------------------------------------------------------------

import re
import sys

from . import TrimError, measure, spice
from .bench import bracketed_code, cpu_seconds, run_under_signoff

THD_DECK      = spice.ROOT / "bench" / "thd.sp"
CODE_LINE     = re.compile(r"^\.param code = \d+$", re.M)
INCLUDE       = re.compile(r"^\.include (\S+)$", re.M)
WAVEFORM_LINE = re.compile(r"^wrdata \S+ ", re.M)
THD_COLUMNS   = ("time", "v(iout)", "v(vmid)")
TONE_HZ       = 1e6
WINDOW        = (5e-6, 10e-6)     # five whole periods after settling


# ------------------------------------------------------------------------------
# Deck at a chosen code
# ------------------------------------------------------------------------------

def thd_deck(circuit, code, waveform):
    text = THD_DECK.read_text()
    if len(CODE_LINE.findall(text)) != 1:
        raise TrimError(f"{THD_DECK} must set the code once, as '.param code = N'")
    if len(WAVEFORM_LINE.findall(text)) != 1:
        raise TrimError(f"{THD_DECK} must write its waveform once, as 'wrdata FILE VECTORS'")
    text = CODE_LINE.sub(f".param code = {code}", text)
    text = WAVEFORM_LINE.sub(lambda found: f"wrdata {waveform} ", text)

    # The bench's own includes are relative to the project root, and the
    # deck runs in the run folder, so they are made absolute.
    text = INCLUDE.sub(lambda found: f'.include "{spice.ROOT / found[1]}"', text)
    title, body = text.split("\n", 1)
    return f'{title}\n.include "{circuit.header}"\n.include "{circuit.netlist}"\n{body}'


def distortion(circuit, folder, code, environment):
    name = f"thd_code{code:02d}"
    waveform = folder / f"{name}.txt"
    spice.run(thd_deck(circuit, code, waveform), folder / f"{name}.sp", [waveform], environment)
    data = measure.read_waveform(waveform, THD_COLUMNS)
    current = (data[:, 1] - data[:, 2]) / measure.LOAD_OHMS
    return measure.distortion_dbc(data[:, 0], current, TONE_HZ, *WINDOW)


# ------------------------------------------------------------------------------
# Sign-off command
# ------------------------------------------------------------------------------

def trimmed_distortion(circuit, folder, environment):
    # A trimmed die ships at its own code, whose strings and switches set the
    # swing and the switch share, so the tone runs there and not at code 13.
    # The code is the tester's choice between the two codes that the
    # small-signal bisection brackets, which the trim bench holds equal to the
    # tester's whole search.
    start = cpu_seconds()
    trim, _ = bracketed_code(circuit, folder, environment)
    print(f"thd  code {trim.code} by the tone pair between the small-signal bracket "
          f"in {cpu_seconds() - start:.1f} s of one core", flush=True)
    return {"code": trim.code, "thd_dbc": distortion(circuit, folder, trim.code, environment)}


def main():
    return run_under_signoff("thd", trimmed_distortion)


if __name__ == "__main__":
    sys.exit(main())
