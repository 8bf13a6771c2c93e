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
