#!/usr/bin/env python3
"""Settling time of the settling bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import LSB  # noqa: E402
from measure.linearity import crossings  # noqa: E402
from measure.settling import excursion, level_at, recovery_time_constant, settle_time, slew_time, window_mean  # noqa: E402
from measure.table import BadInput, check_log, read_table  # noqa: E402

RING = [f"v(xconverter.r{n})" for n in range(32)]
TAPS = {0: [-32, -16, 0, 16, 32, 48, 64, 80, 96], 1: [-28, -12, 4, 20, 36, 52, 68, 84, 100],
        2: [-40, -24, -8, 8, 24, 40, 56, 72, 88], 3: [-36, -20, -4, 12, 28, 44, 60, 76, 92]}
COMMON_SOURCES = [f"v(xconverter.xcore.xfold{folder}_t{'m' if k < 0 else ''}{abs(k)}_cs)"
                  for folder, taps in TAPS.items() for k in taps]

# (50 % point of the step, end of its window, level before, level after, name)
STEPS = [(5.1e-9, 55e-9, 0.80, 1.30, "rising"), (55.1e-9, 105e-9, 1.30, 0.80, "falling")]
PERIOD = 10e-9
BOUND = 0.5

# The slew time runs from the step's 50 % point until the common source stays within 10 % of
# its swing of its settled level. Only common sources that move by at least 0.1 V count, because
# the band of a pair that the step does not switch is a few millivolts wide and its time says
# nothing about slew.
SLEW_BAND = 0.1
SLEW_SWING = 0.1


# Judge each signal against the .dc at the step's end level, not against the end of its window.
# At slow the last 10 ns of a window still hold up to 0.19 LSB of the ladder's bow-shaped mode
# (about 130 ns), while the clocked comparators move the late level by under 0.001 LSB against a
# held clock (settling and a 600 ns copy of its deck at slow, extracted core, working tree at
# 4f070c3 plus changes).
def signal_settling(sweep, steps, inputs, times):
    """Settling time of each folding signal against its settled level, the .dc at the step's end level.

    Also prints how far the mean of the last 10 ns of the window lies from that level,
    input-referred. Returns the worst time."""
    worst, largest = 0.0, (0.0, None)
    for n in range(16):
        signal = [a - b for a, b in zip(sweep[RING[n]], sweep[RING[n + 16]])]
        slopes = [abs(slope) for at, slope in crossings(inputs, signal) if 0.80 < at < 1.30]
        if not slopes:
            raise BadInput(f"folding signal {n} has no crossing in range")
        slope = min(slopes) * LSB
        wave = [a - b for a, b in zip(steps[RING[n]], steps[RING[n + 16]])]
        for start, stop, _, level, name in STEPS:
            window = [(t, v) for t, v in zip(times, wave) if start - 1e-9 <= t <= stop]
            tail = [v for t, v in window if t >= stop - PERIOD]
            last_mean = sum(tail) / len(tail)
            period_mean = window_mean(times, wave, stop - PERIOD, stop)
            final = level_at(inputs, signal, level)
            shift = (last_mean - final) / slope
            if abs(shift) > abs(largest[0]):
                largest = (shift, f"signal {n}, {name} step")
            settled = settle_time([t for t, _ in window], [v for _, v in window], start, slope, BOUND, final)
            if settled > stop - start - PERIOD:
                raise BadInput(f"signal {n} has not settled before the last period of its window "
                               f"after the step at {start * 1e9:.1f} ns, so it has no settling time")
            worst = max(worst, settled)
            print(f"settling: signal {n}, {name} step: {settled * 1e9:.3f} ns, slope {slope * 1e3:.3f} mV/LSB, "
                  f"settled level {final * 1e3:+.3f} mV, last 10 ns {(last_mean - final) / slope:+.4f} LSB "
                  f"(time-weighted {(period_mean - final) / slope:+.4f} LSB) from it")
    print(f"settling: the last 10 ns of a window lie at most {abs(largest[0]):.4f} LSB from the settled level ({largest[1]})")
    return worst


def ring_common_mode(sweep, steps, inputs, times):
    """Excursion of the mean of the 32 ring nodes from its settled level after each step, and its recovery."""
    swept = [sum(sweep[node][i] for node in RING) / 32 for i in range(len(inputs))]
    mean = [sum(steps[node][i] for node in RING) / 32 for i in range(len(times))]
    for start, stop, _, level, name in STEPS:
        settled = level_at(inputs, swept, level)
        inside = [i for i, t in enumerate(times) if start - 1e-9 <= t <= stop]
        window_times, window = [times[i] for i in inside], [mean[i] for i in inside]
        peak, at = excursion(window_times, window, start, settled)
        tau, fit_start, fit_end = recovery_time_constant(window_times, window, start, settled)
        print(f"settling: ring common mode, {name} step: settled at {settled:.4f} V, peak {peak * 1e3:+.1f} mV "
              f"{(at - start) * 1e9:.2f} ns after the step, recovery fitted from {(fit_start - start) * 1e9:.2f} "
              f"to {(fit_end - start) * 1e9:.2f} ns")
        print(f"ring_cm_excursion_{name}_mv = {abs(peak) * 1e3:.4g}")
        print(f"ring_cm_tau_{name}_ns = {tau * 1e9:.4g}")


def common_source_slew(sweep, steps, inputs, times):
    """Slowest slew time of the pairs' common sources over both steps."""
    slowest, by_step = (None, None), {}
    for node in COMMON_SOURCES:
        for start, stop, before, level, name in STEPS:
            initial, final = level_at(inputs, sweep[node], before), level_at(inputs, sweep[node], level)
            if abs(final - initial) < SLEW_SWING:
                continue
            inside = [i for i, t in enumerate(times) if start - 1e-9 <= t <= stop]
            slew = slew_time([times[i] for i in inside], [steps[node][i] for i in inside], start, initial, final, SLEW_BAND)
            print(f"settling: {node}, {name} step: swing {(final - initial) * 1e3:+.1f} mV, slew {slew * 1e9:.3f} ns")
            if slowest[0] is None or slew > slowest[0]:
                slowest = (slew, f"{node}, {name} step")
            by_step[name] = max(by_step.get(name, 0.0), slew)
    if slowest[0] is None:
        raise BadInput(f"no common source moves by {SLEW_SWING} V in either step")
    for name, slew in by_step.items():
        print(f"settling: slowest common source after the {name} step {slew * 1e9:.3f} ns")
    print(f"settling: slowest common source {slowest[1]}")
    print(f"cs_slew_ns = {slowest[0] * 1e9:.4g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log", "trafold bench done")
        sweep = read_table(folder / "slopes.txt", RING + COMMON_SOURCES, end=1.32)
        steps = read_table(folder / "steps.txt", RING + COMMON_SOURCES, end=105e-9)
        inputs = sweep[next(iter(sweep))]
        times = steps[next(iter(steps))]
        worst = signal_settling(sweep, steps, inputs, times)
        ring_common_mode(sweep, steps, inputs, times)
        common_source_slew(sweep, steps, inputs, times)
    except BadInput as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
