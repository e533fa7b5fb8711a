# ------------------------------------------------------------------------------
# characterise.py   Block simulations that set the model's parameters
# ------------------------------------------------------------------------------

import cmath
import math
import re
from pathlib import Path

import numpy as np

from trim import measure, spice

from . import ModelError

MIM_MODEL    = "sky130_fd_pr__cap_mim_m3_1"
CODES        = 32
LADDER_OHMS  = 2e3        # source impedance of each y input, about a ladder node
X_LOAD_OHMS  = 1.5e3      # in-circuit x load, R1 against R2
PROBE_VOLTS  = 5e-3       # string probe, as the trim array bench
AC_POINTS    = 100        # per decade, so that interpolation costs under 0.01 %
AC_START     = 10e3
AC_STOP      = 1e9
DC_HZ        = 10e3       # gains at DC
RX_HZ        = 100e3      # X and input resistances
ROUT_HZ      = 1e6        # output resistances
BAND_HZ      = 4e6        # gain poles and input inductance, fitted in the band
CAP_HZ       = 10e6       # parasitic capacitances
STRING_HZ    = 4e6        # string end capacitances
NOMINAL_CODE = 13

# Ladder capacitors by the nodes they join; vmid and vss are both the
# model's reference.
LADDER = {
    ("iin", "vmid"): "ca",
    ("n2", "vmid"):  "cb",
    ("m1", "n2"):    "c1",
    ("m2", "n3"):    "c2",
}
SHUNTS = {("n3", "vss"): "cn3"}        # a MIM capacitor of the top cell on n3
REFERENCES = ("vss", "vmid", "0")
WIRING = {
    "iin":  "cw_n1",
    "n2":   "cw_n2",
    "n3":   "cw_n3",
    "m1":   "cw_m1",
    "m2":   "cw_m2",
    "x1":   "cw_x1",
    "x2":   "cw_x2",
    "iout": "cload",
}

# Couplings between two ladder nodes, named by the model's nodes
MODEL_NODES = {"iin": "n1", "m1": "m1", "n2": "n2", "m2": "m2", "n3": "n3"}
COUPLINGS = {
    frozenset((a, b)): f"cc_{MODEL_NODES[a]}_{MODEL_NODES[b]}"
    for k, a in enumerate(MODEL_NODES) for b in list(MODEL_NODES)[k + 1:]
    if (a, b) not in LADDER and (b, a) not in LADDER
}

# The drawn capacitor array, as the sign-off run supplies it
ARRAY_CELL   = "capacitors"
ZERO_FARADS  = 1e-18      # a matrix entry below this is no capacitance

# Harness elements that the model takes as they are
HARNESS = {"rsource": 20e3, "csource": 1e-12, "rload": 1e3, "cload": 2e-12}

# Strings: trimarray pin at the ladder-node end, the x end, and model names
STRINGS = (("r1a", "n1", "x1"), ("r2a", "m1", "x1"), ("r1b", "n2", "x2"), ("r2b", "m2", "x2"))


# ------------------------------------------------------------------------------
# Deck frame
# ------------------------------------------------------------------------------

def head(title, circuit, condition):
    """Kit header, then the condition (temp, vdd) over the header's own."""
    lines = [f"* {title}", f'.include "{circuit.header}"']
    if condition:
        temp, vdd = condition
        lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return lines + [f'.include "{circuit.netlist}"', ""]


def control(analysis, vectors, waveform):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *analysis,
            f"wrdata {waveform} {' '.join(vectors)}", ".endc", ".end"]


def read_complex(path, names):
    """Frequency and one complex column a name from an ac wrdata file."""
    data = measure.read_waveform(path, ["frequency"] + [name for name in names for _ in (0, 1)])
    columns = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return data[:, 0], columns


