# ------------------------------------------------------------------------------
# test_noise.py   Noise summary reading and closed-switch shares
# ------------------------------------------------------------------------------

import math

import pytest

from trim import TrimError, noise

STRINGS = """
.subckt trimarray n1 x1 m1 vdd vss
XRr1a_s0_0 n1 r1a_1 vss sky130_fd_pr__res_high_po w=5.73 l=2.20   $ segment 0
XRr1a_r0_0 n1 r1a_m0 vss sky130_fd_pr__res_high_po w=1.41 l=1.16  $ shunt 0
XMr1a_b0 r1a_m0 gate0 r1a_1 vss sky130_fd_pr__nfet_03v3_nvt w=12.40 l=0.5 nf=2 ad=3.60 as=3.60 pd=25.96 ps=25.96
XRr1a_s1_0 r1a_1 x1 vss sky130_fd_pr__res_high_po w=1.41 l=2.04   $ segment 1
XMr1a_b1 r1a_1 gate1 x1 vss sky130_fd_pr__nfet_03v3_nvt w=27.63 l=0.5 nf=3 ad=5.34 as=5.34 pd=38.00 ps=38.00
Cr1a_1 r1a_1 vss 2.0f
.ends trimarray
"""

PATH = noise.STRINGS_PATH


def summary(shunt_share, segment_share, first_gds, second_gds, first_total="-nan", second_total="-nan"):
    """A noise log of two closed switches, one in series with a 600 ohm shunt and one across a 750 ohm segment."""
    lines = [
        f"@m.{PATH}.xmr1a_b0.msky130_fd_pr__nfet_03v3_nvt[gds] = {first_gds}",
        f"@m.{PATH}.xmr1a_b1.msky130_fd_pr__nfet_03v3_nvt[gds] = {second_gds}",
        f"@r.{PATH}.xrr1a_r0_0.rhead[resistance] = 100",
        f"@r.{PATH}.xrr1a_r0_0.rbody[resistance] = 500",
        f"@r.{PATH}.xrr1a_s1_0.rhead[resistance] = 50",
        f"@r.{PATH}.xrr1a_s1_0.rbody[resistance] = 700",
        f"@r.{PATH}.xrr1a_s0_0.rhead[resistance] = 20",
        f"@r.{PATH}.xrr1a_s0_0.rbody[resistance] = 180",
        "onoise_total = 5.0e-06",
        f"onoise_total.m.{PATH}.xmr1a_b0.msky130_fd_pr__nfet_03v3_nvt = {first_total}",
        f"onoise_total.m.{PATH}.xmr1a_b0.msky130_fd_pr__nfet_03v3_nvt.id = -nan",
        f"onoise_total.m.{PATH}.xmr1a_b0.msky130_fd_pr__nfet_03v3_nvt.1overf = 0",
        f"onoise_total.m.{PATH}.xmr1a_b1.msky130_fd_pr__nfet_03v3_nvt = {second_total}",
        f"onoise_total.m.{PATH}.xmr1a_b1.msky130_fd_pr__nfet_03v3_nvt.id = -nan",
        f"onoise_total.m.{PATH}.xmr1a_b1.msky130_fd_pr__nfet_03v3_nvt.rd = 0",
        f"onoise_total_r.{PATH}.xrr1a_r0_0.rhead = {shunt_share / math.sqrt(6)}",
        f"onoise_total_r.{PATH}.xrr1a_r0_0.rbody = {shunt_share * math.sqrt(5 / 6)}",
        f"onoise_total_r.{PATH}.xrr1a_r0_0.rbody_thermal = {shunt_share * math.sqrt(5 / 6)}",
        f"onoise_total_r.{PATH}.xrr1a_s1_0.rhead = {segment_share / math.sqrt(15)}",
        f"onoise_total_r.{PATH}.xrr1a_s1_0.rbody = {segment_share * math.sqrt(14 / 15)}",
        f"onoise_total_r.{PATH}.xrr1a_s0_0.rhead = 0",
        f"onoise_total_r.{PATH}.xrr1a_s0_0.rbody = 0",
        f"onoise_total.m.elsewhere = {math.sqrt(25e-12 - shunt_share ** 2 - segment_share ** 2)}",
    ]
    return "\n".join(lines) + "\n"


