#!/usr/bin/env python3
"""Input window that reads codes 0 and 63"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.wiring import DONE, RING, ROOT, front_end, frozen_words, header_lines, run  # noqa: E402
from measure import FIRST_LEVEL, LSB  # noqa: E402
from measure.table import BadInput, read_table  # noqa: E402

START, STOP, STEP = 0.60, 1.50, 0.001
COARSE_TAPS = ("T12", "T32", "T52")
MIDDLE = 1.05
TESTBENCH = ROOT / "benches" / "window" / "window_tb.sv"


def sweep_deck(words):
    nodes = " ".join(f"v({node})" for node in RING + list(COARSE_TAPS))
    lines = ["* Trafold input window sweep", *header_lines(), *front_end(words)]
    lines += ["vinput VIN 0 1.0", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"dc vinput {START} {STOP} {STEP}", f"wrdata window.txt {nodes}", f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def decisions(data):
    """(inputs, [(fine, coarse)]) from a table of the ring nodes and coarse taps.

    Bit n of fine is set where ring node n lies above node n + 16, and bit i of coarse where
    the input lies above its coarse tap, as the comparators decide without offset."""
    columns = [f"v(r{n})" for n in range(32)] + [f"v({tap.lower()})" for tap in COARSE_TAPS]
    missing = [name for name in columns if name not in data]
    if missing:
        raise BadInput(f"the sweep has no column {missing[0]}")
    inputs = data[next(iter(data))]
    points = []
    for i, level in enumerate(inputs):
        fine = sum(1 << n for n in range(16) if data[f"v(r{n})"][i] > data[f"v(r{n + 16})"][i])
        coarse = sum(1 << b for b, tap in enumerate(COARSE_TAPS) if level > data[f"v({tap.lower()})"][i])
        points.append((fine, coarse))
    return inputs, points


def decode(points, folder):
    """Codes of the RTL encoder for each (fine, coarse) point, from an Icarus run in folder."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BadInput(f"{tool} is not on the PATH")
    if not points:
        raise BadInput("no points to decode")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BadInput(f"{ROOT / 'rtl'} holds no SystemVerilog")
    image = folder / "window_tb.vvp"
    print(f"window: compiling the encoder from {len(sources)} rtl file(s)", flush=True)
    built = subprocess.run(["iverilog", "-g2012", "-s", "window_tb", "-o", str(image), str(TESTBENCH), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BadInput(f"iverilog failed: {(built.stderr or built.stdout).strip()[:400]}")

    vectors = folder / "decisions.txt"
    codes = folder / "codes.txt"
    vectors.write_text("".join(f"{fine:016b} {coarse:03b}\n" for fine, coarse in points))
    codes.unlink(missing_ok=True)
    print(f"window: decoding {len(points)} points with the encoder", flush=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+decisions={vectors}", f"+codes={codes}"],
                          capture_output=True, text=True)
    (folder / "window_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "ERROR" in done.stdout or f"window_tb: {len(points)} points decoded" not in done.stdout:
        raise BadInput(f"the encoder testbench did not decode every point (see {folder / 'window_tb.log'})")
    return read_codes(codes, len(points))


def read_codes(path, count):
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    words = path.read_text().split()
    if len(words) != count:
        raise BadInput(f"{path}: {len(words)} codes for {count} points")
    codes = []
    for number, word in enumerate(words, start=1):
        if not word.isdigit() or int(word) > 63:
            raise BadInput(f"{path}:{number}: {word!r} is not a code from 0 to 63")
        codes.append(int(word))
    return codes


def window(inputs, codes, middle=MIDDLE):
    """(low, high): the outermost inputs between which every point reads 0 below the transfer
    and 63 above it, taken as one unbroken run of each from the transfer outwards."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise BadInput(f"{len(inputs)} inputs and {len(codes)} codes")
    if any(after <= before for before, after in zip(inputs, inputs[1:])):
        raise BadInput("the input sweep does not rise")
    centre = min(range(len(inputs)), key=lambda i: abs(inputs[i] - middle))
    if codes[centre] in (0, 63):
        raise BadInput(f"the input {inputs[centre]:.4f} V reads {codes[centre]}, so the transfer is not in the sweep")

    # Walk down to the first 0, then to the last of its run
    low = centre
    while low > 0 and codes[low] != 0:
        low -= 1
    if codes[low] != 0:
        raise BadInput("no input below the transfer reads 0")
    while low > 0 and codes[low - 1] == 0:
        low -= 1
    if low == 0:
        raise BadInput(f"the code reads 0 down to the start of the sweep ({inputs[0]:.4f} V), so the window's edge is not found")

    # Walk up to the first 63, then to the last of its run
    high = centre
    while high < len(codes) - 1 and codes[high] != 63:
        high += 1
    if codes[high] != 63:
        raise BadInput("no input above the transfer reads 63")
    while high < len(codes) - 1 and codes[high + 1] == 63:
        high += 1
    if high == len(codes) - 1:
        raise BadInput(f"the code reads 63 up to the end of the sweep ({inputs[-1]:.4f} V), so the window's edge is not found")
    return low, high


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        words = frozen_words()
        run(sweep_deck(words), "sweep", folder)
        data = read_table(folder / "window.txt", end=STOP)
        inputs, points = decisions(data)
        codes = decode(points, folder)
        low, high = window(inputs, codes)
    except BadInput as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    print(f"window: frozen words offset {words[0]}, gain {words[1]}, sweep step {STEP * 1e3:g} mV")
    print(f"window: {inputs[low - 1]:.4f} V reads {codes[low - 1]}, {inputs[high + 1]:.4f} V reads {codes[high + 1]}")
    print(f"window_low_v = {inputs[low]:.6g}")
    print(f"window_high_v = {inputs[high]:.6g}")
    print(f"window_low_lsb = {(inputs[low] - FIRST_LEVEL) / LSB:.6g}")
    print(f"window_high_lsb = {(inputs[high] - FIRST_LEVEL) / LSB:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
