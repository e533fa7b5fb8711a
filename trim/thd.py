# ------------------------------------------------------------------------------
# thd.py   Distortion bench at the code the tester chose
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from . import TrimError, search, spice
from .bench import cpu_seconds, tone_ratio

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
        return float(found[0])
    except ValueError:
        raise TrimError(f"{log} gives thd_dbc as '{found[0]}', not a number") from None


# ------------------------------------------------------------------------------
# Sign-off command
# ------------------------------------------------------------------------------

def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"Error: the thd bench runs under signoff, and {' and '.join(missing)} "
              f"{'is' if len(missing) == 1 else 'are'} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    circuit = spice.Circuit(Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    environment = os.environ if "SPICE_USERINIT_DIR" in os.environ else spice.own_environment(folder)

    # A trimmed die ships at its own code, whose strings and switches set the
    # swing and the switch share, so the tone runs there and not at code 13.
    try:
        start = cpu_seconds()
        trim = search.search(lambda code: tone_ratio(circuit, folder, code, environment))
        print(f"thd  tester chose code {trim.code} in {cpu_seconds() - start:.1f} s of one core", flush=True)
        thd = distortion(circuit, folder, trim.code, environment)
    except TrimError as error:
        print(f"Error: thd bench: {error}", file=sys.stderr)
        return 1
    print(f"code = {trim.code}")
    print(f"thd_dbc = {thd:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
