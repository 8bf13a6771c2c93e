"""The agreement bench's own steps: the largest difference and the deck it derives from wake.sp."""
import pytest

import agree
import measure


def test_largest_difference_in_both_orders():
    model = [-0.49, 0.0, 0.51]
    transistor = [-0.5, 0.02, 0.5]
    assert agree.largest_difference(model, transistor) == pytest.approx(0.02)
    assert agree.largest_difference(transistor, model) == pytest.approx(0.02)
    assert agree.largest_difference(list(reversed(model)), list(reversed(transistor))) == pytest.approx(0.02)


def test_largest_difference_keeps_the_sign_out():
    assert agree.largest_difference([0.5], [0.47]) == pytest.approx(0.03)
    assert agree.largest_difference([0.47], [0.5]) == pytest.approx(0.03)


def test_largest_difference_needs_equal_lists():
    with pytest.raises(measure.MeasureError):
        agree.largest_difference([0.1, 0.2], [0.1])
    with pytest.raises(measure.MeasureError):
        agree.largest_difference([], [])


def test_deck_runs_the_wake_deck_longer_at_its_input():
    deck = agree.whole_macro_deck(-0.5, "/run/header.spice", "/run/cells.spice", "/run/alsbiq.spice")
    lines = deck.splitlines()
    assert lines[0] == "wake-up and bitstream mean of the whole macro"
    assert ".include /run/header.spice" in lines
    assert ".include /run/cells.spice" in lines
    assert ".include /run/alsbiq.spice" in lines
    assert ".param vin=-0.5 release=100n" in lines
    assert "$ROOT" not in deck

    # valid at the 32nd edge after release, then the 200 cycles of the mean
    stop = next(line for line in lines if line.startswith("tran "))
    assert stop == "tran 0.5n 4.94e-06"
    assert float(stop.split()[2]) > 100e-9 + (32 + 200) * 20e-9


def test_deck_fails_when_wake_sp_no_longer_matches(tmp_path, monkeypatch):
    (tmp_path / "wake.sp").write_text("title\n.param vin=0 release=100n\ntran 0.5n 3u\n")
    monkeypatch.setattr(agree, "BENCHES", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        agree.whole_macro_deck(0.5, "h", "n", "t")
