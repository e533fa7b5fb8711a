# ------------------------------------------------------------------------------
# test_model.py   Model fits, response reading and the Verilator model
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from model import ModelError, characterise, simulate
from trim import TrimError, measure

CASES = Path(__file__).resolve().parent / "cases"


def sweep():
    return np.logspace(4, 9, 501)


# ------------------------------------------------------------------------------
# Gain fits
# ------------------------------------------------------------------------------

def test_pole_is_found_from_the_band_phase():
    frequency = sweep()
    gain = 0.997 / (1 + 1j * frequency / 230e6)
    dc, pole = characterise.gain_and_pole(frequency, gain, "gamma")
    assert dc == pytest.approx(0.997, rel=1e-6)
    assert pole == pytest.approx(230e6, rel=1e-3)


def test_lead_is_returned_as_a_zero():
    frequency = sweep()
    gain = 0.9999 * (1 + 1j * frequency / 490e6)
    dc, pole = characterise.gain_and_pole(frequency, gain, "beta1")
    assert pole == pytest.approx(-490e6, rel=1e-3)


def test_gain_far_from_one_fails():
    frequency = sweep()
    with pytest.raises(ModelError, match="not a gain near one"):
        characterise.gain_and_pole(frequency, 0.2 / (1 + 1j * frequency / 1e8), "beta2")


def test_value_beyond_the_sweep_fails():
    frequency = np.logspace(5, 9, 41)
    with pytest.raises(ModelError, match="does not reach"):
        characterise.at(frequency, np.ones(41, complex), 10e3)


def test_follower_input_impedance_is_split(tmp_path):
    frequency = sweep()
    s = 2j * math.pi * frequency
    inductance, parallel = 48e-6, 3.3e3
    impedance = 213 + s * inductance * parallel / (parallel + s * inductance)
    path = write_cf(tmp_path, frequency, 0.994 / (1 + s / (2 * math.pi * 71e6)), impedance, 1 / 7.7e5 + 0 * s)
    fitted = characterise.cf_parameters(path)
    assert fitted["cf_rin"] == pytest.approx(213, rel=1e-3)
    assert fitted["cf_lin"] == pytest.approx(inductance, rel=1e-3)
    assert fitted["cf_rpar"] == pytest.approx(parallel, rel=1e-3)
    assert fitted["cf_pole_hz"] == pytest.approx(71e6, rel=1e-3)
    assert fitted["cf_rout"] == pytest.approx(7.7e5, rel=1e-3)


def test_capacitive_follower_input_fails(tmp_path):
    frequency = sweep()
    impedance = 213 + 1 / (2j * math.pi * frequency * 10e-12)
    path = write_cf(tmp_path, frequency, 0.994 + 0 * frequency, impedance, 1e-6 + 0 * frequency)
    with pytest.raises(ModelError, match="not inductive"):
        characterise.cf_parameters(path)


def write_cf(folder, frequency, gain, impedance, admittance):
    path = folder / "model_cf.txt"
    columns = [frequency]
    for value in (gain, impedance, admittance):
        columns += [value.real, value.imag]
    header = "frequency " + " ".join(f"{name} {name}" for name in characterise.CF_VECTORS)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


# ------------------------------------------------------------------------------
# Simulator files
# ------------------------------------------------------------------------------

def test_garbled_ddcc_file_fails():
    with pytest.raises(TrimError, match="not numbers"):
        characterise.ddcc_parameters(CASES / "model_ddcc_garbled.txt")


def test_missing_ddcc_file_fails(tmp_path):
    with pytest.raises(TrimError, match="missing"):
        characterise.ddcc_parameters(tmp_path / "model_ddcc.txt")


def test_strings_without_every_code_fail():
    with pytest.raises(ModelError, match="codes 0 to 31"):
        characterise.string_parameters(CASES / "model_strings_short.txt")