def at(frequency, values, hz):
    """Complex value at hz, interpolated on log frequency."""
    if not frequency[0] * (1 - 1e-9) <= hz <= frequency[-1] * (1 + 1e-9):
        raise ModelError(f"the sweep from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz does not reach {hz:.4g} Hz")
    where = np.log10(frequency)
    return complex(np.interp(math.log10(hz), where, values.real), np.interp(math.log10(hz), where, values.imag))


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def gain_and_pole(frequency, gain, name):
    """DC value, and the pole that gives the gain's phase in the band.

    A gain that leads in the band gets a zero, written as a negative pole
    frequency, as the model reads it.
    """
    dc = at(frequency, gain, DC_HZ)
    band = at(frequency, gain, BAND_HZ)
    if not dc.real > 0.5:
        raise ModelError(f"{name} reads {dc.real:.4g} at {DC_HZ / 1e3:g} kHz, not a gain near one")
    lag = -cmath.phase(band)
    if not abs(lag) < math.pi / 4:
        raise ModelError(f"{name} shows {math.degrees(-lag):.3g} degrees at {BAND_HZ / 1e6:g} MHz, "
                         f"beyond one pole or zero in the band")
    if lag == 0:
        return dc.real, 0.0
    return dc.real, BAND_HZ / math.tan(lag)


def capacitance(frequency, admittance, hz, name):
    value = at(frequency, admittance, hz).imag / (2 * math.pi * hz)
    if not 0 <= value < 100e-12:
        raise ModelError(f"{name} reads {value * 1e15:.4g} fF at {hz / 1e6:g} MHz")
    return value


def resistance(frequency, impedance, hz, name):
    value = at(frequency, impedance, hz).real
    if not value > 0:
        raise ModelError(f"{name} reads {value:.4g} ohm at {hz / 1e3:g} kHz")
    return value


# ------------------------------------------------------------------------------
# DDCC
# ------------------------------------------------------------------------------

DDCC_VECTORS = ("beta1", "beta2", "beta3", "gamma", "zx", "yzn", "yy1", "yy2", "yy3", "ycopy")


def ddcc_deck(circuit, condition, waveform):
    lines = head("ddcc characterisation for the model", circuit, condition)
    lines += ["Vsupply  vdd  0    {vdd}", "Vmid     mid  0    {vdd/2}", ""]

    # Voltage gains, one copy per input, with x bare so that the X impedance
    # does not enter the gain. Every input is held by a source, because
    # through a resistor the other inputs pick up the driven one through the
    # pairs' gate capacitance, and the gain read would lead in phase.
    for k in (1, 2, 3):
        name = f"g{k}"
        pins = []
        for y in (1, 2, 3):
            lines += [f"Vy{y}_{name}  y{y}_{name}  mid  dc 0 ac {1 if y == k else 0}"]
            pins.append(f"y{y}_{name}")
        lines += [f"Ib_{name}   ib_{name}  0  10u",
                  f"X{name}  {' '.join(pins)} x_{name} x_{name} zn_{name} ib_{name} vdd 0 ddcc",
                  f"Vzn_{name}  zn_{name}  mid  0", ""]

    # Current gain and X impedance under the in-circuit load
    lines += [f"Ry{y}_i  mid  y{y}_i  {LADDER_OHMS:g}" for y in (1, 2, 3)]
    lines += ["Ib_i   ib_i  0  10u",
              "Xi  y1_i y2_i y3_i xp_i xp_i zn_i ib_i vdd 0 ddcc",
              "Vxs_i  x_i  xp_i  0",
              f"Rl_i   x_i  mid  {X_LOAD_OHMS:g}",
              "Ip_i   0  x_i  dc 0 ac 1",
              "Vzn_i  zn_i  mid  0", ""]

    # zn admittance
    lines += [f"Ry{y}_z  mid  y{y}_z  {LADDER_OHMS:g}" for y in (1, 2, 3)]
    lines += ["Ib_z   ib_z  0  10u",
              "Xz  y1_z y2_z y3_z x_z x_z zn_z ib_z vdd 0 ddcc",
              f"Rl_z   x_z  mid  {X_LOAD_OHMS:g}",
              "Vzn_z  zn_z  mid  dc 0 ac 1", ""]

    analysis = [f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                "let beta1 = v(x_g1)/v(y1_g1)",
                "let beta2 = -v(x_g2)/v(y2_g2)",
                "let beta3 = v(x_g3)/v(y3_g3)",
                "let gamma = i(vzn_i)/i(vxs_i)",
                "let zx = v(xp_i)/i(vxs_i)",
                "let yzn = -i(vzn_z)/v(zn_z)",
                "let yy1 = -i(vy1_g1)/v(y1_g1)",
                "let yy2 = -i(vy2_g2)/v(y2_g2)",
                "let yy3 = -i(vy3_g3)/v(y3_g3)",
                "let ycopy = i(vzn_g1)/v(x_g1)"]
    return "\n".join(lines + control(analysis, DDCC_VECTORS, waveform)) + "\n"


