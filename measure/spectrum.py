"""SNDR and spectrum of a coherent sine"""

import math
from pathlib import Path

import numpy

from .table import BadInput


def read_codes(path, count):
    """The first count codes of a file with one integer code a line after a '#' header line.

    A missing file, a line that is not an integer, or fewer than count codes raise BadInput."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise BadInput(f"{path}: the first line is not a '#' header")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            codes.append(int(line))
        except ValueError:
            raise BadInput(f"{path}:{number}: {line!r} is not an integer code") from None
    if len(codes) < count:
        raise BadInput(f"{path}: {len(codes)} codes, fewer than the {count} that the record needs")
    return codes[:count]


def power_bins(samples):
    """One-sided power of each bin 0 to N/2, scaled so that a sine of amplitude A gives A^2 / 2."""
    size = len(samples)
    if size == 0 or size & (size - 1):
        raise BadInput(f"{size} samples, not a power of 2")
    values = numpy.asarray(samples, dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise BadInput("the record holds a sample that is not a finite number")
    powers = numpy.abs(numpy.fft.rfft(values)) ** 2 / size ** 2
    powers[1:size // 2] *= 2
    return [float(power) for power in powers]


def sndr_db(samples, signal_bin):
    """SNDR of a coherent record, signal in signal_bin alone, DC left out.

    The bin must hold the largest power, so a record at another frequency fails."""
    powers = power_bins(samples)
    if not 0 < signal_bin < len(powers) - 1:
        raise BadInput(f"signal bin {signal_bin} lies outside 1 to {len(powers) - 2}")
    strongest = max(range(1, len(powers)), key=lambda k: powers[k])
    if strongest != signal_bin:
        raise BadInput(f"the strongest bin is {strongest}, not the signal bin {signal_bin}")
    rest = sum(powers[1:]) - powers[signal_bin]
    if rest <= 0:
        raise BadInput("the record holds no noise or distortion, so its SNDR is not finite")
    return 10 * math.log10(powers[signal_bin] / rest)


def spectrum_dbfs(samples, full_scale_amplitude):
    """Power of each bin 0 to N/2 in dB against a sine of the given amplitude."""
    reference = full_scale_amplitude ** 2 / 2
    return [10 * math.log10(max(power, 1e-30) / reference) for power in power_bins(samples)]


def coherent_bin(frequency, rate, size):
    """The odd bin nearest frequency, so that the record holds a whole number of periods and
    every sample falls on a different phase."""
    cycles = round(frequency / rate * size)
    if cycles % 2 == 0:
        cycles += 1 if frequency / rate * size > cycles else -1
    if not 0 < cycles < size // 2:
        raise BadInput(f"{frequency:g} Hz does not fit a {size}-point record at {rate:g} Hz")
    return cycles
