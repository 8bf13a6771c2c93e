import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_bench  # noqa: E402
from model.figures import Tone  # noqa: E402


def tones(figures):
    return [Tone(value, 0.3, False, frequency)
            for value, frequency in zip(figures, (100.7e3, 198.4e3, 399.8e3))]


def printed(lines):
    return dict(line.split(" = ") for line in lines)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_the_row_reads_the_worst_tone_in_any_order(order):
    noisy = [63.4, 62.2, 64.9]
    values = printed(model_bench.tone_lines(tones([noisy[i] for i in order]), tones([66.0, 65.0, 67.0])))
    assert values["sndr_db"] == "62.20"
    assert values["sndr_mean_db"] == "63.50"
    assert values["sndr_noiseless_db"] == "65.00"


def test_a_stuck_tone_prints_at_the_floor():
    values = printed(model_bench.tone_lines(tones([63.0, float("-inf"), 64.0]), tones([66.0] * 3)))
    assert values["sndr_db"] == "-100.00"
    assert values["sndr_mean_db"] == "-100.00"
