"""Two-point trim search"""

import math
from dataclasses import dataclass, field

from measure import FIRST_LEVEL, LSB

LOW, HIGH = 6, 58
WORDS = 16
MIDDLE = 8

# Both words raise their figure: a higher offset word lifts every tap, a higher gain word
# takes string out of the bottom legs and widens the span.
OFFSET_SIGN = +1
GAIN_SIGN = +1

# Nominal steps: 0.5 LSB on every tap, and 0.5 LSB on the span of taps 0 to 64, of which
# t58 - t6 sees 52/64.
OFFSET_STEP_LSB = 0.5
GAIN_STEP_LSB = 0.5 * (HIGH - LOW) / 64


class TrimError(Exception):
    """The search can't give words that leave each residue below half a step."""


@dataclass
class Result:
    offset_word: int
    gain_word: int
    offset_residue_lsb: float
    gain_residue_lsb: float
    offset_step_lsb: float
    gain_step_lsb: float
    measurements: int
    history: list = field(default_factory=list)


def ideal(k):
    return FIRST_LEVEL + k * LSB


def offset_error(levels):
    return (levels[LOW] - ideal(LOW)) / LSB


def gain_error(levels):
    return (levels[HIGH] - levels[LOW]) / LSB - (HIGH - LOW)


def bisect(error, sign, step, name):
    """The word whose error is nearest zero, for an error that moves by sign * step a word.

    Sets the bits from the top down (4 trials), then compares the last word kept with its
    upper neighbour, so that the residue is below half the measured local step. Returns the
    word, its residue and that step."""
    word = 0
    for bit in reversed(range(4)):
        trial = word | (1 << bit)
        if sign * error(trial) <= 0:
            word = trial
    below = error(word)
    if sign * below > 0:
        # Every word overshoots, so word 0 is the bottom of the range.
        step_found = sign * (error(1) - below)
        candidates = [word]
    elif word == WORDS - 1:
        step_found = sign * (below - error(word - 1))
        candidates = [word]
    else:
        step_found = sign * (error(word + 1) - below)
        candidates = [word, word + 1]
    if not 0.5 * step < step_found < 1.5 * step:
        raise TrimError(f"{name}: a step near word {word} moves the figure by {sign * step_found:+.3f} LSB, "
                        f"not {sign * step:+.3f} LSB")
    best = min(candidates, key=lambda w: abs(error(w)))
    residue = error(best)
    if abs(residue) > 0.5 * step_found:
        raise TrimError(f"{name}: residue {residue:+.3f} LSB at word {best} is more than half of its "
                        f"step of {step_found:.3f} LSB, so the error is beyond the trim range")
    return best, residue, step_found


def search(measure):
    """Gain word on t58 - t6 at mid offset, then offset word on t6.

    measure(offset_word, gain_word) returns {transition: level in volts} holding at least t6
    and t58. A measurement that raises stops the search."""
    cache, history = {}, []

    def levels(offset, gain):
        key = (offset, gain)
        if key not in cache:
            found = measure(offset, gain)
            for k in (LOW, HIGH):
                if found is None or k not in found or not math.isfinite(found[k]):
                    raise TrimError(f"words {offset}, {gain}: the measurement has no t{k}")
            cache[key] = found
            history.append((offset, gain, offset_error(found), gain_error(found)))
            print(f"trim: offset {offset:2d}, gain {gain:2d}: t{LOW} {offset_error(found):+.3f} LSB, "
                  f"t{HIGH} - t{LOW} {gain_error(found):+.3f} LSB", flush=True)
        return cache[key]

    gain, _, gain_step = bisect(lambda w: gain_error(levels(MIDDLE, w)), GAIN_SIGN, GAIN_STEP_LSB, "gain")
    offset, offset_residue, offset_step = bisect(lambda w: offset_error(levels(w, gain)), OFFSET_SIGN,
                                                 OFFSET_STEP_LSB, "offset")
    final = levels(offset, gain)
    return Result(offset, gain, offset_residue, gain_error(final), offset_step, gain_step, len(cache), history)
