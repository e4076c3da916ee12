#!/usr/bin/env python3
"""Settling time of the settling bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import LSB  # noqa: E402
from measure.linearity import crossings  # noqa: E402
from measure.settling import settle_time  # noqa: E402
from measure.table import BadInput, check_log, read_table  # noqa: E402

RING = [f"v(xconverter.r{n})" for n in range(32)]
STEPS = [(5.1e-9, 55e-9), (55.1e-9, 105e-9)]
PERIOD = 10e-9
BOUND = 0.5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log", "trafold bench done")
        sweep = read_table(folder / "slopes.txt", RING, end=1.32)
        steps = read_table(folder / "steps.txt", RING, end=105e-9)
        inputs = sweep[next(iter(sweep))]
        times = steps[next(iter(steps))]
        worst = 0.0
        for n in range(16):
            signal = [a - b for a, b in zip(sweep[RING[n]], sweep[RING[n + 16]])]
            slopes = [abs(slope) for at, slope in crossings(inputs, signal) if 0.80 < at < 1.30]
            if not slopes:
                raise BadInput(f"folding signal {n} has no crossing in range")
            slope = min(slopes) * LSB
            wave = [a - b for a, b in zip(steps[RING[n]], steps[RING[n + 16]])]
            for start, stop in STEPS:
                window = [(t, v) for t, v in zip(times, wave) if start - 1e-9 <= t <= stop]
                tail = [v for t, v in window if t >= stop - PERIOD]
                final = sum(tail) / len(tail)
                settled = settle_time([t for t, _ in window], [v for _, v in window], start, slope, BOUND, final)
                if settled > stop - start - PERIOD:
                    raise BadInput(f"signal {n} has not settled before the last period of its window "
                                   f"after the step at {start * 1e9:.1f} ns, so it has no settling time")
                worst = max(worst, settled)
                print(f"settling: signal {n}, step at {start * 1e9:.1f} ns: {settled * 1e9:.3f} ns, slope {slope * 1e3:.3f} mV/LSB")
    except BadInput as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
