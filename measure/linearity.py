"""Transition levels, DNL, INL, offset and gain"""

import math

from . import CODES, FIRST_LEVEL, LSB
from .table import BadInput

FOLDS = 16


def ideal(k):
    return FIRST_LEVEL + k * LSB


def crossings(inputs, signal):
    """(input, slope) at each zero crossing of signal, by linear interpolation.

    A run of samples that are exactly zero counts as one crossing at its middle, in either
    direction, when the samples on its two sides have opposite signs."""
    if any(after <= before for before, after in zip(inputs, inputs[1:])):
        raise BadInput("the input sweep does not rise")
    found = []
    previous = None
    for i, value in enumerate(signal):
        if value == 0.0:
            continue
        if previous is not None and (signal[previous] < 0.0) != (value < 0.0):
            a, b = signal[previous], value
            if i == previous + 1:
                at = inputs[previous] + (inputs[i] - inputs[previous]) * (-a) / (b - a)
            else:
                at = (inputs[previous + 1] + inputs[i - 1]) / 2
            found.append((at, (b - a) / (inputs[i] - inputs[previous])))
        previous = i
    return found


def assigned_crossings(inputs, signals):
    """Each zero crossing of the 16 folding signals with the transition it is given to.

    Signal n crosses zero at the transitions n + 16 i, rising at n + 32 i and falling at
    n + 16 + 32 i, and a crossing is given to the nearest such transition. Yields
    (n, k, level, slope, kind) in input order for each signal, where kind is "transition",
    "wrong way" for a crossing in the other direction, or "repeated" for a crossing of a
    transition that an earlier crossing already took."""
    if len(signals) != FOLDS:
        raise BadInput(f"{len(signals)} folding signals, not {FOLDS}")
    taken = set()
    for n, signal in enumerate(signals):
        if len(signal) != len(inputs):
            raise BadInput(f"signal {n} has {len(signal)} points, the sweep {len(inputs)}")
        for at, slope in crossings(inputs, signal):
            x = (at - FIRST_LEVEL) / LSB
            k = n + FOLDS * round((x - n) / FOLDS)
            rising = (k - n) % (2 * FOLDS) == 0
            if (slope > 0) != rising:
                kind = "wrong way"
            elif k in taken:
                kind = "repeated"
            else:
                kind = "transition"
                taken.add(k)
            yield n, k, at, slope, kind


def transitions(inputs, signals):
    """T(k) for k = 1..63 from the 16 folding signals.

    A crossing that goes the wrong way, or crosses a transition a second time, is no
    transition. Returns ({k: (level, slope)}, problems)."""
    levels, problems = {}, []
    for n, k, at, slope, kind in assigned_crossings(inputs, signals):
        if kind == "wrong way":
            problems.append(f"signal {n} crosses the wrong way at {at:.5f} V")
        elif kind == "repeated":
            problems.append(f"transition {k} is crossed twice (signal {n})")
        else:
            levels[k] = (at, slope)
    return {k: value for k, value in levels.items() if 1 <= k <= CODES - 1}, problems


def wrong_crossings(inputs, signals, low=FIRST_LEVEL, high=FIRST_LEVEL + CODES * LSB):
    """The wrong-way and repeated crossings that lie inside the input range low to high.

    Each one turns the code it drives back and forth (5, 4, 5 for a notch), although the
    transitions and the DNL stay clean. Returns [(n, k, level, kind)]."""
    return [(n, k, at, kind) for n, k, at, _, kind in assigned_crossings(inputs, signals)
            if kind != "transition" and low <= at <= high]


def figures(levels):
    """Linearity figures from {k: level in volts}, k = 1..63."""
    absent = [k for k in range(1, CODES) if k not in levels]
    widths = {k: (levels[k + 1] - levels[k]) / LSB for k in range(1, CODES - 1) if k in levels and k + 1 in levels}
    missing = sum(1 for k in range(1, CODES - 1) if k not in widths or widths[k] <= 0)
    if absent:
        return {"missing_codes": missing, "dnl_max_lsb": math.nan, "inl_max_lsb": math.nan,
                "offset_error_lsb": math.nan, "gain_error_lsb": math.nan}
    dnl = {k: width - 1 for k, width in widths.items()}
    inl = {k: (levels[k] - ideal(k)) / LSB for k in levels}
    return {
        "missing_codes": missing,
        "dnl_max_lsb": worst(dnl.values()),
        "inl_max_lsb": worst(inl.values()),
        "offset_error_lsb": (levels[1] - ideal(1)) / LSB,
        "gain_error_lsb": (levels[CODES - 1] - levels[1]) / LSB - (CODES - 2),
    }


def worst(values):
    """The value of largest magnitude, returned as that magnitude."""
    values = list(values)
    if not values:
        raise BadInput("no values to pick the worst of")
    if any(not math.isfinite(value) for value in values):
        return math.nan
    return max(abs(value) for value in values)


def interpolation_error(levels):
    """Largest distance in LSB of an interpolated transition from the line between the folder
    transitions on either side of it (every fourth transition is a folder crossing).

    Returns (error, transition)."""
    worst, where = None, None
    for k in range(1, CODES):
        if k % 4 == 0:
            continue
        low, high = k - k % 4, k - k % 4 + 4
        if any(j not in levels for j in (low, high, k)):
            if 0 < low and high < CODES:
                raise BadInput(f"transition {k} or a folder transition beside it is missing")
            continue
        line = levels[low] + (levels[high] - levels[low]) * (k - low) / 4
        error = abs(levels[k] - line) / LSB
        if worst is None or error > worst:
            worst, where = error, k
    if worst is None:
        raise BadInput("no interpolated transition between two folder transitions")
    return worst, where


def rms_error(levels):
    """RMS over k = 1..63 of the transition error in LSB."""
    if any(k not in levels for k in range(1, CODES)):
        return math.nan
    return math.sqrt(sum(((levels[k] - ideal(k)) / LSB) ** 2 for k in range(1, CODES)) / (CODES - 1))