def values_of(tmp_path, text):
    log = tmp_path / "noise.log"
    log.write_text(text)
    return noise.read_log(log)


def test_strings_are_read():
    strings = noise.read_strings(STRINGS)
    assert strings.switches == {"xmr1a_b0": ("r1a_m0", "r1a_1"), "xmr1a_b1": ("r1a_1", "x1")}
    assert set(strings.resistors) == {"xrr1a_s0_0", "xrr1a_r0_0", "xrr1a_s1_0"}


def test_extracted_strings_are_read_a_level_deeper():
    extracted = """
.subckt trimarray n1 x1 m1 vdd vss
X0 n1 r1a_1 vss sky130_fd_pr__res_high_po_5p73 l=2.20
X1 r1a_m0 gate0 r1a_1 vss sky130_fd_pr__nfet_03v3_nvt ad=3.6 pd=25.96 as=3.6 ps=25.96 w=12.4 l=0.5
X2 n1 r1a_m0 vss sky130_fd_pr__res_high_po_1p41 l=1.16
X3 vss t0 gate0 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
.ends
"""
    strings = noise.read_strings(extracted)
    assert strings.switches == {"x1": ("r1a_m0", "r1a_1")}
    assert strings.resistors == {"x0.x0": ("n1", "r1a_1"), "x2.x0": ("n1", "r1a_m0")}
    assert noise.resistor_vectors("x0.x0")[0] == f"@r.{PATH}.x0.x0.rhead[resistance]"


def test_closed_switches_take_their_branch_shares(tmp_path):
    # In series with 600 ohm at 100 ohm, the switch adds 100/600 of the
    # shunt's power. Across 750 ohm at 150 ohm, it adds 750/150 of the
    # segment's power.
    values = values_of(tmp_path, summary(1e-6, 2e-6, 1 / 100, 1 / 150))
    totals, estimates = noise.counted(values, noise.read_strings(STRINGS))
    first = f"m.{PATH}.xmr1a_b0.msky130_fd_pr__nfet_03v3_nvt"
    second = f"m.{PATH}.xmr1a_b1.msky130_fd_pr__nfet_03v3_nvt"
    assert estimates[first] == pytest.approx(1e-6 * math.sqrt(100 / 600), rel=1e-6)
    assert estimates[second] == pytest.approx(2e-6 * math.sqrt(750 / 150), rel=1e-6)
    assert totals[first] == estimates[first]


def test_series_switch_of_two_fingers_shares_one_switch_noise(tmp_path):
    # Two extracted fingers of 1/200 S each stand for the 100 ohm switch.
    fingers = STRINGS.replace(
        "XMr1a_b0 r1a_m0 gate0 r1a_1 vss sky130_fd_pr__nfet_03v3_nvt w=12.40 l=0.5 nf=2 ad=3.60 as=3.60 pd=25.96 ps=25.96",
        "XMr1a_b0 r1a_m0 gate0 r1a_1 vss sky130_fd_pr__nfet_03v3_nvt w=6.20 l=0.5 ad=1.80 as=1.80 pd=12.98 ps=12.98\n"
        "XMr1a_b2 r1a_1 gate0 r1a_m0 vss sky130_fd_pr__nfet_03v3_nvt w=6.20 l=0.5 ad=1.80 as=1.80 pd=12.98 ps=12.98")
    text = summary(1e-6, 2e-6, 1 / 200, 1 / 150)
    text += (f"@m.{PATH}.xmr1a_b2.msky130_fd_pr__nfet_03v3_nvt[gds] = {1 / 200}\n"
             f"onoise_total.m.{PATH}.xmr1a_b2.msky130_fd_pr__nfet_03v3_nvt = -nan\n")
    _, estimates = noise.counted(values_of(tmp_path, text), noise.read_strings(fingers))
    first = f"m.{PATH}.xmr1a_b0.msky130_fd_pr__nfet_03v3_nvt"
    other = f"m.{PATH}.xmr1a_b2.msky130_fd_pr__nfet_03v3_nvt"
    assert math.hypot(estimates[first], estimates[other]) == pytest.approx(1e-6 * math.sqrt(100 / 600), rel=1e-6)


