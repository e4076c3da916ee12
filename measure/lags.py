"""Lags of the folding signals behind a sine input"""

import math

import numpy

from .table import BadInput


class Sine:
    """centre + amplitude * sin(2 pi frequency t), as an ngspice SIN source gives it from t = 0."""

    def __init__(self, centre, amplitude, frequency):
        if amplitude <= 0 or frequency <= 0:
            raise BadInput(f"a sine of amplitude {amplitude} and frequency {frequency} has no crossings")
        self.centre, self.amplitude, self.frequency = centre, amplitude, frequency

    def crossings(self, level, start, stop):
        """(time, +1 rising or -1 falling) of every crossing of level between start and stop."""
        ratio = (level - self.centre) / self.amplitude
        if abs(ratio) >= 1:
            return []
        phase = math.asin(ratio)
        period = 1 / self.frequency
        found = []
        for cycle in range(math.floor(start / period) - 1, math.ceil(stop / period) + 1):
            for angle, direction in ((phase, 1), (math.pi - phase, -1)):
                time = (angle / (2 * math.pi) + cycle) * period
                if start <= time < stop:
                    found.append((time, direction))
        return sorted(found)

    def slope(self, level):
        """The magnitude of the input's slope where it passes level, in V/s."""
        ratio = (level - self.centre) / self.amplitude
        return 2 * math.pi * self.frequency * self.amplitude * math.sqrt(max(0.0, 1 - ratio * ratio))


def zero_crossing(times, signal, start, stop, direction):
    """The first time after start at which signal passes zero in direction (+1 up, -1 down),
    by linear interpolation, or None if it does not before stop."""
    times, signal = numpy.asarray(times, float), numpy.asarray(signal, float)
    first = int(numpy.searchsorted(times, start))
    last = int(numpy.searchsorted(times, stop))
    for i in range(max(first, 1), min(last + 1, len(times))):
        before, after = signal[i - 1], signal[i]
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            return times[i - 1] + (times[i] - times[i - 1]) * before / (before - after)
    return None


def lags(times, signal, level, sine, start, stop, sign, window):
    """Lag of each crossing of level by the sine between start and stop, at signal's next zero
    crossing within window. sign is +1 where signal rises with the input and -1 where it falls.
    Returns {+1: [rising lags], -1: [falling lags]}; a crossing that signal does not follow fails."""
    if times[-1] < stop + window:
        raise BadInput(f"the run ends at {times[-1]:.4g} s, before {stop + window:.4g} s")
    found = {1: [], -1: []}
    for time, direction in sine.crossings(level, start, stop):
        at = zero_crossing(times, signal, time - window / 10, time + window, sign * direction)
        if at is None:
            raise BadInput(f"no zero crossing follows the input past {level:.5f} V at {time * 1e9:.3f} ns "
                           f"within {window * 1e9:.1f} ns")
        found[direction].append(at - time)
    if not found[1] or not found[-1]:
        raise BadInput(f"the sine does not pass {level:.5f} V both ways between {start:.4g} and {stop:.4g} s")
    return found


def delay_and_shift(rising, falling, slope):
    """The mean of the rising and falling lags, and the level shift that their difference is:
    a transition that the input passes late rising and early falling lies higher by half the
    difference times the input's slope."""
    return (rising + falling) / 2, (rising - falling) / 2 * slope
