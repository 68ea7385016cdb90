# ==============================================================================
# test_stress.py    Largest device voltages of the stress bench
# ==============================================================================

import numpy as np
import pytest

from leprect import stress, waves

NETLIST = """\
.subckt top a b vss
xblk a b n vss blk
.ends top
.subckt blk p q inner vss
xm1 p q inner vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 q p vss vss sky130_fd_pr__pfet_01v8 w=1
+ l=0.15
xr1 p inner vss sky130_fd_pr__res_xhigh_po w=0.35 l=80
.ends blk
"""


def cells(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    return stress.subcircuits(tmp_path)


def table(a, b, n):
    time = np.arange(len(a)) * 1e-9
    return {"time": time, "v(a)": np.array(a), "v(b)": np.array(b), "v(xdut.n)": np.array(n)}


def test_devices_are_flattened_onto_the_bench_nets(tmp_path):
    found = dict(stress.devices(cells(tmp_path), top="top", blocks=("blk",)))
    assert found == {"xdut.xblk.xm1": {"d": "a", "g": "b", "s": "xdut.n", "b": "vss"},
                     "xdut.xblk.xm2": {"d": "b", "g": "a", "s": "vss", "b": "vss"}}


def test_nets_below_a_drawn_cell_take_the_extracted_spelling(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST + ".subckt wrap a b vss\nxtop a b vss top\n.ends wrap\n")
    found = dict(stress.devices(stress.subcircuits(tmp_path), top="wrap", blocks=("blk",), drawn=("top",)))
    assert found["xdut.xtop.xblk_xm1"] == {"d": "a", "g": "b", "s": "xdut.xtop.n", "b": "vss"}


def test_known_worst_voltages(tmp_path):
    found = stress.devices(cells(tmp_path), top="top", blocks=("blk",))
    result = stress.worst(table([0.0, 2.1, 1.0], [0.0, 0.3, 1.5], [0.0, 0.2, 0.1]), found)
    assert result["vds"] == pytest.approx((2.1 - 0.2, "xdut.xblk.xm1", 1e-9))
    assert result["vgs"][0] == pytest.approx(2.1)
    assert result["vgs"][1] == "xdut.xblk.xm2"
    assert result["vgd"][0] == pytest.approx(1.8)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_found_in_either_order(tmp_path, order):
    found = stress.devices(cells(tmp_path), top="top", blocks=("blk",))
    a = [[0.0, 1.9, 0.0], [0.0, 0.5, 0.0]]
    result = stress.worst(table(a[order[0]], a[order[1]], [0.0, 0.0, 0.0]), found)
    assert result["vgs"][0] == pytest.approx(1.9)
    assert result["vgs"][1] == ("xdut.xblk.xm1" if order == (1, 0) else "xdut.xblk.xm2")


def test_missing_net_fails(tmp_path):
    found = stress.devices(cells(tmp_path), top="top", blocks=("blk",))
    data = table([0.0, 1.0], [0.0, 1.0], [0.0, 0.0])
    del data["v(xdut.n)"]
    with pytest.raises(waves.WaveError, match="xdut.n"):
        stress.worst(data, found)


def test_unknown_top_fails(tmp_path):
    with pytest.raises(KeyError):
        stress.devices(cells(tmp_path), top="nothing")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("time v(rfp)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(waves.WaveError):
        stress.main(["stress", str(path)])


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        stress.main(["stress", str(tmp_path / "absent.txt")])


def test_project_core_has_every_transistor_of_rect_and_lim():
    found = dict(stress.devices(stress.subcircuits(stress.CELLS)))
    assert "xdut.xcore.xrect_xn2p" in found and "xdut.xcore.xlim_xmsh" in found
    assert found["xdut.xcore.xlim_xmsh"]["g"] == "xdut.xcore.xlim_g"
    assert found["xdut.xcore.xrect_xn1p"]["s"] == "vss"
    assert len(found) == 18