def test_finger_without_conductance_fails(tmp_path):
    fingers = STRINGS.replace("XMr1a_b1 r1a_1 gate1 x1", "XMr1a_b2 r1a_1 gate0 r1a_m0 vss sky130_fd_pr__nfet_03v3_nvt "
                              "w=6.20 l=0.5 ad=1.80 as=1.80 pd=12.98 ps=12.98\nXMr1a_b1 r1a_1 gate1 x1")
    text = summary(1e-6, 2e-6, 1 / 200, 1 / 150) + f"onoise_total.m.{PATH}.xmr1a_b2.msky130_fd_pr__nfet_03v3_nvt = -nan\n"
    with pytest.raises(TrimError, match="no conductance of the .*xmr1a_b2"):
        noise.counted(values_of(tmp_path, text), noise.read_strings(fingers))


def test_switch_conductances_in_both_orders(tmp_path):
    # a series switch's share rises with its resistance, a parallel one's falls
    strings = noise.read_strings(STRINGS)
    first = f"m.{PATH}.xmr1a_b0.msky130_fd_pr__nfet_03v3_nvt"
    second = f"m.{PATH}.xmr1a_b1.msky130_fd_pr__nfet_03v3_nvt"
    _, one = noise.counted(values_of(tmp_path, summary(1e-6, 1e-6, 1 / 100, 1 / 300)), strings)
    _, other = noise.counted(values_of(tmp_path, summary(1e-6, 1e-6, 1 / 300, 1 / 100)), strings)
    assert one[first] == pytest.approx(1e-6 * math.sqrt(100 / 600), rel=1e-6)
    assert other[first] == pytest.approx(1e-6 * math.sqrt(300 / 600), rel=1e-6)
    assert one[second] == pytest.approx(1e-6 * math.sqrt(750 / 300), rel=1e-6)
    assert other[second] == pytest.approx(1e-6 * math.sqrt(750 / 100), rel=1e-6)


def test_open_switch_keeps_its_own_share(tmp_path):
    values = values_of(tmp_path, summary(1e-6, 2e-6, 1e-9, 1 / 150, first_total="3e-9"))
    totals, estimates = noise.counted(values, noise.read_strings(STRINGS))
    assert f"m.{PATH}.xmr1a_b0.msky130_fd_pr__nfet_03v3_nvt" not in estimates
    assert totals[f"m.{PATH}.xmr1a_b0.msky130_fd_pr__nfet_03v3_nvt"] == 3e-9


def test_missing_conductance_fails(tmp_path):
    text = "\n".join(line for line in summary(1e-6, 2e-6, 1 / 100, 1 / 150).split("\n") if "xmr1a_b1" not in line
                     or "onoise" in line)
    with pytest.raises(TrimError, match="no conductance of the closed switch xmr1a_b1"):
        noise.counted(values_of(tmp_path, text), noise.read_strings(STRINGS))


def test_other_nan_device_fails(tmp_path):
    text = summary(1e-6, 2e-6, 1 / 100, 1 / 150) + "onoise_total.m.xdut.xcore.xfilter.xddcc1.m1 = nan\n"
    with pytest.raises(TrimError, match="give no finite noise"):
        noise.counted(values_of(tmp_path, text), noise.read_strings(STRINGS))


@pytest.mark.parametrize("text, message", [
    ("",                                     "no onoise_total"),
    ("onoise_total = 3.4e-04x\n",            "not a number"),
])
def test_garbled_log_fails(tmp_path, text, message):
    with pytest.raises(TrimError, match=message):
        values_of(tmp_path, text)


def test_netlist_without_strings_fails():
    with pytest.raises(TrimError, match="no subcircuit trimarray"):
        noise.read_strings(".subckt ddcc a b\n.ends ddcc\n")