def ddcc_parameters(path):
    frequency, column = read_complex(path, DDCC_VECTORS)
    parameters = {}
    for name in ("beta1", "beta2", "beta3", "gamma"):
        parameters[name], parameters[f"{name}_pole_hz"] = gain_and_pole(frequency, column[name], name)
    parameters["rx"] = resistance(frequency, column["zx"], RX_HZ, "the X resistance")
    parameters["lx"] = at(frequency, column["zx"], BAND_HZ).imag / (2 * math.pi * BAND_HZ)
    for y in (1, 2, 3):
        parameters[f"cy{y}"] = capacitance(frequency, column[f"yy{y}"], CAP_HZ, f"the y{y} capacitance")

    # x load as the zn current it draws per volt at x; current that leaves
    # the x pin comes out of zn with the opposite sign
    copied = -column["ycopy"] / parameters["gamma"]
    parameters["gx"] = at(frequency, copied, RX_HZ).real
    parameters["cx"] = capacitance(frequency, copied, CAP_HZ, "the x capacitance")
    parameters["czn"] = capacitance(frequency, column["yzn"], CAP_HZ, "the zn capacitance")
    parameters["rzn"] = 1 / resistance(frequency, column["yzn"], ROUT_HZ, "the zn conductance")
    return parameters


# ------------------------------------------------------------------------------
# Current follower
# ------------------------------------------------------------------------------

CF_VECTORS = ("cfgain", "zin", "yout")


def second_inductor(parameters, code=NOMINAL_CODE):
    """The second SFI's string ends at the nominal code, as the follower sees them on n3."""
    return {"r1b": parameters["r1b"][code], "r2b": parameters["r2b"][code]}


def cf_deck(circuit, condition, waveform, second):
    lines = head("cf characterisation for the model", circuit, condition)
    lines += ["Vsupply  vdd  0    {vdd}", "Vhalf    half 0    {vdd/2}", ""]

    # The x input sits on n3 with the second SFI's own string ends at the
    # nominal code and the drawn capacitor array, whose other nodes rest on
    # AC ground. The zn output of the DDCC stays a 1 Mohm estimate.
    ports = array_ports(circuit.netlist)
    for name in ("s", "o"):
        nodes = {"n3": f"n3_{name}", "m2": f"m2_{name}", "vss": "0"}
        lines += [f"Ib_{name}     ib_{name}  0      10u",
                  f"Xcf_{name}    x_{name} x_{name} half z_{name} ib_{name} vdd 0 cf",
                  f"Vx_{name}     n3_{name}  x_{name}  0",
                  f"Rzn_{name}    n3_{name}  half   1meg",
                  f"Rr1b_{name}   n3_{name}  half   {second['r1b']:.6g}",
                  f"Rr2b_{name}   m2_{name}  half   {second['r2b']:.6g}",
                  f"Xarray_{name} {' '.join(nodes.get(port, 'half') for port in ports)} {ARRAY_CELL}"]
    lines += ["Isig     half   n3_s   dc 0 ac 1",
              "Vz_s     z_s    out_s  0",
              "Rload    out_s  half   1k",
              "Cload    out_s  half   2p",
              "Vz_o     z_o    half   dc 0 ac 1", ""]
    # The follower returns the current into x as a current into z, so its gain
    # is taken with both currents into their pins and reads +1.
    analysis = [f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                "let cfgain = -i(vz_s)/i(vx_s)",
                "let zin = v(x_s)/i(vx_s)",
                "let yout = -i(vz_o)/v(z_o)"]
    return "\n".join(lines + control(analysis, CF_VECTORS, waveform)) + "\n"


