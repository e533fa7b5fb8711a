# ------------------------------------------------------------------------------
# noise.py   Output noise at the trimmed code, every device counted
# ------------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass

from . import TrimError, measure, spice
from .bench import bracketed_code, cpu_seconds, run_under_signoff

BAND_HZ           = (1e3, 4e6)
POINTS_PER_DECADE = 50
STRINGS_PATH      = "xdut.xcore.xfilter.xtrim"
STRINGS_CELL      = "trimarray"

# Noise sources that ngspice lists under each device, besides its total
PART        = re.compile(r"[._](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal)$")
FIGURE      = re.compile(r"^(\S+) = (\S+)$")
SUBCKT      = re.compile(rf"^\.subckt\s+{STRINGS_CELL}\b(.*?)^\.ends", re.S | re.M | re.I)
WIDTH_MODEL = re.compile(r"sky130_fd_pr__res_high_po_\dp\d\d")


@dataclass
class Strings:
    switches:  dict      # name: (drain, source)
    resistors: dict      # name: (end, end)


# ------------------------------------------------------------------------------
# Trim strings from the leaf netlist
# ------------------------------------------------------------------------------

def read_strings(netlist_text):
    found = SUBCKT.search(netlist_text)
    if not found:
        raise TrimError(f"the leaf netlist holds no subcircuit {STRINGS_CELL}")
    switches, resistors = {}, {}
    for line in found[1].split("\n"):
        words = line.split("$")[0].split()
        if len(words) < 5 or not words[0].upper().startswith("X"):
            continue
        name = words[0].lower()
        if words[5:6] and words[5].endswith("nfet_03v3_nvt"):
            switches[name] = (words[1].lower(), words[3].lower())
        elif words[4] == "sky130_fd_pr__res_high_po":
            resistors[name] = (words[1].lower(), words[2].lower())

        # An extracted string names each width's own model, which wraps the
        # plain one as its instance x0, so the elements lie a level deeper.
        elif WIDTH_MODEL.fullmatch(words[4]):
            resistors[f"{name}.x0"] = (words[1].lower(), words[2].lower())
    if not switches or not resistors:
        raise TrimError(f"the subcircuit {STRINGS_CELL} gives {len(switches)} switches and {len(resistors)} resistors")
    return Strings(switches, resistors)


def switch_vector(name):
    return f"@m.{STRINGS_PATH}.{name}.msky130_fd_pr__nfet_03v3_nvt[gds]"


def resistor_vectors(name):
    return [f"@r.{STRINGS_PATH}.{name}.{part}[resistance]" for part in ("rhead", "rbody")]


def switch_device(name):
    return f"m.{STRINGS_PATH}.{name}.msky130_fd_pr__nfet_03v3_nvt"


def resistor_devices(name):
    return [f"r.{STRINGS_PATH}.{name}.{part}" for part in ("rhead", "rbody")]


# ------------------------------------------------------------------------------
# Deck and log
# ------------------------------------------------------------------------------

def noise_deck(circuit, code, strings):
    start, stop = BAND_HZ
    quantities = [switch_vector(name) for name in strings.switches]
    quantities += [vector for name in strings.resistors for vector in resistor_vectors(name)]
    stimulus = ["Isignal  vmid  iin  dc 0 ac 1"]

    # The source and load are silenced, since the row judges the filter's own noise.
    analysis = ["op", *(f"print {quantity}" for quantity in quantities),
                "alter rsource noisy=0", "alter rload noisy=0",
                f"noise v(iout, vmid) isignal dec {POINTS_PER_DECADE} {start:g} {stop:g} 1",
                "setplot noise2", "print all"]
    return spice.deck(f"garlowpass output noise at code {code}", circuit, code, False, stimulus, analysis,
                      stored=code)


def read_log(path):
    values = {}
    for line in path.read_text(errors="replace").split("\n"):
        found = FIGURE.match(line.strip())
        if found:
            name = found[1].lower()
            name = name.replace("onoise_total_", "onoise_total.", 1)
            try:
                values[name] = float(found[2])
            except ValueError:
                raise TrimError(f"{path} gives {found[1]} as '{found[2]}', not a number") from None
    if "onoise_total" not in values:
        raise TrimError(f"{path} gives no onoise_total")
    return values


# ------------------------------------------------------------------------------
# Every device's share
# ------------------------------------------------------------------------------

def device_shares(values):
    """Each device's integrated output noise in V rms, and the finite parts of those whose total is NaN."""
    totals, parts = {}, {}
    for name, value in values.items():
        if not name.startswith("onoise_total."):
            continue
        device = name[len("onoise_total."):]
        if PART.search(device):
            owner = PART.sub("", device)
            parts.setdefault(owner, {})[PART.search(device)[1]] = value
        else:
            totals[device] = value
    return totals, parts


