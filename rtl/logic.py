# ------------------------------------------------------------------------------
# logic.py   Sign-off bench of the trim register and its reset
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
RTL      = ROOT / "rtl"
REGISTER = RTL / "trim_register.sv"
BENCH    = RTL / "logic_bench.sv"
RESET    = RTL / "reset_test.sv"
MODEL    = ROOT / "model" / "garlowpass_model.sv"

# Each bench bounds its own simulated time. These only end a hung process.
BUILD_SECONDS = 900
RUN_SECONDS   = 600
SHOWN_FAILS   = 10        # failed checks echoed from each log

# Lines of a simulator log that say why it stopped
ERROR = re.compile(r"%Fatal|%Error|\bfatal\b|\berror\b", re.I)


class LogicError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Tools and logs
# ------------------------------------------------------------------------------

def run(command, folder, name, seconds):
    log_path = folder / f"{name}.log"
    try:
        with open(log_path, "w") as log:
            done = subprocess.run([str(word) for word in command], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=seconds)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name} did not end within {seconds} s; see {log_path}") from None
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        reason = ([line for line in lines if ERROR.search(line)] or lines[-1:] or ["no output"])[0]
        raise LogicError(f"{name} exited with code {done.returncode} ({reason[:160]}); see {log_path}")
    return text


def count(text, name, log_path):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"{log_path} holds {len(found)} lines '{name} = N', not one")
    return int(found[0])


def sources(*paths):
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise LogicError(f"{' and '.join(missing)} {'is' if len(missing) == 1 else 'are'} missing")
    return paths


def failed_lines(log_path):
    return [line for line in log_path.read_text(errors="replace").splitlines() if line.startswith("FAIL")]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def logic_bench(folder):
    files = sources(REGISTER, MODEL, BENCH)
    build = folder / "logic_bench"
    shutil.rmtree(build, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--top-module", "logic_bench", "-j", "1",
         "-Mdir", build, *files], folder, "logic_bench_build", BUILD_SECONDS)
    text = run([build / "Vlogic_bench"], folder, "logic_bench", RUN_SECONDS)
    log_path = folder / "logic_bench.log"

    # A trim that ended without a code is a failure of its own and has no code to print.
    figures = {"failures": count(text, "failures", log_path)}
    if re.search(r"^trim_code = ", text, re.M):
        figures["trim_code"] = count(text, "trim_code", log_path)
    return figures, log_path


def reset_test(folder):
    files = sources(RESET, REGISTER)
    program = folder / "reset_test.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", program, *files], folder, "reset_test_build",
        BUILD_SECONDS)
    text = run(["vvp", "-n", program], folder, "reset_test", RUN_SECONDS)
    log_path = folder / "reset_test.log"
    return {"unknown_outputs": count(text, "unknown_outputs", log_path),
            "reset_wrong_codes": count(text, "wrong_codes", log_path),
            "reset_checks": count(text, "checks", log_path)}, log_path


# ------------------------------------------------------------------------------
# Sign-off command
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Both benches run even when one of them cannot, and only a bench that
    # ended with its counts prints figures. A wrong code after reset counts as
    # a failure too, so failures is printed only when both benches ended.
    status, found = 0, {}
    for name, bench in (("logic bench", logic_bench), ("reset test", reset_test)):
        try:
            figures, log_path = bench(folder)
        except LogicError as error:
            print(f"Error: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        failed = failed_lines(log_path)
        for line in failed[:SHOWN_FAILS]:
            print(f"{name}: {line}")
        if len(failed) > SHOWN_FAILS:
            print(f"{name}: {len(failed) - SHOWN_FAILS} more failed checks in {log_path}")
        found |= figures

    if "failures" in found and "reset_wrong_codes" in found:
        found["bench_failures"] = found.pop("failures")
        found["failures"] = found["bench_failures"] + found["reset_wrong_codes"]
    else:
        found.pop("failures", None)
    for figure, value in found.items():
        print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
