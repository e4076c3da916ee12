"""Tests of the SNDR code"""

import math

import pytest

from measure.spectrum import coherent_bin, read_codes, sndr_db, spectrum_dbfs
from measure.table import BadInput

CASES = __import__("pathlib").Path(__file__).parent / "cases"
SIZE = 4096
BIN = 205


def sine(amplitude, cycles=BIN, centre=32.0, size=SIZE):
    return [centre + amplitude * math.sin(2 * math.pi * cycles * n / size + 0.3) for n in range(size)]


def quantise(values, bits=6):
    top = 2 ** bits - 1
    return [min(top, max(0, math.floor(value))) for value in values]


def test_ideal_six_bit_quantiser():
    print("full-scale sine through an ideal 6-bit quantiser")
    result = sndr_db(quantise(sine(32.0)), BIN)
    assert result == pytest.approx(6.02 * 6 + 1.76, abs=0.3)


def test_half_amplitude_loses_six_db():
    print("half-scale sine loses 6 dB")
    full = sndr_db(quantise(sine(32.0)), BIN)
    half = sndr_db(quantise(sine(16.0)), BIN)
    assert full - half == pytest.approx(6.02, abs=0.6)


def test_known_third_harmonic():
    print("sine with a third harmonic 40 dB down")
    samples = [a + 0.01 * 20.0 * math.sin(2 * math.pi * 3 * BIN * n / SIZE)
               for n, a in enumerate(sine(20.0))]
    assert sndr_db(samples, BIN) == pytest.approx(40.0, abs=0.01)


def test_distortion_in_both_orders():
    print("larger harmonic gives the lower SNDR")
    low = [a + 0.02 * math.sin(2 * math.pi * 2 * BIN * n / SIZE) for n, a in enumerate(sine(1.0))]
    high = [a + 0.1 * math.sin(2 * math.pi * 2 * BIN * n / SIZE) for n, a in enumerate(sine(1.0))]
    assert sndr_db(low, BIN) == pytest.approx(20 * math.log10(1 / 0.02), abs=0.01)
    assert sndr_db(high, BIN) == pytest.approx(20.0, abs=0.01)


def test_wrong_bin_is_caught():
    print("a signal in bin 204 fails when bin 205 is asked for")
    with pytest.raises(BadInput):
        sndr_db(quantise(sine(32.0, cycles=204)), BIN)


def test_full_scale_reads_zero_dbfs():
    print("full-scale sine at 0 dBFS, half scale at -6 dBFS")
    assert spectrum_dbfs(sine(32.0), 32.0)[BIN] == pytest.approx(0.0, abs=0.01)
    assert spectrum_dbfs(sine(16.0), 32.0)[BIN] == pytest.approx(-6.02, abs=0.01)


def test_coherent_bin_is_odd():
    print("5 and 20 MHz at 100 MS/s")
    assert coherent_bin(5e6, 100e6, SIZE) == 205
    assert coherent_bin(20e6, 100e6, SIZE) == 819


def test_not_a_power_of_two():
    print("4000 samples fail")
    with pytest.raises(BadInput):
        sndr_db(sine(1.0, size=4000), BIN)


def test_codes_file():
    print("good, missing, truncated and garbled code files")
    codes = read_codes(CASES / "spectrum_good.txt", 8)
    assert codes == [31, 40, 48, 54, 56, 54, 48, 40]
    with pytest.raises(BadInput):
        read_codes(CASES / "spectrum_absent.txt", 8)
    with pytest.raises(BadInput):
        read_codes(CASES / "spectrum_truncated.txt", 8)
    with pytest.raises(BadInput):
        read_codes(CASES / "spectrum_garbled.txt", 8)


def test_edge_bins_are_one_sided():
    print("DC and the Nyquist bin are not doubled, a sine is")
    from measure.spectrum import power_bins
    size = 64
    powers = power_bins([0.5 + 0.25 * (-1) ** n + 0.1 * math.cos(2 * math.pi * 5 * n / size) for n in range(size)])
    assert len(powers) == size // 2 + 1
    assert powers[0] == pytest.approx(0.25)
    assert powers[size // 2] == pytest.approx(0.0625)
    assert powers[5] == pytest.approx(0.005)
    assert sum(powers) == pytest.approx(0.25 + 0.0625 + 0.005)


def test_non_finite_sample_fails():
    print("a NaN in the record fails")
    samples = sine(1.0)
    samples[7] = float("nan")
    with pytest.raises(BadInput):
        sndr_db(samples, BIN)
