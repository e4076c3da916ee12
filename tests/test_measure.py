"""Unit tests of the measurement code"""

import math

import pytest

from measure import LSB
from measure.codes import codes_in_order, sample_codes
from measure.linearity import crossings, figures, ideal, interpolation_error, rms_error, transitions, worst
from measure.settling import settle_time
from measure.table import BadInput, check_log, read_table

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def folding_signals(levels, start=0.76, stop=1.34, step=0.0002, swap=None):
    """Piecewise-linear folding signals that cross zero exactly at the given levels.

    Signal n is zero at every level k = n + 16 i, rising where (k - n) / 16 is even, and
    reaches 0.1 V half-way between its crossings."""
    inputs = [start + i * step for i in range(int(round((stop - start) / step)) + 1)]
    signals = []
    for n in range(16):
        points = sorted((levels.get(k, ideal(k)), k) for k in range(n - 32, 100, 16))
        signal = []
        for v in inputs:
            for (left, k), (right, _) in zip(points, points[1:]):
                if left <= v <= right:
                    rising = (k - n) % 32 == 0
                    shape = 0.1 * math.sin(math.pi * (v - left) / (right - left))
                    signal.append(shape if rising else -shape)
                    break
        if swap == n:
            signal = [-value for value in signal]
        signals.append(signal)
    return inputs, signals


def measured(levels, **options):
    inputs, signals = folding_signals(levels, **options)
    found, problems = transitions(inputs, signals)
    return {k: level for k, (level, _) in found.items()}, problems


def test_ideal_transfer_is_clean():
    print("ideal transfer")
    levels, problems = measured({})
    result = figures(levels)
    assert problems == []
    assert sorted(levels) == list(range(1, 64))
    assert result["missing_codes"] == 0
    for name in ("dnl_max_lsb", "inl_max_lsb", "offset_error_lsb", "gain_error_lsb"):
        assert abs(result[name]) < 0.005, name


