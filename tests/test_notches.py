"""Tests of the wrong-way and repeated crossing count"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benches.linearity import STOP, measure_sweep  # noqa: E402
from measure import LSB  # noqa: E402
from measure.linearity import figures, ideal, transitions, wrong_crossings  # noqa: E402
from test_measure import folding_signals  # noqa: E402

STEP = 0.0002


def notched(k, depth=0.015):
    """Ideal folding signals with a notch on the crossing of transition k.

    The signal crosses at T(k), turns back through zero 0.1 LSB later and crosses again
    0.5 LSB after T(k), all within one LSB, so the code it drives goes k, k - 1, k."""
    inputs, signals = folding_signals({}, step=STEP)
    n = k % 16
    direction = 1 if (k - n) % 32 == 0 else -1
    centre, half_width = ideal(k) + 0.4 * LSB, 0.35 * LSB
    signals[n] = [value - direction * depth * max(0.0, 1 - abs(v - centre) / half_width)
                  for v, value in zip(inputs, signals[n])]
    return inputs, signals


def write_ring_table(path, inputs, signals):
    """A .dc table of the 32 ring nodes about 1 V, as the linearity deck writes it."""
    names = ["v-sweep", *(f"v(r{n})" for n in range(32))]
    rows = [" ".join(names)]
    for i, v in enumerate(inputs):
        nodes = [1.0 + signals[n][i] / 2 for n in range(16)] + [1.0 - signals[n][i] / 2 for n in range(16)]
        rows.append(" ".join(f"{value:.10g}" for value in [v, *nodes]))
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("k", [5, 21])
def test_notch_is_counted(k):
    print(f"notch on transition {k}, {'rising' if k == 5 else 'falling'}")
    inputs, signals = notched(k)
    found, problems = transitions(inputs, signals)
    levels = {j: level for j, (level, _) in found.items()}
    assert len(problems) == 2
    assert figures(levels)["missing_codes"] == 0
    assert figures(levels)["dnl_max_lsb"] < 0.01
    wrong = wrong_crossings(inputs, signals)
    assert sorted(kind for _, _, _, kind in wrong) == ["repeated", "wrong way"]
    assert all(n == k % 16 and j == k for n, j, _, _ in wrong)
    assert [round((at - ideal(k)) / LSB, 1) for _, _, at, _ in wrong] == [0.1, 0.5]


def test_clean_signals_have_no_wrong_crossings():
    print("ideal folding signals")
    inputs, signals = folding_signals({}, step=STEP)
    assert wrong_crossings(inputs, signals) == []


def test_shallow_dip_is_no_crossing():
    print("a dip that stays above zero")
    inputs, signals = notched(5, depth=0.001)
    assert wrong_crossings(inputs, signals) == []


@pytest.mark.parametrize("k", [-4, 68])
def test_notch_outside_the_input_range_is_not_counted(k):
    print(f"notch on transition {k}, outside 0.80 to 1.30 V")
    inputs, signals = notched(k)
    _, problems = transitions(inputs, signals)
    assert len(problems) == 2
    assert wrong_crossings(inputs, signals) == []


def test_swapped_signal_counts_every_crossing_in_range():
    print("folding signal 3 inverted: its four crossings in range all go the wrong way")
    inputs, signals = folding_signals({}, swap=3, step=STEP)
    wrong = wrong_crossings(inputs, signals)
    assert sorted(k for _, k, _, _ in wrong) == [3, 19, 35, 51]


def test_linearity_bench_counts_a_notch_as_a_missing_code(tmp_path):
    print("linearity figures of a clean and a notched sweep table")
    inputs, signals = folding_signals({}, stop=STOP, step=STEP)
    write_ring_table(tmp_path / "clean.txt", inputs, signals)
    assert measure_sweep(tmp_path, "clean")["missing_codes"] == 0
    inputs, signals = notched(37)
    write_ring_table(tmp_path / "notched.txt", inputs, signals)
    assert measure_sweep(tmp_path, "notched")["missing_codes"] == 2


def test_linearity_bench_fails_on_a_missing_table(tmp_path):
    from measure.table import BadInput
    with pytest.raises(BadInput):
        measure_sweep(tmp_path, "absent")
