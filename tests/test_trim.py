"""Unit tests of the trim search"""

import math

import pytest

from measure import LSB
from measure.linearity import ideal
from benches.trim import coupling, expected_words
from trim.search import Result, TrimError, search

PIVOT = 100


def transfer(offset_lsb, gain_lsb, offset_step=0.5, gain_step=0.5, pivot=PIVOT):
    """Transition levels of a converter with the given errors at mid-code, trimmed like the ladder.

    An offset step moves every transition by offset_step, and a gain step widens the span of
    0 to 64 by gain_step about the transition at pivot."""
    def measure(offset, gain):
        return {k: ideal(k) + LSB * (offset_lsb + gain_lsb * (k - 6) / 52 + offset_step * (offset - 8)
                                     + gain_step * (gain - 8) * (k - pivot) / 64)
                for k in range(1, 64)}
    return measure


def expected(offset_lsb, gain_lsb, pivot=PIVOT):
    gain = 8 + round(-gain_lsb / (0.5 * 52 / 64))
    shift = offset_lsb + 0.5 * (gain - 8) * (6 - pivot) / 64
    offset = 8 + round(-shift / 0.5)
    return offset, gain, shift + 0.5 * (offset - 8), gain_lsb + 0.5 * 52 / 64 * (gain - 8)


@pytest.mark.parametrize("offset_lsb, gain_lsb", [(0.0, 0.7), (0.0, -0.7), (1.3, 0.7), (-1.1, -0.7), (0.6, 1.2)])
def test_finds_words(offset_lsb, gain_lsb):
    result = search(transfer(offset_lsb, gain_lsb))
    offset, gain, offset_residue, gain_residue = expected(offset_lsb, gain_lsb)
    print(f"errors {offset_lsb:+} and {gain_lsb:+} LSB: words {result.offset_word}, {result.gain_word}")
    assert (result.offset_word, result.gain_word) == (offset, gain)
    assert result.offset_residue_lsb == pytest.approx(offset_residue, abs=1e-9)
    assert result.gain_residue_lsb == pytest.approx(gain_residue, abs=1e-9)
    assert abs(result.offset_residue_lsb) <= 0.25 + 1e-9
    assert abs(result.gain_residue_lsb) <= 0.5 * 0.5 * 52 / 64 + 1e-9
    assert result.measurements <= 12


def test_gain_error_of_known_sign():
    # +0.7 LSB of gain error needs a narrower span, so a lower gain word
    assert search(transfer(0.0, 0.7)).gain_word == 6
    assert search(transfer(0.0, -0.7)).gain_word == 10


def test_offset_follows_gain_pivot():
    # Gain word 6 lowers the span about t100, which lifts t6 by 1.47 LSB: three offset steps down
    result = search(transfer(0.0, 0.7))
    assert result.offset_word == 5


def test_pivot_at_middle():
    result = search(transfer(-0.8, 0.7, pivot=32))
    assert (result.offset_word, result.gain_word) == expected(-0.8, 0.7, pivot=32)[:2]


def test_doubled_step_fails():
    with pytest.raises(TrimError, match="step"):
        search(transfer(0.0, 0.7, gain_step=1.0))
    with pytest.raises(TrimError, match="step"):
        search(transfer(0.4, 0.0, offset_step=1.0))


def test_swapped_sign_fails():
    with pytest.raises(TrimError):
        search(transfer(0.0, 0.7, gain_step=-0.5))
    with pytest.raises(TrimError):
        search(transfer(0.7, 0.0, offset_step=-0.5))


def test_beyond_range_fails():
    with pytest.raises(TrimError, match="beyond the trim range"):
        search(transfer(6.0, 0.0))
    with pytest.raises(TrimError, match="beyond the trim range"):
        search(transfer(0.0, -5.0))


def test_measurement_that_raises_fails():
    def measure(offset, gain):
        raise RuntimeError("ngspice log truncated")
    with pytest.raises(RuntimeError, match="truncated"):
        search(measure)


def test_missing_t6_fails():
    good = transfer(0.0, 0.0)

    def measure(offset, gain):
        levels = good(offset, gain)
        del levels[6]
        return levels
    with pytest.raises(TrimError, match="no t6"):
        search(measure)


def test_nan_level_fails():
    good = transfer(0.0, 0.0)

    def measure(offset, gain):
        levels = good(offset, gain)
        levels[58] = math.nan
        return levels
    with pytest.raises(TrimError, match="no t58"):
        search(measure)


def test_empty_measurement_fails():
    with pytest.raises(TrimError):
        search(lambda offset, gain: None)


def nominal_result(history=()):
    return Result(8, 8, 0.0, 0.0, 0.5, 0.5 * 52 / 64, 7, list(history))


def test_words_for_shifted_references():
    references = (1.6, 0.4)
    shift = 2 * LSB
    # Both references up by 2 LSB lift every tap by 2 LSB: four offset steps down
    assert expected_words(nominal_result(), (shift, shift), references, -0.75) == (4, 8)
    assert expected_words(nominal_result(), (-shift, -shift), references, -0.75) == (12, 8)
    # Apart by 2 LSB each: t58 - t6 grows by 1.354 LSB (3 gain steps down), t6 falls by 0.510 LSB
    # and rises 2.25 LSB with the three gain steps
    assert expected_words(nominal_result(), (shift, -shift), references, -0.75) == (5, 5)
    assert expected_words(nominal_result(), (-shift, shift), references, -0.75) == (11, 11)


def test_coupling_from_gain_search():
    history = [(8, g, 0.3 - 0.75 * (g - 8), 0.0) for g in (8, 4, 6, 7)] + [(5, 7, -1.0, 0.0)]
    assert coupling(nominal_result(history)) == pytest.approx(-0.75)
    with pytest.raises(TrimError):
        coupling(nominal_result(history[:1]))
