"""Settling time of the folding signals"""

import numpy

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


def checked(times, values):
    """Both as float arrays, after checking that they are finite, of equal length and that times rise."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise BadInput(f"{len(times)} times against {len(values)} values")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise BadInput("a time or value is not a finite number")
    if numpy.any(numpy.diff(times) <= 0):
        raise BadInput("the times do not rise")
    return times, values


def level_at(inputs, values, level, tolerance=1e-6):
    """The value of a .dc sweep at the sweep point level, which must lie on the sweep's grid."""
    inputs, values = checked(inputs, values)
    nearest = int(numpy.argmin(numpy.abs(inputs - level)))
    if abs(inputs[nearest] - level) > tolerance:
        raise BadInput(f"the sweep has no point at {level:g} (nearest {inputs[nearest]:g})")
    return float(values[nearest])


def window_mean(times, values, start, stop):
    """Time-weighted mean of values from start to stop, so that a variable time step weighs nothing."""
    times, values = checked(times, values)
    if start < times[0] or stop > times[-1] or stop <= start:
        raise BadInput(f"the window {start:g} to {stop:g} does not lie inside the run")
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate(([start], times[inside], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, times, values), grid) / (stop - start))


def excursion(times, values, start, final):
    """Largest deviation of values from final after start, signed, with its time."""
    times, values = checked(times, values)
    after = times >= start
    if not numpy.any(after):
        raise BadInput("the run ends before the step")
    deviation = values[after] - final
    peak = int(numpy.argmax(numpy.abs(deviation)))
    return float(deviation[peak]), float(times[after][peak])


def recovery_time_constant(times, values, start, final, upper=0.5, lower=0.1, step=20e-12):
    """Time constant of the recovery of values towards final after its largest excursion past start.

    Fits ln|deviation| against time (numpy least squares, on a uniform grid) over the part of
    the tail from where the deviation first falls to upper times its peak until it first falls
    to lower times its peak. Returns (time constant, fit start, fit end)."""
    times, values = checked(times, values)
    peak, at = excursion(times, values, start, final)
    if peak == 0:
        raise BadInput("the signal does not move, so it has no recovery")
    grid = numpy.arange(at, times[-1], step)
    deviation = (numpy.interp(grid, times, values) - final) / peak
    below_upper = numpy.nonzero(deviation <= upper)[0]
    below_lower = numpy.nonzero(deviation <= lower)[0]
    if not len(below_upper) or not len(below_lower):
        raise BadInput(f"the excursion of {peak:.4g} does not recover to {lower:g} of its peak before the run ends")
    first, last = below_upper[0], below_lower[0]
    if last - first < 5 or numpy.any(deviation[first:last + 1] <= 0):
        raise BadInput("the recovery has too few points or crosses its final value")
    slope, _ = numpy.polyfit(grid[first:last + 1], numpy.log(deviation[first:last + 1]), 1)
    if slope >= 0:
        raise BadInput("the fitted recovery does not decay")
    return float(-1 / slope), float(grid[first]), float(grid[last])


def slew_time(times, values, start, initial, final, fraction=0.1):
    """Time from start until values come within fraction of their swing of final and stay there."""
    times, values = checked(times, values)
    swing = final - initial
    if swing == 0:
        raise BadInput("the node has no swing")
    if times[-1] <= start:
        raise BadInput("the run ends before the step")
    outside = numpy.nonzero((times >= start) & (numpy.abs(values - final) > fraction * abs(swing)))[0]
    if len(outside) and outside[-1] == len(times) - 1:
        raise BadInput("the node is still outside its final band when the run ends")
    return float(times[outside[-1]] - start) if len(outside) else 0.0