def cf_parameters(path):
    frequency, column = read_complex(path, CF_VECTORS)
    parameters = {}
    parameters["cf_gain"], parameters["cf_pole_hz"] = gain_and_pole(frequency, column["cfgain"], "the follower gain")

    # Input impedance as a resistance in series with an inductance and its
    # parallel resistance, matched at DC and in the band; the follower's loop
    # gain falls through the band, so a plain inductance reads far too low.
    rin = resistance(frequency, column["zin"], DC_HZ, "the follower input resistance")
    rest = 1 / (at(frequency, column["zin"], BAND_HZ) - rin)
    if not rest.imag < 0:
        raise ModelError(f"the follower input impedance is not inductive at {BAND_HZ / 1e6:g} MHz")
    parameters["cf_rin"] = rin
    parameters["cf_lin"] = -1 / (2 * math.pi * BAND_HZ * rest.imag)
    parameters["cf_rpar"] = 1 / rest.real if rest.real > 0 else 1e30
    parameters["cf_rout"] = 1 / resistance(frequency, column["yout"], ROUT_HZ, "the follower output conductance")
    return parameters


# ------------------------------------------------------------------------------
# Strings
# ------------------------------------------------------------------------------

def code_sources():
    lines = ["Vcode    code 0    0"]
    for bit in range(4, -1, -1):
        lines.append(f"Bt{bit}      t{bit}   0    V = vdd*(floor(v(code)/{2**bit} + 1e-6) - 2*floor(v(code)/{2**(bit + 1)} + 1e-6))")
    return lines


def strings_deck(circuit, condition, waveform):
    lines = head("trimarray strings for the model", circuit, condition)
    lines += ["Vsupply  vdd  0    {vdd}", *code_sources(),
              "Vx1      x1   0    {vdd/2}", "Vx2      x2   0    {vdd/2}"]
    lines += [f"V{end}      {end}   0    {{vdd/2 + {PROBE_VOLTS:g}}}" for _, end, _ in STRINGS]
    lines += ["Xdut     n1 x1 m1 n2 x2 m2 t4 t3 t2 t1 t0 vdd 0 trimarray", ""]
    analysis = [f"dc vcode 0 {CODES - 1} 1"] + [f"let {name} = -{PROBE_VOLTS:g}/i(v{end})" for name, end, _ in STRINGS]
    return "\n".join(lines + control(analysis, [name for name, _, _ in STRINGS], waveform)) + "\n"


def string_parameters(path):
    data = measure.read_waveform(path, ["v-sweep"] + [name for name, _, _ in STRINGS])
    if data.shape[0] != CODES or np.any(np.abs(data[:, 0] - np.arange(CODES)) > 1e-6):
        raise ModelError(f"{path} does not hold codes 0 to {CODES - 1} one a row")
    parameters = {}
    for k, (name, _, _) in enumerate(STRINGS):
        values = data[:, 1 + k]
        if not np.all((values > 10) & (values < 1e6)):
            raise ModelError(f"{path} gives {name} outside 10 ohm to 1 Mohm")
        parameters[name] = [float(value) for value in values]
    return parameters


# The strings' own capacitance as a matrix on each SFI's three string nodes,
# taken at the nominal code: the model carries no table but the resistances.
CAPACITANCE_CODE = NOMINAL_CODE
STRING_NODES     = {"sa": ("n1", "x1", "m1"), "sb": ("n2", "x2", "m2")}
NODE_ROLES       = ("n", "x", "m")


def string_capacitance_deck(circuit, condition, waveform, code=CAPACITANCE_CODE):
    lines = head("trimarray string capacitance for the model", circuit, condition)
    lines += ["Vsupply  vdd  0    {vdd}"]
    for bit in range(5):
        lines.append(f"Vt{bit}      t{bit}   0    {{vdd*{(code >> bit) & 1}}}")

    # one copy per driven role, both SFIs at once
    vectors = []
    for driven in NODE_ROLES:
        pins = {}
        for nodes in STRING_NODES.values():
            for role, node in zip(NODE_ROLES, nodes):
                pin = f"{node}_{driven}"
                lines.append(f"V{pin}  {pin}  0  dc {{vdd/2}} ac {1 if role == driven else 0}")
                pins[node] = pin
        lines.append(f"X{driven}  {pins['n1']} {pins['x1']} {pins['m1']} {pins['n2']} {pins['x2']} {pins['m2']} "
                     f"t4 t3 t2 t1 t0 vdd 0 trimarray")
        for prefix, nodes in STRING_NODES.items():
            for role, node in zip(NODE_ROLES, nodes):
                vectors.append((f"{prefix}_{role}{driven}", f"-i(v{node}_{driven})"))
    lines.append("")
    analysis = [f"ac dec {AC_POINTS} {STRING_HZ / 10:g} {STRING_HZ:g}"] + [f"let {name} = {value}" for name, value in vectors]
    return "\n".join(lines + control(analysis, [name for name, _ in vectors], waveform)) + "\n"


