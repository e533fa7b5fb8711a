# ------------------------------------------------------------------------------
# spice.py   Trim decks, kit header and ngspice runs
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from . import TrimError

ROOT     = Path(__file__).resolve().parent.parent
TOP_CELL = ROOT / "netlist" / "garlowpass.spice"
HARNESS  = ROOT / "bench" / "harness.spice"
IDLE     = ROOT / "bench" / "serial_idle.spice"

# ------------------------------------------------------------------------------
# Trim condition and stimulus
# ------------------------------------------------------------------------------

TRIM_TEMP      = 27
TRIM_VDD       = 1.8
TONE_AMPLITUDE = 10e-6
HIGH_TONE_HZ   = 4.0e6
LOW_TONE_HZ    = 200e3
TRAN_STEP      = 2e-9
TRAN_STOP      = 7.5e-6
SETTLE         = 2.5e-6   # fits from 1.5 us on already match those from 3.5 us
AC_START       = 10e3
AC_STOP        = 40e6
AC_PER_DECADE  = 100

# Tester's serial port
SERIAL_PERIOD = 50e-9     # 20 MHz sclk
SERIAL_START  = 150e-9    # first edge, after the harness's reset pulse
EDGE          = 1e-9

TRAN_COLUMNS = ("time", "v(iout)", "v(vmid)", "v(vdd)", "v(sdo)")

# The tone pair runs at ten times the sign-off configuration's reltol (0.0011 dB
# at most on the ratio), and with trapezoidal steps of up to 4 ns in place of
# Gear's 2 ns. Against Gear at 1 ns the ratio reads 0.017 to 0.021 dB low, where
# Gear at 2 ns read 0.012 to 0.016 dB low, and each transient takes about half
# the time (Design failures, note 47).
TONE_OPTIONS  = "reltol=1e-3 method=trap"
TONE_MAX_STEP = 4e-9
INIT_LINES    = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]

# Lines of an ngspice log that void its results
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit")


# Header lines of the run's own temperature and supply
CONDITION_LINE = re.compile(r"^\s*\.(temp\b|param\s+vdd\s*=)", re.I)


@dataclass
class Circuit:
    header:  Path
    netlist: Path
    top:     Path = TOP_CELL
    harness: Path = HARNESS


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def trim_header(header):
    """The run's header with the trim condition's temperature and supply in place of its own."""
    header = Path(header)
    kept = [line for line in header.read_text().split("\n")
            if line.strip() and not CONDITION_LINE.match(line) and not line.startswith("*")]
    text = "\n".join([f"* {header.name} at the trim condition", *kept, f".temp {TRIM_TEMP}",
                      f".param vdd={TRIM_VDD}"]) + "\n"
    path = header.with_name(f"{header.stem}_trim.spice")
    if not path.is_file() or path.read_text() != text:
        scratch = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
        scratch.write_text(text)
        scratch.replace(path)
    return path


def deck(title, circuit, code, trim_condition, stimulus, analysis, stored=None, options=""):
    header = trim_header(circuit.header) if trim_condition else circuit.header
    lines = [f"* {title}", f'.include "{header}"']
    if options:
        lines.append(f".option {options}")
    lines += [f'.include "{circuit.netlist}"', f'.include "{circuit.top}"', f'.include "{circuit.harness}"', ""]

    # Either the code is stored and held by a reset, about an operating point,
    # or the tester writes it through the serial port into blank fuses.
    written = stored is None
    lines += [f".param code = {0 if written else stored}", ".param ramp = 0",
              f".param hold_reset = {0 if written else 1}", "",
              "Xdut  iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd 0 garlowpass",
              ""]
    lines += serial_write(code) if written else [f'.include "{IDLE}"']
    lines += ["", *stimulus, ""]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *analysis, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frame_bits(code):
    """Write flag, then the code from its most significant bit."""
    return [1] + [(code >> bit) & 1 for bit in range(4, -1, -1)]


def serial_edges():
    """Rising sclk edges: six shifts, the load edge with le high, five readback shifts."""
    return [SERIAL_START + k * SERIAL_PERIOD for k in range(12)]


def readback_times():
    """Instants, half a period ahead of each readback edge and after the last, at which sdo holds a frame bit."""
    edges = serial_edges()[7:]
    return [edge - SERIAL_PERIOD / 2 for edge in edges] + [edges[-1] + SERIAL_PERIOD / 2]


