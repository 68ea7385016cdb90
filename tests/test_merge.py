# ==============================================================================
# test_merge.py    Fingers of the extracted core merged into devices
# ==============================================================================

import pytest

from leprect import merge

EXTRACTED = """\
* core, extracted by Magic
.subckt core a b vss
X1 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.3 ps=2.1 w=1.5 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=2.4 as=0.2 ps=1.8 w=1.5 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.3 ps=2.1 w=1.5
+ l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1.5 l=0.15
X5 a h b vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.3 ps=2.1 w=1.5 l=0.15
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C1 a vss 1.5e-15
.ends core
"""


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("XM")]


def test_fingers_sum_with_swapped_ends():
    text, read, written = merge.merge(EXTRACTED)
    assert (read, written) == (5, 2)
    first = devices(text)[0]
    assert first[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    values = dict(word.split("=") for word in first[6:])
    assert float(values["w"]) == pytest.approx(4.5) and float(values["nf"]) == 3
    assert float(values["ad"]) == pytest.approx(0.2 + 0.2 + 0.2)
    assert float(values["as"]) == pytest.approx(0.3 + 0.4 + 0.3)
    assert float(values["ps"]) == pytest.approx(2.1 + 2.4 + 2.1)


def test_other_gate_stays_apart_and_dummy_goes():
    text, _, _ = merge.merge(EXTRACTED)
    assert [words[2] for words in devices(text)] == ["g", "h"]
    assert "vss vss vss vss" not in text


def test_other_lines_are_copied():
    text, _, _ = merge.merge(EXTRACTED)
    assert "X6 a vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in text and "C1 a vss 1.5e-15" in text
    assert text.index(".subckt core") < text.index("XM") < text.index(".ends core")


def test_transistor_without_width_fails():
    with pytest.raises(ValueError, match="without w"):
        merge.merge("X1 a g b vss sky130_fd_pr__nfet_01v8 l=0.15")


def test_garbled_parameter_fails():
    with pytest.raises(ValueError, match="name=value"):
        merge.merge("X1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 junk")


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(".subckt core a b\nC1 a b 1f\n.ends core\n")
    assert merge.main(["merge", str(source), str(tmp_path / "out.spice")]) == 1


def test_missing_netlist_fails(tmp_path):
    assert merge.main(["merge", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