def string_capacitance_parameters(path):
    names = [f"{prefix}_{row}{column}" for column in NODE_ROLES for prefix in STRING_NODES for row in NODE_ROLES]
    frequency, column = read_complex(path, names)
    parameters = {}
    for prefix in STRING_NODES:
        for i, row in enumerate(NODE_ROLES):
            for other in NODE_ROLES[i:]:
                # The matrix is symmetric, so each pair is read both ways and averaged.
                value = (at(frequency, column[f"{prefix}_{row}{other}"], STRING_HZ) +
                         at(frequency, column[f"{prefix}_{other}{row}"], STRING_HZ)).imag / (4 * math.pi * STRING_HZ)
                if abs(value) > 10e-12:
                    raise ModelError(f"{path} gives the {prefix} string capacitance {row}{other} as {value * 1e15:.4g} fF")
                parameters[f"{prefix}_{row}{other}"] = value
    return parameters


# ------------------------------------------------------------------------------
# Ladder capacitors
# ------------------------------------------------------------------------------

def place(a, b, mim=False):
    """The model's term for a capacitance between nodes a and b, or None where it joins two references."""
    if (a, b) in LADDER or (b, a) in LADDER:
        return LADDER.get((a, b)) or LADDER[(b, a)]
    if mim and ((a, b) in SHUNTS or (b, a) in SHUNTS):
        return SHUNTS.get((a, b)) or SHUNTS[(b, a)]
    if a in REFERENCES and b in REFERENCES:
        return None
    if b in REFERENCES and a in WIRING:
        return WIRING[a]
    if a in REFERENCES and b in WIRING:
        return WIRING[b]
    if frozenset((a, b)) in COUPLINGS:
        return COUPLINGS[frozenset((a, b))]
    raise ModelError(f"the model has no place for a capacitance between {a} and {b}")


def model_terms():
    """Every capacitance term of the model at zero, the harness load at its own value."""
    names = [*LADDER.values(), *SHUNTS.values(), *WIRING.values(), *COUPLINGS.values()]
    return {name: 0.0 for name in names} | {"cload": HARNESS["cload"]}


def top_capacitors(path=spice.TOP_CELL):
    """(name, node a, node b, element text) of every capacitor of the ladder's subcircuit.

    The ladder's subcircuit is the one that places the capacitor array or holds
    MIM capacitors, whatever wraps it for the register and the sense pins.
    """
    text = path.read_text()
    holders = []
    for found in re.finditer(r"^\.subckt (\S+).*?$(.*?)^\.ends", text, re.S | re.M):
        capacitors, array = [], False
        for line in found[2].split("\n"):
            words = line.split("$")[0].split()
            if not words or line.startswith(("*", "+")):
                continue
            if words[0][0] in "Xx" and MIM_MODEL in words:
                capacitors.append((words[0], words[1], words[2], " ".join(words[3:])))
            elif words[0][0] in "Xx" and words[-1] == ARRAY_CELL:
                array = True
            elif words[0][0] in "Cc":
                capacitors.append((words[0], words[1], words[2], " ".join(words[3:])))
        if array or any(MIM_MODEL in element for _, _, _, element in capacitors):
            holders.append((found[1], capacitors))
    if len(holders) != 1:
        raise ModelError(f"{path} holds {len(holders)} subcircuits with the ladder's capacitors, not one")
    return holders[0][1]


def capacitor_deck(circuit, condition, capacitors, waveform):
    lines = head("ladder capacitors of the top cell for the model", circuit, condition)
    for k, (name, _, _, element) in enumerate(capacitors):
        lines += [f"Vc{k}  p{k}  0  dc 0 ac 1", f"{name}  p{k}  0  {element}"]
    analysis = [f"ac dec 10 {CAP_HZ / 10:g} {CAP_HZ:g}"] + [f"let c{k} = -i(vc{k})" for k in range(len(capacitors))]
    return "\n".join(lines + control(analysis, [f"c{k}" for k in range(len(capacitors))], waveform)) + "\n"


