"""Settling time of the folding signals"""

from .table import BadInput


def settle_time(times, signal, start, slope, bound, final=None):
    """Time after start at which signal last lies outside bound (in input units) of its final value.

    The error is divided by slope (signal per input unit). The final value defaults to the last sample."""
    if slope == 0:
        raise BadInput("a folding signal has no slope at its crossing")
    if not times or times[-1] <= start:
        raise BadInput("the run ends before the step")
    final = signal[-1] if final is None else final
    last = start
    for time, value in zip(times, signal):
        if time >= start and abs(value - final) / abs(slope) > bound:
            last = time
    return last - start
