# ------------------------------------------------------------------------------
# bench.py   Sign-off bench of the model against the transistors
# ------------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

from trim import bench, search

from . import characterise, simulate

# Characterised figures printed beside the agreement, in readable units
SCALES = {
    "beta1": 1, "beta2": 1, "beta3": 1, "gamma": 1,
    "beta1_pole_hz": 1e-6, "beta2_pole_hz": 1e-6, "beta3_pole_hz": 1e-6, "gamma_pole_hz": 1e-6,
    "rx": 1, "lx": 1e6, "gx": 1e6, "cx": 1e15, "cy1": 1e15, "cy2": 1e15, "cy3": 1e15, "czn": 1e15, "rzn": 1e-6,
    "cf_gain": 1, "cf_pole_hz": 1e-6, "cf_rin": 1, "cf_lin": 1e6, "cf_rpar": 1e-3, "cf_rout": 1e-6,
    "ca": 1e12, "cb": 1e12, "c1": 1e12, "c2": 1e12, "cn3": 1e12,
    **{name: 1e15 for name in characterise.COUPLINGS.values()},
    **{f"{prefix}_{pair}": 1e15 for prefix in ("sa", "sb") for pair in ("nn", "nx", "nm", "xx", "xm", "mm")},
}
UNITS = {1e-6: "mhz", 1e6: "u", 1e15: "ff", 1e12: "pf", 1e-3: "kohm"}


def figure_name(name, scale):
    if name.endswith("_pole_hz"):
        return name.replace("_pole_hz", "_pole_mhz")
    if name in ("rzn", "cf_rout"):
        return f"{name}_mohm"
    if name in ("rx", "cf_rin"):
        return f"{name}_ohm"
    if name in ("lx", "cf_lin"):
        return f"{name}_uh"
    if name == "gx":
        return "gx_us"
    return name if scale == 1 else f"{name}_{UNITS[scale]}"


def parameter_figures(parameters, code):
    figures = {figure_name(name, scale): parameters[name] * scale for name, scale in SCALES.items()}
    for name, _, _ in characterise.STRINGS:
        figures[f"{name}_code{code:02d}_ohm"] = parameters[name][code]
    return figures


# ------------------------------------------------------------------------------
# Model trim, transistors' code, and the corner at that code
# ------------------------------------------------------------------------------

def model_side(circuit, folder, environment):
    return characterise.characterise(circuit, folder, environment), simulate.build(folder / "verilator")


def model_against_transistors(circuit, folder, environment):

    # The model's characterisation and build run beside the transistors' code,
    # the tester's choice between the two codes of the small-signal bracket.
    with ThreadPoolExecutor(max_workers=2) as pool:
        model = pool.submit(model_side, circuit, folder, environment)
        transistors = pool.submit(bench.trim_and_measure, circuit, folder, environment, held=False,
                                  tester=False)
        (parameters, binary), transistors = model.result(), transistors.result()

    # tester trim on the model
    model_trim = search.search(lambda code: simulate.tone_ratio(binary, parameters, folder, code))
    print(f"model  chose code {model_trim.code} at {model_trim.ratio_db:+.3f} dB", flush=True)

    # the model at the transistors' code
    code = transistors["code"]
    f0_model = simulate.corner_mhz(binary, parameters, folder, code)
    f0_transistors = transistors["f0_trim_mhz"]
    figures = {"f0_error_pct":       abs(f0_model - f0_transistors) / f0_transistors * 100,
               "model_code":         model_trim.code,
               "transistor_code":    code,
               "f0_model_mhz":       f0_model,
               "f0_model_nominal_mhz": simulate.corner_mhz(binary, parameters, folder, search.RESET_CODE),
               "f0_transistors_mhz": f0_transistors}
    return figures | parameter_figures(parameters, code)


def main():
    return bench.run_under_signoff("model", model_against_transistors)


if __name__ == "__main__":
    sys.exit(main())