def capacitor_parameters(path, capacitors):
    frequency, column = read_complex(path, [f"c{k}" for k in range(len(capacitors))])
    parameters = model_terms()
    for k, (name, a, b, element) in enumerate(capacitors):
        value = capacitance(frequency, column[f"c{k}"], CAP_HZ, f"capacitor {name}")
        if not value > 0:
            raise ModelError(f"{path} gives {name} as {value * 1e15:.4g} fF")
        term = place(a, b, MIM_MODEL in element)
        if term:
            parameters[term] += value
    return parameters


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

def array_ports(netlist):
    found = re.search(rf"^\.subckt\s+{ARRAY_CELL}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not found:
        raise ModelError(f"{netlist} holds no {ARRAY_CELL} subcircuit")
    return found[1].split()


def matrix_vector(port, driven):
    return f"y_{port}_{driven}"


def array_deck(circuit, condition, ports, waveform):
    """One copy of the array for each port, that port driven and every other at AC ground."""
    lines = head("capacitor array matrix for the model", circuit, condition)
    for driven in ports:
        for port in ports:
            lines.append(f"V{port}_{driven}  {port}_{driven}  0  dc 0 ac {1 if port == driven else 0}")
        lines += [f"X{driven}  {' '.join(f'{port}_{driven}' for port in ports)}  {ARRAY_CELL}", ""]
    vectors = [(matrix_vector(port, driven), f"-i(v{port}_{driven})") for driven in ports for port in ports]
    analysis = [f"ac dec 10 {CAP_HZ / 10:g} {CAP_HZ:g}"] + [f"let {name} = {value}" for name, value in vectors]
    return "\n".join(lines + control(analysis, [name for name, _ in vectors], waveform)) + "\n"


def array_parameters(path, ports):
    """Model terms from the array's capacitance matrix at CAP_HZ.

    Entry (i, j) is the current into port i per volt at port j, over s. The
    capacitance between two ports is minus their entry, read both ways and
    averaged, and a row's sum is its port's capacitance to the deck's ground,
    which the model takes as vss.
    """
    frequency, column = read_complex(path, [matrix_vector(port, driven) for driven in ports for port in ports])
    size = len(ports)
    matrix = np.empty((size, size))
    for i, port in enumerate(ports):
        for j, driven in enumerate(ports):
            matrix[i, j] = at(frequency, column[matrix_vector(port, driven)], CAP_HZ).imag / (2 * math.pi * CAP_HZ)

    between = [(ports[i], ports[j], -(matrix[i, j] + matrix[j, i]) / 2) for i in range(size) for j in range(i + 1, size)]
    between += [(port, "0", matrix[i].sum()) for i, port in enumerate(ports)]
    terms = {}
    for a, b, value in between:
        if not -ZERO_FARADS < value < 100e-12:
            raise ModelError(f"{path} gives the array's capacitance between {a} and {b} as {value * 1e15:.4g} fF")
        if value < ZERO_FARADS:
            continue
        term = place(a, b)
        if term:
            terms[term] = terms.get(term, 0.0) + value
    return terms


# ------------------------------------------------------------------------------
# Every block at one condition
# ------------------------------------------------------------------------------

def characterise(circuit, folder, environment, condition=(spice.TRIM_TEMP, spice.TRIM_VDD)):
    """Model parameters from block simulations in folder; condition None keeps the header's."""
    parameters = dict(HARNESS)
    capacitors = top_capacitors()
    ports = array_ports(circuit.netlist)

    # The strings run first, since the follower's deck takes the second
    # SFI's string ends from them. The array's terms add to the top cell's.
    runs = (("strings", strings_deck, string_parameters),
            ("ddcc", ddcc_deck, ddcc_parameters),
            ("cf", lambda c, k, w: cf_deck(c, k, w, second_inductor(parameters)), cf_parameters),
            ("string_capacitance", string_capacitance_deck, string_capacitance_parameters),
            ("capacitors", lambda c, k, w: capacitor_deck(c, k, capacitors, w),
             lambda path: capacitor_parameters(path, capacitors)),
            ("array", lambda c, k, w: array_deck(c, k, ports, w),
             lambda path: {term: parameters[term] + value for term, value in array_parameters(path, ports).items()}))
    for name, deck, fit in runs:
        waveform = folder / f"model_{name}.txt"
        spice.run(deck(circuit, condition, waveform), folder / f"model_{name}.sp", [waveform], environment)
        parameters |= fit(waveform)
    return parameters