def switch_shares(values, strings, totals, parts):
    """Channel noise of each closed trim switch, which ngspice returns as NaN at Vds = 0.

    A closed switch is either across its segment, so its channel noise current
    4kT.gds sees the segment's transfer, or in series with its shunt resistor,
    so its channel noise voltage 4kT/gds sees the shunt's transfer. Its share
    is the segment's or the shunt's share scaled by the ratio of conductances.
    """
    usage = {}
    for name, nodes in [*strings.switches.items(), *strings.resistors.items()]:
        for node in nodes:
            usage.setdefault(node, []).append(name)

    def resistance(name):
        try:
            return sum(values[vector.lower()] for vector in resistor_vectors(name))
        except KeyError:
            raise TrimError(f"the operating point gives no resistance of {name}") from None

    def squared_share(name):
        shares = [totals.get(device) for device in resistor_devices(name)]
        if any(share is None or not math.isfinite(share) for share in shares):
            raise TrimError(f"the noise summary gives no finite share for {name}")
        return sum(share ** 2 for share in shares)

    estimates = {}
    for name, (drain, source) in strings.switches.items():
        device = switch_device(name)
        if device not in totals:
            raise TrimError(f"the noise summary lists no {device}")
        if math.isfinite(totals[device]):
            continue
        conductance = values.get(switch_vector(name).lower())
        if conductance is None or not conductance > 0:
            raise TrimError(f"the operating point gives no conductance of the closed switch {name}")

        # across its segment, or in series with its shunt
        ends = {drain, source}
        fingers = [other for other, pins in strings.switches.items() if set(pins) == ends]
        across = [resistor for resistor, pins in strings.resistors.items() if set(pins) == ends]
        shunt = []
        for node in (drain, source):
            others = [member for member in usage[node] if member not in fingers]
            far = {pin for member in others if member in strings.resistors
                   for pin in strings.resistors[member] if pin != node}
            if others and all(member in strings.resistors for member in others) and len(far) == 1:
                shunt = others
                break
        if across:
            share = sum(squared_share(resistor) for resistor in across)
            share *= conductance / sum(1 / resistance(resistor) for resistor in across)
        elif shunt:
            # An extracted switch of several fingers is several devices in
            # parallel, and each takes its part of the group's noise voltage.
            missing = [finger for finger in fingers if switch_vector(finger).lower() not in values]
            if missing:
                raise TrimError(f"the operating point gives no conductance of the switch {missing[0]}")
            group = sum(values[switch_vector(finger).lower()] for finger in fingers)
            shunt_ohms = 1 / sum(1 / resistance(resistor) for resistor in shunt)
            share = sum(squared_share(resistor) for resistor in shunt) * conductance / (group ** 2 * shunt_ohms)
        else:
            raise TrimError(f"the closed switch {name} is neither across a segment nor in series with a shunt")

        finite = [part ** 2 for part in parts.get(device, {}).values() if math.isfinite(part)]
        estimates[device] = math.sqrt(share + sum(finite))
    return estimates


def counted(values, strings):
    """Every device's share with the closed switches' estimates in place, and those estimates."""
    totals, parts = device_shares(values)
    estimates = switch_shares(values, strings, totals, parts)
    totals |= estimates
    missing = [device for device, share in totals.items() if not math.isfinite(share)]
    if missing:
        raise TrimError(f"{len(missing)} devices give no finite noise, the first {missing[0]}")
    return totals, estimates


def output_noise(circuit, folder, code, environment):
    strings = read_strings(circuit.netlist.read_text())
    log = spice.run(noise_deck(circuit, code, strings), folder / f"noise_code{code:02d}.sp", [], environment)
    values = read_log(log)
    totals, estimates = counted(values, strings)
    total = math.sqrt(sum(share ** 2 for share in totals.values()))

    # The summary must add up to ngspice's own total where nothing is NaN.
    reported = values["onoise_total"]
    finite = math.sqrt(sum(share ** 2 for device, share in totals.items() if device not in estimates))
    if not math.isclose(finite, reported, rel_tol=1e-3):
        raise TrimError(f"the devices' shares add up to {finite:.4g} V, where ngspice gives {reported:.4g} V")
    return {"total": total / measure.LOAD_OHMS, "switches": math.sqrt(sum(value ** 2 for value in estimates.values()))
            / measure.LOAD_OHMS, "closed_switches": len(estimates), "devices": totals}


# ------------------------------------------------------------------------------
# Sign-off command
# ------------------------------------------------------------------------------

def trimmed_noise(circuit, folder, environment):
    # The die's own code, the tester's choice between the two codes that the
    # small-signal bisection brackets, sets the strings that add their noise.
    start = cpu_seconds()
    trim, _ = bracketed_code(circuit, folder, environment)
    result = output_noise(circuit, folder, trim.code, environment)
    print(f"noise  code {trim.code}, {result['closed_switches']} closed switches counted from their "
          f"conductance, in {cpu_seconds() - start:.1f} s of one core", flush=True)
    return {"code": trim.code, "out_na_rms": result["total"] * 1e9, "switches_na_rms": result["switches"] * 1e9}


def main():
    return run_under_signoff("noise", trimmed_noise)


if __name__ == "__main__":
    sys.exit(main())
