"""Tests of the lag measurement of the folding signals"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import benches.model as model  # noqa: E402
from measure import LSB  # noqa: E402
from measure.lags import Sine, delay_and_shift, lags, zero_crossing  # noqa: E402
from measure.table import BadInput  # noqa: E402

SINE = Sine(1.05, 0.25, 5e6)


def test_sine_crossings():
    print("a 5 MHz sine passes its centre rising at 0 and 200 ns and falling at 100 ns")
    found = SINE.crossings(1.05, -1e-12, 250e-9)
    assert [direction for _, direction in found] == [1, -1, 1]
    assert [time for time, _ in found] == pytest.approx([0.0, 100e-9, 200e-9], abs=1e-15)
    print("a level a quarter of the amplitude up is passed rising 8.04 ns after the centre")
    time, direction = SINE.crossings(1.1125, 0.0, 100e-9)[0]
    assert direction == 1 and time == pytest.approx(math.asin(0.25) / (2 * math.pi * 5e6), rel=1e-12)
    assert SINE.crossings(1.31, 0.0, 1e-6) == []


def test_sine_slope():
    print("the slope is 2 pi f A at the centre and half that at 0.866 A")
    assert SINE.slope(1.05) == pytest.approx(2 * math.pi * 5e6 * 0.25, rel=1e-12)
    assert SINE.slope(1.05 + 0.25 * math.sqrt(3) / 2) == pytest.approx(math.pi * 5e6 * 0.25, rel=1e-9)
    with pytest.raises(BadInput):
        Sine(1.05, 0.0, 5e6)


def test_zero_crossing_direction():
    print("a ramp through zero at 3 ns is found rising, and not falling")
    times = numpy.linspace(0, 10e-9, 101)
    signal = times - 3e-9
    assert zero_crossing(times, signal, 0, 10e-9, 1) == pytest.approx(3e-9, abs=1e-18)
    assert zero_crossing(times, signal, 0, 10e-9, -1) is None
    assert zero_crossing(times, -signal, 0, 10e-9, -1) == pytest.approx(3e-9, abs=1e-18)
    assert zero_crossing(times, signal, 4e-9, 10e-9, 1) is None


def folding(times, level, delay, shift, sign):
    """A folding signal that crosses zero delay after the sine passes level + shift."""
    delayed = 1.05 + 0.25 * numpy.sin(2 * math.pi * 5e6 * (numpy.asarray(times) - delay))
    return sign * numpy.tanh((delayed - level - shift) / 0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_lags_of_a_delayed_signal(sign):
    print(f"a signal of sign {sign} that lags 5 ns gives 5 ns rising and falling, and no shift")
    times = numpy.arange(0, 300e-9, 20e-12)
    signal = folding(times, 1.15, 5e-9, 0.0, sign)
    found = lags(times, signal, 1.15, SINE, 50e-9, 250e-9, sign, 15e-9)
    assert found[1] == pytest.approx([5e-9], abs=2e-12) and found[-1] == pytest.approx([5e-9], abs=2e-12)
    delay, shift = delay_and_shift(found[1][0], found[-1][0], SINE.slope(1.15))
    assert delay == pytest.approx(5e-9, abs=2e-12) and shift == pytest.approx(0.0, abs=2e-5)


def test_shift_is_recovered_with_its_sign():
    print("a level 0.3 LSB higher makes the rising lag longer and the falling one shorter, and comes back as +0.3 LSB")
    times = numpy.arange(0, 300e-9, 20e-12)
    for shift in (0.3 * LSB, -0.3 * LSB):
        found = lags(times, folding(times, 1.25, 6e-9, shift, 1), 1.25, SINE, 50e-9, 250e-9, 1, 15e-9)
        rising, falling = found[1][0], found[-1][0]
        assert (rising > falling) == (shift > 0)
        delay, measured = delay_and_shift(rising, falling, SINE.slope(1.25))
        assert measured == pytest.approx(shift, rel=0.02)
        assert delay == pytest.approx(6e-9, abs=0.05e-9)


def test_unequal_lags_in_both_orders():
    print("6 and 4 ns give a delay of 5 ns and a shift of +1 ns times the slope, 4 and 6 ns the opposite")
    assert delay_and_shift(6e-9, 4e-9, 1e7) == pytest.approx((5e-9, 0.01))
    assert delay_and_shift(4e-9, 6e-9, 1e7) == pytest.approx((5e-9, -0.01))


def test_lags_fail_without_a_crossing():
    print("a signal that never crosses, one of the wrong sign and a run cut short all fail")
    times = numpy.arange(0, 300e-9, 20e-12)
    with pytest.raises(BadInput):
        lags(times, numpy.ones(len(times)), 1.15, SINE, 50e-9, 250e-9, 1, 15e-9)
    with pytest.raises(BadInput):
        lags(times, folding(times, 1.15, 5e-9, 0.0, 1), 1.15, SINE, 50e-9, 250e-9, -1, 15e-9)
    with pytest.raises(BadInput):
        lags(times[:10000], folding(times, 1.15, 5e-9, 0.0, 1)[:10000], 1.15, SINE, 50e-9, 250e-9, 1, 15e-9)
    with pytest.raises(BadInput):
        lags(times, folding(times, 1.35, 5e-9, 0.0, 1), 1.35, SINE, 50e-9, 250e-9, 1, 15e-9)


def test_transition_lags_of_the_converter_deck(tmp_path):
    print("every transition gets its own comparator's lag, rising at n + 32 i at the inverting preamplifier")
    times = numpy.linspace(0, model.LAG_STOP, round(model.LAG_STOP / 20e-12) + 1)
    levels = {k: 0.80 + k * LSB for k in range(-40, 101)}
    taps = {tap: levels[tap] for tap in range(-40, 101, 4)}
    sine = Sine(model.CENTRE, model.AMPLITUDE, model.LAG_FREQUENCY)

    def delayed(delay):
        return model.CENTRE + model.AMPLITUDE * numpy.sin(2 * math.pi * model.LAG_FREQUENCY * (times - delay))

    columns = {"time": times}
    for n in range(16):
        # zero at every n + 16 i, rising with the input at n + 32 i
        x = (delayed(4e-9 + 0.1e-9 * n) - 0.80) / LSB
        output = numpy.sin(math.pi * (x - n) / 16) / 2
        columns[f"v(xconverter.xfine{n}.outp)"] = -output
        columns[f"v(xconverter.xfine{n}.outn)"] = output
    for i, tap in enumerate(model.COARSE_TAPS):
        output = numpy.tanh((delayed(3e-9 - 0.5e-9 * i) - taps[tap]) / 0.01) / 2
        columns[f"v(xconverter.xcoarse{i}.outp)"] = -output
        columns[f"v(xconverter.xcoarse{i}.outn)"] = output
    path = tmp_path / "lags.txt"
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")

    timing = model.transition_lags(path, {k: levels[k] for k in range(1, 64)}, taps)
    for k in range(1, 64):
        assert timing["delays"][k] == pytest.approx(4e-9 + 0.1e-9 * (k % 16), abs=3e-12), k
        assert abs(timing["shifts"][k]) < 0.002 * LSB
    assert timing["coarse_delays"] == pytest.approx([3e-9, 2.5e-9, 2e-9], abs=3e-12)
    assert sine.slope(taps[32]) > 0
