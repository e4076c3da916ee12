#!/usr/bin/env python3
"""Static linearity from the .dc zero crossings of the core"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.wiring import DONE, RING, front_end, frozen_words, header_lines, ring_transitions, run, word_alters  # noqa: E402
from measure import LSB  # noqa: E402
from measure.linearity import FOLDS, figures, rms_error, wrong_crossings  # noqa: E402
from measure.table import BadInput  # noqa: E402

START, STOP, STEP = 0.76, 1.34, 0.002


def sweep_deck(words):
    """Both sweeps in one run, untrimmed into untrimmed.txt, then with the words into trimmed.txt.

    The front end is expanded once, which takes longer than a sweep, and the second sweep
    only alters the trim sources."""
    nodes = " ".join(f"v({node})" for node in RING)
    lines = ["* Trafold linearity sweeps", *header_lines(), *front_end((8, 8))]
    lines += ["vinput VIN 0 1.0", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"dc vinput {START} {STOP} {STEP}", f"wrdata untrimmed.txt {nodes}",
              *word_alters(words), f"dc vinput {START} {STOP} {STEP}", f"wrdata trimmed.txt {nodes}",
              f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def measure_sweep(folder, name):
    inputs, ring, found, problems = ring_transitions(folder / f"{name}.txt", STOP)
    for problem in problems:
        print(f"{name}: {problem}")
    levels = {k: level for k, (level, _) in found.items()}
    result = figures(levels)

    # count each wrong-way or repeated crossing in range as a missing code
    signals = [[a - b for a, b in zip(ring[n], ring[n + 16])] for n in range(FOLDS)]
    wrong = wrong_crossings(inputs, signals)
    for n, k, at, kind in wrong:
        print(f"{name}: signal {n} crossing at {at:.5f} V ({kind}, near transition {k}) counts as a missing code")
    print(f"{name}: {len(wrong)} wrong-way or repeated crossings inside the input range")
    result["missing_codes"] += len(wrong)
    result["transition_error_rms_lsb"] = rms_error(levels)
    result["folding_gain_min"] = min((abs(slope) for _, slope in found.values()), default=math.nan)
    result["folding_gain_mean"] = sum(abs(slope) for _, slope in found.values()) / len(found) if found else math.nan
    inside = [i for i, v in enumerate(inputs) if 0.80 <= v <= 1.30]
    common = [(ring[n][i] + ring[n + 16][i]) / 2 for n in range(16) for i in inside]
    result["ring_cm_min_v"], result["ring_cm_max_v"] = min(common), max(common)
    if levels:
        worst = max(levels, key=lambda k: abs(levels[k] - (0.80 + k * LSB)))
        print(f"{name}: worst transition {worst} at {(levels[worst] - 0.80) / LSB:.3f} LSB")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        words = frozen_words()
        run(sweep_deck(words), "sweeps", folder)
        untrimmed = measure_sweep(folder, "untrimmed")
        trimmed = measure_sweep(folder, "trimmed")
    except BadInput as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"linearity: frozen words offset {words[0]}, gain {words[1]}")
    for name in ("missing_codes", "dnl_max_lsb", "inl_max_lsb", "offset_error_lsb", "gain_error_lsb"):
        print(f"{name} = {trimmed[name]:.6g}")
    print(f"offset_error_untrimmed_lsb = {untrimmed['offset_error_lsb']:.6g}")
    print(f"gain_error_untrimmed_lsb = {untrimmed['gain_error_lsb']:.6g}")
    print(f"dnl_untrimmed_lsb = {untrimmed['dnl_max_lsb']:.6g}")
    print(f"inl_untrimmed_lsb = {untrimmed['inl_max_lsb']:.6g}")
    for name in ("transition_error_rms_lsb", "folding_gain_min", "folding_gain_mean", "ring_cm_min_v", "ring_cm_max_v"):
        print(f"{name} = {untrimmed[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
