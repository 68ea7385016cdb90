# ==============================================================================
# test_gate_resistance.py    Estimated gate resistors of the rectifier
# ==============================================================================

import pytest

from leprect import gate_resistance

SCHEMATIC = """\
.subckt rect rfp rfn vrect vss
xn1p  in1p in1n vss  vss  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.31 pd=7.16 ps=10.74
xp1p  in1p in1n vmid vmid sky130_fd_pr__pfet_01v8     w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.90
xmsh  vrect g   vss   vss   sky130_fd_pr__nfet_01v8   w=40 l=0.5 nf=8
xc1p  in1p rfp  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends rect
"""

EXTRACTED = """\
.subckt core rfp rfn vrect vref ibl vss
X9 vss xrect_in1p xrect_in1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X11 vrect xlim_g vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
.ends core
"""


def test_known_resistance_of_a_four_finger_device():
    words = "xn1p in1p in1n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4".split()
    assert gate_resistance.gate_resistance(words) == pytest.approx((48.2 * 1.5 / 0.45 + 152) / 4)


def test_one_extracted_finger_is_four_times_its_device_share():
    finger = "X9 vss a b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15".split()
    device = "x a b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4".split()
    assert gate_resistance.gate_resistance(finger) == pytest.approx(4 * gate_resistance.gate_resistance(device))


def test_only_stage_gates_get_resistors_in_the_schematic():
    text, added = gate_resistance.add_gate_resistors(SCHEMATIC)
    assert added == 2
    assert "xn1p in1p in1n_rg1 vss vss" in text and "rgate1 in1n in1n_rg1 78.17" in text
    assert "xmsh  vrect g   vss" in text and "xc1p  in1p rfp" in text


def test_extracted_names_are_recognised():
    text, added = gate_resistance.add_gate_resistors(EXTRACTED)
    assert added == 1
    assert "rgate1 xrect_in1p xrect_in1p_rg1 312.7" in text


def test_netlist_without_a_rectifier_adds_nothing():
    assert gate_resistance.add_gate_resistors(".subckt lim a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")[1] == 0


def test_device_without_width_fails():
    with pytest.raises(ValueError, match="without w"):
        gate_resistance.add_gate_resistors("xn1p in1p in1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 nf=4")


def test_main_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(KeyError):
        gate_resistance.main()


def test_deck_probes_follow_an_extracted_netlist(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text(EXTRACTED)
    text = gate_resistance.deck(tmp_path / "header.spice", extracted)
    assert "v(xcore.xrect_vmid)" in text and "xcore.xrect.vmid" not in text
    assert f".include {tmp_path / 'header.spice'}" in text and "../cells/" not in text
    schematic = tmp_path / "rect.spice"
    schematic.write_text(SCHEMATIC)
    assert "v(xcore.xrect.vmid)" in gate_resistance.deck(tmp_path / "header.spice", schematic)