def serial_write(code):
    frame = frame_bits(code)
    edges = serial_edges()
    load = edges[len(frame)]
    half = SERIAL_PERIOD / 2

    # sclk high for half of each period
    sclk = [(0, 0)]
    for edge in edges:
        sclk += [(edge, 0), (edge + EDGE, 1), (edge + half, 1), (edge + half + EDGE, 0)]

    # sdi moves half a period ahead of the edge that takes it, and rests low
    sdi = [(0, 0)]
    for edge, bit in zip(edges, frame + [0]):
        sdi += [(edge - half, sdi[-1][1]), (edge - half + EDGE, bit)]

    # le around the load edge
    le = [(0, 0), (load - half, 0), (load - half + EDGE, 1), (load + half, 1), (load + half + EDGE, 0)]

    def pwl(points):
        return " ".join(f"{time:.4g} {{vdd*{level}}}" for time, level in points)

    return [f"* frame of code {code}, load edge and readback on the serial port",
            f"Vsclk  sclk_drive 0  pwl({pwl(sclk)})",
            f"Vsdi   sdi_drive  0  pwl({pwl(sdi)})",
            f"Vle    le_drive   0  pwl({pwl(le)})"]


def tone_deck(circuit, code, waveform):
    stimulus = [f"Itone_high  vmid  iin  sin(0 {TONE_AMPLITUDE:g} {HIGH_TONE_HZ:g})",
                f"Itone_low   vmid  iin  sin(0 {TONE_AMPLITUDE:g} {LOW_TONE_HZ:g})"]
    vectors = " ".join(TRAN_COLUMNS[1:])
    analysis = [f"save {vectors}",
                f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TONE_MAX_STEP:g}",
                f"linearize {vectors}",
                f"wrdata {waveform} {vectors}"]
    return deck(f"garlowpass trim, tone pair at code {code}", circuit, code, True, stimulus, analysis,
                options=TONE_OPTIONS)


def ac_deck(circuit, code, trim_condition, waveform):
    stimulus = ["Isignal  vmid  iin  dc 0 ac 1"]
    analysis = ["save v(iout) v(vmid)",
                f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
                f"wrdata {waveform} v(iout) v(vmid)"]
    condition = "trim condition" if trim_condition else "run condition"
    return deck(f"garlowpass response at code {code}, {condition}", circuit, code, trim_condition, stimulus, analysis,
                stored=code)


def offset_deck(circuit, code, waveform):
    # A three-point sweep about zero input, because wrdata writes an operating
    # point as a single row that cannot be told from a truncated file.
    stimulus = ["Isignal  vmid  iin  dc 0"]
    analysis = ["save v(iout) v(vmid)",
                "dc Isignal -1n 1n 1n",
                f"wrdata {waveform} v(iout) v(vmid)"]
    return deck(f"garlowpass output offset at code {code}", circuit, code, False, stimulus, analysis, stored=code)


# ------------------------------------------------------------------------------
# Kit header for the tester
# ------------------------------------------------------------------------------

def library_section(path, name):
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise TrimError(f"the kit library {path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def kit_lines(pdk_root, kit, process, res="typ", cap="typ"):
    library = Path(pdk_root, kit, "libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise TrimError(f"the kit library {library} is missing")
    text = "\n".join(library_section(library, process))

    # The kit pairs its passive corners with typical transistors only, so the
    # passive files are swapped into the process section here.
    if res != "typ" or cap != "typ":
        if "res_nom" not in text:
            raise TrimError(f"section {process} of {library} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.split("\n")


def header_text(pdk_root, kit, process, res, cap, temp, vdd, options=""):
    lines = kit_lines(pdk_root, kit, process, res, cap)
    lines += [f".option seed=1 {options}".rstrip(), f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def own_environment(folder):
    (Path(folder) / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
    return os.environ | {"SPICE_USERINIT_DIR": str(folder)}


def simulate(deck_path, outputs, environment):
    log_path = deck_path.with_suffix(".log")
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        raise TrimError("ngspice is not on the PATH") from None

    errors = [line.strip()[:200] for line in log_path.read_text(errors="replace").split("\n") if ERROR.search(line)]
    if errors or done.returncode != 0:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise TrimError(f"ngspice failed on {deck_path.name}: {reason}; see {log_path}")
    missing = [str(output) for output in outputs if not Path(output).is_file()]
    if missing:
        raise TrimError(f"ngspice wrote no {', '.join(missing)}; see {log_path}")
    return log_path


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def run(text, deck_path, outputs, environment=None):
    deck_path = Path(deck_path)
    deck_path.write_text(text)

    # stale outputs removed first, so a failed run cannot pass on old data
    for output in outputs:
        Path(output).unlink(missing_ok=True)
    return simulate(deck_path, outputs, environment)