def test_one_shifted_transition():
    print("transition 10 moved up by 0.3 LSB")
    levels, _ = measured({10: ideal(10) + 0.3 * LSB})
    result = figures(levels)
    assert result["dnl_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert result["inl_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert result["missing_codes"] == 0


def test_offset_sign():
    print("every transition 0.5 LSB high")
    levels, _ = measured({k: ideal(k) + 0.5 * LSB for k in range(-40, 110)})
    result = figures(levels)
    assert result["offset_error_lsb"] == pytest.approx(0.5, abs=0.01)
    assert result["gain_error_lsb"] == pytest.approx(0.0, abs=0.01)


def test_gain_error():
    print("span stretched by 0.02 LSB a code")
    levels, _ = measured({k: ideal(k) + 0.02 * k * LSB for k in range(-40, 110)})
    result = figures(levels)
    assert result["gain_error_lsb"] == pytest.approx(1.24, abs=0.01)
    assert result["offset_error_lsb"] == pytest.approx(0.02, abs=0.005)
    assert result["inl_max_lsb"] == pytest.approx(1.26, abs=0.01)


def test_missing_code():
    print("transition 20 above transition 21")
    levels, _ = measured({20: ideal(21) + 0.2 * LSB, 21: ideal(21) + 0.1 * LSB})
    assert figures(levels)["missing_codes"] >= 1


def test_swapped_signal_loses_its_transitions():
    print("folding signal 3 inverted")
    levels, problems = measured({}, swap=3)
    result = figures(levels)
    assert problems
    assert 3 not in levels and 19 not in levels
    assert result["missing_codes"] > 0
    assert math.isnan(result["dnl_max_lsb"])


def test_rms_error():
    print("RMS of a uniform 0.1 LSB error")
    levels = {k: ideal(k) + 0.1 * LSB for k in range(1, 64)}
    assert rms_error(levels) == pytest.approx(0.1, abs=1e-9)
    del levels[5]
    assert math.isnan(rms_error(levels))


@pytest.mark.parametrize("values", [[0.1, -0.4, 0.39], [0.39, -0.4, 0.1], [-0.4, 0.39], [0.39, -0.4]])
def test_worst_in_both_orders(values):
    print(f"worst of {values}")
    assert worst(values) == pytest.approx(0.4)


def test_worst_of_nothing_fails():
    with pytest.raises(BadInput):
        worst([])


def test_codes_in_order():
    print("clean and broken ramps")
    ramp = [code for code in range(64) for _ in range(4)]
    assert codes_in_order(ramp) == 64
    assert codes_in_order(ramp[:40] + [5] + ramp[40:]) == 10
    skipped = [code for code in ramp if code != 30]
    assert codes_in_order(skipped) == 30
    assert codes_in_order([5, 6, 7]) == 3


def test_sample_codes_reads_msb_first():
    print("code 37 from six levels")
    times = [0.0, 1e-9, 2e-9]
    bits = [[1.2] * 3 if bit == "1" else [0.0] * 3 for bit in format(37, "06b")]
    assert sample_codes(times, bits, [1.5e-9], 1.2) == [37]
    with pytest.raises(BadInput):
        sample_codes(times, bits, [3e-9], 1.2)
    bits[2] = [0.6] * 3
    with pytest.raises(BadInput):
        sample_codes(times, bits, [1.5e-9], 1.2)


def test_settle_time_of_known_exponential():
    print("exponential with a 1 ns time constant")
    tau, amplitude, slope = 1e-9, 0.2, 0.0156
    times = [i * 1e-12 for i in range(20001)]
    signal = [0.0 if t < 1e-9 else amplitude * math.exp(-(t - 1e-9) / tau) for t in times]
    expected = tau * math.log(amplitude / slope / 0.5)
    assert settle_time(times, signal, 1e-9, slope, 0.5) == pytest.approx(expected, rel=0.01)
    assert settle_time(times, signal, 1e-9, -slope, 0.5) == pytest.approx(expected, rel=0.01)


def test_table_reader_accepts_a_good_table():
    data = read_table(CASES / "table_good.txt", ["v(r0)"], end=1.34)
    assert data["v-sweep"][-1] == pytest.approx(1.34)


@pytest.mark.parametrize("name", ["table_missing.txt", "table_truncated.txt", "table_garbled.txt", "table_ragged.txt", "table_empty.txt"])
def test_table_reader_rejects_bad_tables(name):
    print(f"bad table {name}")
    with pytest.raises(BadInput):
        read_table(CASES / name, ["v(r0)"], end=1.34)


@pytest.mark.parametrize("name", ["log_missing.log", "log_truncated.log", "log_error.log"])
def test_log_check_rejects_bad_logs(name):
    print(f"bad log {name}")
    with pytest.raises(BadInput):
        check_log(CASES / name, "trafold bench done")


def test_log_check_accepts_a_finished_log():
    assert "Total" in check_log(CASES / "log_good.log", "trafold bench done")


@pytest.mark.parametrize("direction", [1, -1])
def test_crossing_on_a_sample(direction):
    print(f"signal exactly zero at a sweep point, direction {direction:+d}")
    inputs = [0.1 * i for i in range(11)]
    signal = [direction * (v - 0.5) for v in inputs]
    signal[5] = 0.0
    found = crossings(inputs, signal)
    assert len(found) == 1
    at, slope = found[0]
    assert at == pytest.approx(0.5)
    assert slope == pytest.approx(direction * 1.0)


def test_crossing_on_a_run_of_zeros():
    print("falling signal held at zero for three sweep points")
    inputs = [0.1 * i for i in range(11)]
    signal = [0.4, 0.3, 0.2, 0.1, 0.0, 0.0, 0.0, -0.1, -0.2, -0.3, -0.4]
    found = crossings(inputs, signal)
    assert [round(at, 6) for at, _ in found] == [0.5]
    assert found[0][1] < 0


def test_touching_zero_is_no_crossing():
    print("signal that touches zero and turns back")
    inputs = [0.1 * i for i in range(5)]
    assert crossings(inputs, [0.2, 0.1, 0.0, 0.1, 0.2]) == []
    assert crossings(inputs, [0.0, 0.1, 0.2, 0.1, 0.0]) == []


def test_falling_transition_on_a_sample_is_found():
    print("folding transfer with a falling transition exactly on a sweep point")
    step = 0.0002
    inputs, signals = folding_signals({})
    falling = 16 + 1
    n = falling % 16
    index = min(range(len(inputs)), key=lambda i: abs(inputs[i] - ideal(falling)))
    signals[n][index] = 0.0
    found, problems = transitions(inputs, signals)
    assert problems == []
    assert falling in found
    assert found[falling][0] == pytest.approx(inputs[index], abs=step)


def test_interpolation_error_of_an_ideal_ring():
    print("evenly interpolated transitions")
    levels = {k: ideal(k) for k in range(1, 64)}
    error, _ = interpolation_error(levels)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_interpolation_error_of_one_interpolated_transition():
    print("transition 6 moved up by 0.3 LSB")
    levels = {k: ideal(k) for k in range(1, 64)}
    levels[6] += 0.3 * LSB
    error, where = interpolation_error(levels)
    assert (round(error, 6), where) == (0.3, 6)


def test_interpolation_error_follows_a_moved_folder_transition():
    print("folder transition 8 moved down by 0.4 LSB, its neighbours left in place")
    levels = {k: ideal(k) for k in range(1, 64)}
    levels[8] -= 0.4 * LSB
    error, where = interpolation_error(levels)
    assert error == pytest.approx(0.3)
    assert where in (7, 9)


def test_interpolation_error_needs_every_transition():
    print("transition 30 missing")
    levels = {k: ideal(k) for k in range(1, 64) if k != 30}
    with pytest.raises(BadInput):
        interpolation_error(levels)
