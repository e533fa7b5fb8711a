# ------------------------------------------------------------------------------
# thd.py   Distortion bench at the code the tester chose
# ------------------------------------------------------------------------------

import math
import re
import sys

from . import TrimError, search, spice
from .bench import cpu_seconds, run_under_signoff, small_signal_code

THD_DECK   = spice.ROOT / "bench" / "thd.sp"
CODE_LINE  = re.compile(r"^\.param code = \d+$", re.M)
INCLUDE    = re.compile(r"^\.include (\S+)$", re.M)
FIGURE     = re.compile(r"^thd_dbc = (\S+)$", re.M)


# ------------------------------------------------------------------------------
# Deck at a chosen code
# ------------------------------------------------------------------------------

def thd_deck(circuit, code):
    text = THD_DECK.read_text()
    if len(CODE_LINE.findall(text)) != 1:
        raise TrimError(f"{THD_DECK} must set the code once, as '.param code = N'")
    text = CODE_LINE.sub(f".param code = {code}", text)

    # The bench's own includes are relative to the project root, and the
    # deck runs in the run folder, so they are made absolute.
    text = INCLUDE.sub(lambda found: f'.include "{spice.ROOT / found[1]}"', text)
    title, body = text.split("\n", 1)
    return f'{title}\n.include "{circuit.header}"\n.include "{circuit.netlist}"\n{body}'


def distortion(circuit, folder, code, environment):
    log = spice.run(thd_deck(circuit, code), folder / f"thd_code{code:02d}.sp", [], environment)
    found = FIGURE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise TrimError(f"{log} holds {len(found)} lines of thd_dbc, not one")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TrimError(f"{log} gives thd_dbc as '{found[0]}', not a number")
    return value


# ------------------------------------------------------------------------------
# Sign-off command
# ------------------------------------------------------------------------------

def trimmed_distortion(circuit, folder, environment):
    # A trimmed die ships at its own code, whose strings and switches set the
    # swing and the switch share, so the tone runs there and not at code 13.
    # The code comes from the tester's bisection on the small-signal ratio at
    # the trim condition, which the trim bench holds equal to the tester's.
    start = cpu_seconds()
    trim = small_signal_code(circuit, folder, environment)
    print(f"thd  code {trim.code} from the small-signal search at the trim condition "
          f"in {cpu_seconds() - start:.1f} s of one core", flush=True)
    return {"code": trim.code, "thd_dbc": distortion(circuit, folder, trim.code, environment)}


def main():
    return run_under_signoff("thd", trimmed_distortion)


if __name__ == "__main__":
    sys.exit(main())
