"""The mismatch summary that doc/mismatch.rst is written from."""
import os

import pytest

import mismatch_summary

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_groups_by_condition():
    result = mismatch_summary.summary(os.path.join(CASES, "mismatch_values.csv"), "wake_mean_mismatch")
    count, mean, sigma, worst = result["typ vin=0.5"]
    assert (count, worst) == (3, 0.02)
    assert mean == pytest.approx(0.04 / 3)
    assert sigma == pytest.approx(0.011547, abs=1e-6)
    assert result["typ vin=-0.5"] == (2, 0.0, 0.0, 0.0)


def test_row_without_samples_fails():
    with pytest.raises(ValueError):
        mismatch_summary.summary(os.path.join(CASES, "mismatch_values.csv"), "wake_valid")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwake_mean_mismatch,typ vin=0.5 sample 1,zero,FS,x\n")
    with pytest.raises(ValueError):
        mismatch_summary.summary(str(path), "wake_mean_mismatch")