def test_capacitors_of_the_core_are_read():
    capacitors = characterise.top_capacitors(CASES / "model_top.spice")
    assert [(name, a, b) for name, a, b, _ in capacitors] == [
        ("XCa_1", "iin", "vmid"), ("XC1_1", "m1", "n2"), ("Cw_x1", "x1", "vss")]


def test_netlist_without_a_ladder_fails():
    with pytest.raises(ModelError, match="holds 0 subcircuits"):
        characterise.top_capacitors(CASES / "model_strings_short.txt")


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

ARRAY_PORTS = ("iin", "m1", "n2", "m2", "n3", "vmid", "vss")


def test_array_matrix_is_read_into_the_model_terms():
    # The case holds the array's matrix with iin-m1 read as 56 fF one way and
    # 58 fF the other, and 3 fF from n3 to the deck's ground.
    terms = characterise.array_parameters(CASES / "model_array.txt", ARRAY_PORTS)
    expected = {"ca": 6750, "cb": 14200, "c1": 30400, "c2": 9550,
                "cw_n1": 48, "cw_m1": 91, "cw_n2": 369, "cw_m2": 78, "cw_n3": 219,
                "cc_n1_m1": 57, "cc_n1_n2": 52, "cc_n1_m2": 8, "cc_n1_n3": 1.4,
                "cc_m1_m2": 88, "cc_m1_n3": 2.3, "cc_n2_m2": 30, "cc_n2_n3": 87}
    assert set(terms) == set(expected)
    for name, femtofarads in expected.items():
        assert terms[name] == pytest.approx(femtofarads * 1e-15, rel=1e-6, abs=1e-20), name


def test_array_port_without_a_place_fails(tmp_path):
    ports = ("iin", "m1", "aux", "vss")
    matrix = np.array([[1.0, -0.5, -0.2, -0.3], [-0.5, 0.5, 0.0, 0.0], [-0.2, 0.0, 0.2, 0.0], [-0.3, 0.0, 0.0, 0.3]])
    path = write_array(tmp_path, ports, matrix * 1e-12)
    with pytest.raises(ModelError, match="no place for a capacitance between iin and aux"):
        characterise.array_parameters(path, ports)


def test_negative_array_coupling_fails(tmp_path):
    ports = ("iin", "m1", "vss")
    matrix = np.array([[1.0, 0.2, -1.2], [0.2, 0.3, -0.5], [-1.2, -0.5, 1.7]])
    path = write_array(tmp_path, ports, matrix * 1e-12)
    with pytest.raises(ModelError, match="between iin and m1 as -200 fF"):
        characterise.array_parameters(path, ports)


def write_array(folder, ports, matrix):
    path = folder / "model_array.txt"
    frequency = np.logspace(6, 7, 11)
    columns, names = [frequency], []
    for j, driven in enumerate(ports):
        for i, port in enumerate(ports):
            admittance = 2j * math.pi * frequency * matrix[i, j]
            columns += [admittance.real, admittance.imag]
            names += [characterise.matrix_vector(port, driven)] * 2
    np.savetxt(path, np.column_stack(columns), header="frequency " + " ".join(names), comments="")
    return path


# ------------------------------------------------------------------------------
# Impulse response
# ------------------------------------------------------------------------------

def test_one_pole_impulse_response():
    # Unit samples through x[n] = a x[n-1] + u[n] give 1/(1 - a z^-1).
    step, a = 0.5e-9, math.exp(-2 * math.pi * 4e6 * 0.5e-9)
    time = np.arange(40000) * step
    impulse = a ** np.arange(40000)
    frequency = np.array([10e3, 4e6, 16e6])
    gain = simulate.transfer(time, impulse, frequency)
    expected = 1 / (1 - a * np.exp(-2j * math.pi * frequency * step))
    assert np.abs(gain) == pytest.approx(np.abs(expected), rel=1e-9)
    assert abs(gain[1]) / abs(gain[0]) == pytest.approx(1 / math.sqrt(2), rel=2e-3)


