"""The finger merge that every bench's netlist of the drawn core goes through."""
import pytest

import merge_fingers

FINGERS = [
    "X0 op g on avss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=1.5u w=2u l=0.13u pre_layout=0\n",
    "X1 on g op avss sg13_lv_nmos ad=0.25p pd=1.5u as=0.5p ps=3u w=2u l=0.13u pre_layout=0\n",
    "X2 op g on avss sg13_lv_nmos ad=0.25p pd=1.5u as=0.25p ps=1.5u w=2u l=0.5u pre_layout=0\n",
    "Cw0 op avss 1e-15\n",
]


def test_fingers_in_either_orientation_merge():
    merged = merge_fingers.merge(FINGERS)
    assert merged[0] == ("X0 op g on avss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.75p as=0.75p "
                         "pd=4.5u ps=4.5u pre_layout=0\n")
    # another length stays its own transistor, and every other line is kept
    assert merged[1].startswith("X2 op g on avss sg13_lv_nmos w=2u l=0.5u ng=1 ")
    assert merged[2] == "Cw0 op avss 1e-15\n"
    assert len(merged) == 3


@pytest.mark.parametrize("line", ["X3 op g on avss sg13_lv_nmos w=2u l=0.13u ad\n",
                                  "X3 op g on avss sg13_lv_nmos w=2u\n",
                                  "X3 op g on avss sg13_lv_nmos w=2x l=0.13u\n"])
def test_an_unreadable_transistor_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge([line])


def test_continuation_lines_fail(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(FINGERS[0] + "+ m=1\n")
    with pytest.raises(ValueError):
        merge_fingers.main(str(source), str(tmp_path / "out.spice"))


NETLIST = [
    ".subckt amp xp xn op on avdd avss\n",
    "C0 op xp 0.3f\n",
    "C1 op xn 2e-16\n",
    "C2 op avss 1e-16\n",
    "C3 op on 2e-15\n",
    ".ends amp\n",
]


def test_small_couplings_go_to_ground_at_both_nets():
    grounded = merge_fingers.ground_small_couplings(NETLIST)
    # a capacitor to avss and one at or over the limit are kept as they are
    assert grounded[:3] == [NETLIST[0], NETLIST[3], NETLIST[4]]
    added = {line.split()[1]: merge_fingers.number(line.split()[3]) for line in grounded[3:-1]}
    assert added == pytest.approx({"op": 0.5e-15, "xp": 0.3e-15, "xn": 0.2e-15})
    assert all(line.split()[2] == "avss" for line in grounded[3:-1])
    assert grounded[-1] == NETLIST[-1]


@pytest.mark.parametrize("lines", [
    [".subckt amp op on avdd\n", "C0 op on 1e-16\n", ".ends amp\n"],
    [NETLIST[0], "C0 op on 1e-16 m=2\n", ".ends amp\n"],
    [NETLIST[0], "C0 op on 1zf\n", ".ends amp\n"],
    ["C0 op on 1e-16\n"],
    [NETLIST[0], "C0 op on 1e-16\n"],
])
def test_unreadable_capacitors_and_subcircuits_fail(lines):
    with pytest.raises(ValueError):
        merge_fingers.ground_small_couplings(lines)
