# ------------------------------------------------------------------------------
# search.py   Bisection of the trim code on the tone ratio
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from . import TrimError

TARGET_DB    = -3.01
PASSBAND_DB  = -0.5       # readings above this lie within the ripple row's allowance
WIGGLE_DB    = 0.1        # ripple tolerated between readings well above the target
MARGIN_DB    = 1.0        # how far above the target such readings must lie
LOWEST_CODE  = 0
HIGHEST_CODE = 31
RESET_CODE   = 13


@dataclass
class Trim:
    code:     int
    ratio_db: float
    steps:    list = field(default_factory=list)     # (code, ratio_db) as measured


def unbracketed(target_db, low, ratio_low, high, ratio_high):
    if ratio_low < ratio_high:
        reason = "the ratio rises with the code, the reverse of the trim law"
    elif ratio_low == ratio_high:
        reason = "the ratio does not move with the code"
    elif ratio_high > target_db:
        reason = "the corner stays high at the highest code"
    else:
        reason = "the corner stays low at the lowest code"
    return TrimError(f"the target {target_db:.2f} dB is not bracketed: code {low} gives {ratio_low:.3f} dB "
                     f"and code {high} gives {ratio_high:.3f} dB; {reason}")


def search(ratio_at, target_db=TARGET_DB, lowest=LOWEST_CODE, highest=HIGHEST_CODE):
    steps = []

    def measure(code):
        ratio = float(ratio_at(code))
        if not math.isfinite(ratio):
            raise TrimError(f"code {code} gives a tone ratio of {ratio}")
        steps.append((code, ratio))
        return ratio

    # A higher code makes the resistors larger and lowers the corner, so the
    # ratio falls with the code. The end codes stand unmeasured, as readings
    # above and below any target, until the bisection reaches one of them.
    low, high = lowest, highest
    ratio_low, ratio_high = math.inf, -math.inf

    # bisection
    while high - low > 1:
        middle = (low + high) // 2
        ratio = measure(middle)

        # Two readings that both lie in the passband may differ by the ripple
        # in either order, and their order does not move the bisection. Near
        # the passband's edge a mismatch sample can put both just under
        # PASSBAND_DB, so a small reversal well above the target is taken too.
        in_passband = ratio > PASSBAND_DB and ratio_low > PASSBAND_DB
        wiggle = ratio - ratio_low <= WIGGLE_DB and ratio_low > target_db + MARGIN_DB
        if (ratio > ratio_low and not (in_passband or wiggle)) or not ratio >= ratio_high:
            bounds = [f"code {code} gives {reading:.3f} dB" for code, reading in sorted(steps)]
            raise TrimError(f"the ratio moves the wrong way, against the trim law: {', '.join(bounds)}")
        if ratio > target_db:
            low, ratio_low = middle, ratio
        else:
            high, ratio_high = middle, ratio

    # An end code is measured only when the bracket reaches it, and must then
    # hold the target between it and its neighbour. Anything else fails here
    # rather than ending on an end code.
    if math.isinf(ratio_low):
        ratio_low = measure(low)
    if math.isinf(ratio_high):
        ratio_high = measure(high)
    if not ratio_low > target_db >= ratio_high:
        raise unbracketed(target_db, low, ratio_low, high, ratio_high)

    # nearer of the bracketing codes
    if abs(ratio_high - target_db) < abs(ratio_low - target_db):
        return Trim(high, ratio_high, steps)
    return Trim(low, ratio_low, steps)