def test_response_that_has_not_died_fails():
    time = np.arange(1000) * 1e-9
    with pytest.raises(ModelError, match="not died away"):
        simulate.transfer(time, np.cos(2 * math.pi * 1e6 * time), np.array([1e6]))


def test_zero_response_fails():
    with pytest.raises(ModelError, match="zero throughout"):
        simulate.transfer(np.arange(10) * 1e-9, np.zeros(10), np.array([1e6]))


# ------------------------------------------------------------------------------
# The Verilator model against the reference paper's SFI equations
# ------------------------------------------------------------------------------

IDEAL_WIRING = {name: 0.0 for name in ("cw_n1", "cw_n2", "cw_n3", "cw_m1", "cw_m2", "cw_x1", "cw_x2")}
AS_BUILT     = {"ca": 7.85e-12, "cb": 12.95e-12, "c1": 30.81e-12, "c2": 3.56e-12, "cn3": 2e-12}


def law(value, code):
    return value / (0.63 + 0.0275 * 13) * (0.63 + 0.0275 * code)


def paper_ladder(frequency, code, beta1, beta2, beta3, gamma):
    """Output over input of the ladder from the SFI equations (10) to (13), with an ideal follower."""
    s = 2j * math.pi * frequency
    r1a, r2a, r1b, r2b = (law(value, code) for value in (1513.0, 7706.0, 1688.0, 2974.0))

    def two_port(r1, r2, c):
        den = s * c * r1 * r2 + r1 * (1 + beta2)
        a = s * c * r2 * (1 - beta1) + 1 - beta1 + beta2
        b = s * c * r2 * (beta2 - beta3) - beta3
        cc = s * c * r1 * beta1 * (1 - gamma) + s * c * r2 * gamma * (1 - beta1) + gamma * (1 - beta1 + beta2)
        d = s * c * r1 * (beta2 - beta3 + 1) * (gamma - 1) + s * c * r2 * gamma * (beta2 - beta3) - gamma * beta3
        return a / den, b / den, -cc / den, -d / den

    a1, b1, c1, d1 = two_port(r1a, r2a, 30.81e-12)
    a2, b2, c2, _ = two_port(r1b, r2b, 3.56e-12)
    node1 = 1 / 20e3 + s * (1e-12 + 7.85e-12)
    node2 = s * 12.95e-12

    # n3 is held at zero by the follower, which passes what leaves SFI 2
    gain = []
    for k in range(len(frequency)):
        matrix = np.array([[node1[k] + a1[k], b1[k]], [c1[k], node2[k] + d1[k] + a2[k]]])
        v1, v2 = np.linalg.solve(matrix, [1.0, 0.0])
        gain.append(-c2[k] * v2 / (1 + s[k] * 1e3 * 2e-12))
    return np.array(gain)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return simulate.build(tmp_path_factory.mktemp("verilator"))


@pytest.mark.parametrize("gains", [(1.0, 1.0, 1.0, 1.0), (0.985, 0.99, 0.975, 0.97)])
def test_model_follows_the_paper(binary, tmp_path, gains):
    beta1, beta2, beta3, gamma = gains
    parameters = IDEAL_WIRING | AS_BUILT | {"beta1": beta1, "beta2": beta2, "beta3": beta3, "gamma": gamma}
    frequency, level = simulate.response(binary, parameters, tmp_path, 13)
    expected = 20 * np.log10(np.abs(paper_ladder(frequency, 13, *gains)))
    band = frequency <= 8e6
    assert np.max(np.abs(level[band] - expected[band])) < 0.01
    assert measure.corner_frequency(frequency, level) == pytest.approx(
        measure.corner_frequency(frequency, expected), rel=2e-4)


def test_corner_falls_as_the_code_rises(binary, tmp_path):
    low, high = (simulate.corner_mhz(binary, {}, tmp_path, code) for code in (12, 14))
    assert low > high


def test_string_list_of_wrong_length_fails(binary, tmp_path):
    with pytest.raises(ModelError, match="exit code"):
        simulate.response(binary, {"r1a": [1500.0] * 31}, tmp_path, 13)
