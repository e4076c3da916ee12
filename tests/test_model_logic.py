"""Tests of the encoder bench's parameters and reader"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.logic import figure, ideal_parameters  # noqa: E402
from measure.table import BadInput  # noqa: E402


def entries(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        name, index, value = line.split()
        found.setdefault(name, {})[int(index)] = float(value)
    return found


def test_ideal_parameters():
    print("ideal taps, linear ring weights closing on folder 0 inverted")
    found = entries(ideal_parameters())
    assert len(found["tap_level"]) == 36
    assert found["tap_level"][10] == pytest.approx(0.80)
    assert found["tap_level"][26] == pytest.approx(1.30)
    weights = found["ring_weight"]
    assert [weights[4 * 5 + k] for k in range(4)] == [0.0, 0.75, 0.25, 0.0]
    assert [weights[4 * 15 + k] for k in range(4)] == [-0.75, 0.0, 0.0, 0.25]
    assert all(value == 0.0 for value in found["latch_offset_fine"].values())


def test_figure_reader():
    print("a figure printed once is read, a missing or repeated one fails")
    assert figure("encoder_tb: done\nfailures = 76\n", "failures", "bench") == 76
    with pytest.raises(BadInput):
        figure("encoder_tb: done\n", "failures", "bench")
    with pytest.raises(BadInput):
        figure("failures = 1\nfailures = 2\n", "failures", "bench")
    with pytest.raises(BadInput):
        figure("failures = x\n", "failures", "bench")
