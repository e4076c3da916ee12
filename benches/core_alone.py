#!/usr/bin/env python3
"""Interpolation of the drawn core on its own"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.wiring import DONE, RING, ROOT, front_end, header_lines, ring_transitions, run  # noqa: E402
from measure.linearity import interpolation_error  # noqa: E402
from measure.table import BadInput  # noqa: E402

START, STOP, STEP = 0.76, 1.34, 0.0005
STIMULUS = ["trafold_ladder", "trafold_level_shifter", "trafold_bias"]


def sweep_deck():
    # The ladder, level shifters and bias feed the core as in the converter, from their schematics.
    lines = ["* Trafold core alone, interpolation sweep", *header_lines()]
    lines += [f'.include "{ROOT}/cells/{cell}.spice"' for cell in STIMULUS]
    lines += front_end((8, 8))
    lines += ["vinput VIN 0 1.0", f".dc vinput {START} {STOP} {STEP}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10", "run", "wrdata ring.txt " + " ".join(f"v({node})" for node in RING), f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run(sweep_deck(), "sweep", folder)
        _, _, found, problems = ring_transitions(folder / "ring.txt", STOP)
        for problem in problems:
            print(f"core_alone: {problem}")
        levels = {k: level for k, (level, _) in found.items()}
        worst, where = interpolation_error(levels)
    except BadInput as error:
        print(f"core_alone: {error}", file=sys.stderr)
        return 1
    print(f"core_alone: largest interpolation error at transition {where}")
    print(f"interpolation_error_lsb = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
