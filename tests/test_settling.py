"""Tests of the settling measurements"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure.settling import excursion, level_at, recovery_time_constant, settle_time, slew_time, window_mean
from measure.table import BadInput

ROOT = Path(__file__).resolve().parents[1]
SLOPE = 0.0156
STEP_AT = 5.1e-9


def sample_times(stop=55e-9, step=10e-12):
    return [i * step for i in range(int(round(stop / step)) + 1)]


def two_exponentials(times, final, fast, slow, tau_fast=1e-9, tau_slow=30e-9):
    return [final if t < STEP_AT else final + fast * math.exp(-(t - STEP_AT) / tau_fast)
            + slow * math.exp(-(t - STEP_AT) / tau_slow) for t in times]


def crossing_time(fast, slow, bound, tau_fast=1e-9, tau_slow=30e-9):
    """Time after the step at which the two exponentials fall to bound, by bisection."""
    low, high = 0.0, 200e-9
    for _ in range(200):
        middle = (low + high) / 2
        if fast * math.exp(-middle / tau_fast) + slow * math.exp(-middle / tau_slow) > bound:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("sign", [1, -1])
def test_slow_second_exponential_is_caught(sign):
    print(f"fast 1 ns and slow 30 ns exponentials, sign {sign:+d}")
    times = sample_times()
    final = 0.02 * sign
    fast, slow = 0.2 * sign, 0.012 * sign
    signal = two_exponentials(times, final, fast, slow)
    expected = crossing_time(abs(fast), abs(slow), 0.5 * SLOPE)

    # the settled level, as the .dc gives it
    inputs = [0.78 + 0.0005 * i for i in range(1081)]
    sweep = [final if abs(v - 1.30) < 1e-9 else 0.0 for v in inputs]
    settled = level_at(inputs, sweep, 1.30)
    assert settled == final
    new = settle_time(times, signal, STEP_AT, SLOPE, 0.5, settled)
    assert new == pytest.approx(expected, rel=0.02)

    # the mean of the last 10 ns takes the slow residue for settled
    tail = [v for t, v in zip(times, signal) if t >= 45e-9]
    old = settle_time(times, signal, STEP_AT, SLOPE, 0.5, sum(tail) / len(tail))
    assert old < expected / 2


def test_level_at_needs_a_grid_point():
    inputs = [0.78 + 0.0005 * i for i in range(1081)]
    values = [2 * v for v in inputs]
    assert level_at(inputs, values, 0.80) == pytest.approx(1.60)
    assert level_at(inputs, values, 1.30) == pytest.approx(2.60)
    with pytest.raises(BadInput):
        level_at(inputs, values, 1.30025)
    with pytest.raises(BadInput):
        level_at(inputs, values[:-1], 1.30)


def test_window_mean_weighs_by_time():
    print("dense samples on one half of a period do not pull the mean")
    times = [i * 1e-12 for i in range(5001)] + [5e-9 + i * 1e-10 for i in range(1, 51)]
    values = [1.0 if t < 5e-9 else 0.0 for t in times]
    values[5000] = 0.5
    assert window_mean(times, values, 0.0, 10e-9) == pytest.approx(0.5, abs=0.005)
    assert sum(values) / len(values) > 0.95
    with pytest.raises(BadInput):
        window_mean(times, values, 0.0, 11e-9)


@pytest.mark.parametrize("tau", [1e-9, 3e-9])
@pytest.mark.parametrize("peak", [0.2, -0.25])
def test_recovery_time_constant(tau, peak):
    print(f"exponential of {tau * 1e9:.0f} ns from {peak:+.2f} V after a 0.5 ns rise")
    times = sample_times(stop=40e-9, step=50e-12)
    level = 0.95
    values = []
    for t in times:
        if t < STEP_AT:
            values.append(level)
        elif t < STEP_AT + 0.5e-9:
            values.append(level + peak * (t - STEP_AT) / 0.5e-9)
        else:
            values.append(level + peak * math.exp(-(t - STEP_AT - 0.5e-9) / tau))
    found, first, last = recovery_time_constant(times, values, STEP_AT, level)
    assert found == pytest.approx(tau, rel=0.02)
    assert (last - first) == pytest.approx(tau * math.log(5), abs=0.1e-9)
    assert excursion(times, values, STEP_AT, level) == pytest.approx((peak, STEP_AT + 0.5e-9), abs=1e-10)


def test_recovery_that_never_ends_fails():
    times = sample_times(stop=20e-9)
    values = [0.0 if t < STEP_AT else 0.1 * math.exp(-(t - STEP_AT) / 30e-9) for t in times]
    with pytest.raises(BadInput):
        recovery_time_constant(times, values, STEP_AT, 0.0)


def test_flat_signal_has_no_recovery():
    times = sample_times(stop=20e-9)
    with pytest.raises(BadInput):
        recovery_time_constant(times, [0.5] * len(times), STEP_AT, 0.5)


@pytest.mark.parametrize("initial, final", [(1.4, 1.9), (1.9, 1.4), (1.4, 1.65)])
def test_slew_time_of_a_ramp(initial, final):
    print(f"ramp from {initial} to {final} V in 3 ns")
    ramp = 3e-9
    times = sample_times(stop=30e-9)
    values = [initial + (final - initial) * min(1.0, max(0.0, (t - STEP_AT) / ramp)) for t in times]
    assert slew_time(times, values, STEP_AT, initial, final) == pytest.approx(0.9 * ramp, abs=20e-12)
    assert slew_time(times, values, STEP_AT, initial, final, 0.5) == pytest.approx(0.5 * ramp, abs=20e-12)


def test_slew_that_has_not_ended_fails():
    times = sample_times(stop=10e-9)
    values = [1.4 + 0.5 * max(0.0, (t - STEP_AT) / 20e-9) for t in times]
    with pytest.raises(BadInput):
        slew_time(times, values, STEP_AT, 1.4, 1.9)
    with pytest.raises(BadInput):
        slew_time(times, values, STEP_AT, 1.4, 1.4)


@pytest.mark.parametrize("function", [
    lambda: slew_time([0.0, 1e-9], [1.0], 0.0, 0.0, 1.0),
    lambda: slew_time([0.0, 2e-9, 1e-9], [0.0, 1.0, 1.0], 0.0, 0.0, 1.0),
    lambda: excursion([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.0], 0.0, 1.0),
    lambda: excursion([0.0, 1e-9], [0.0, 1.0], 5e-9, 1.0),
    lambda: window_mean([], [], 0.0, 1e-9),
])
def test_garbled_input_fails(function):
    with pytest.raises(BadInput):
        function()


def test_bench_script_fails_without_its_tables(tmp_path):
    print("settling post script on an empty folder")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settling_time.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout
