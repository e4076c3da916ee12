#!/usr/bin/env python3
"""Codes of the ramp bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.codes import codes_in_order, sample_codes  # noqa: E402
from measure.table import BadInput, check_log, read_table  # noqa: E402

PERIOD = 10e-9
FIRST_FALLING_EDGE = 10e-9
SAMPLES = 84
STOP = 851e-9
BITS = [f"v(dout{bit})" for bit in range(5, -1, -1)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log", "trafold bench done")
        data = read_table(folder / "ramp_codes.txt", BITS, end=STOP)
        times = data[next(iter(data))]
        # Read DOUT at the falling edges, 15 ns after the decision it shows
        instants = [FIRST_FALLING_EDGE + k * PERIOD for k in range(1, SAMPLES + 1)]
        codes = sample_codes(times, [data[bit] for bit in BITS], instants, 1.2)
    except BadInput as error:
        print(f"ramp_codes: {error}", file=sys.stderr)
        return 1
    print(f"ramp_codes: {len(codes)} samples, codes {min(codes)} to {max(codes)}")
    print("ramp_codes: " + " ".join(map(str, codes)))
    print(f"codes_in_order = {codes_in_order(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
