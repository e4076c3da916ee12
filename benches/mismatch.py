#!/usr/bin/env python3
"""Untrimmed transition error of one mismatch sample"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.wiring import DONE, RING, front_end, header_lines, offset_search_deck, run  # noqa: E402
from measure import LSB  # noqa: E402
from measure.linearity import FOLDS, ideal, rms_error, transitions, wrong_crossings  # noqa: E402
from measure.table import BadInput, read_table  # noqa: E402

# An 8 mV step moves no folder crossing by more than 0.001 LSB against a 4 mV one, and no
# transition by more than 0.002 LSB, because a comparator offset is taken over the slope between
# two points. The sweep ends on its grid.
START, STOP, STEP = 0.76, 1.336, 0.008
DEVICES = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos", "rppd"}

# mismatch classes, by cell and by the nets a device touches, so that an extraction sorts alike
# The bias counts with the tails it feeds, the output cascodes with the sinks beside them, and
# the ring segments with the loads.
CLASSES = ["pairs", "tails", "sinks", "loads", "ladder"]
CELL_CLASSES = [
    ("ladder", r"trafold_ladder.*|trafold_level_shifter"),
    ("tails", r"trafold_bias"),
    ("comparators", r"trafold_comparator|trafold_clock_driver"),
]
GATE_CLASSES = [
    ("pairs", r"VIN|TAP|T\d+|TM\d+"),
    ("tails", r"VBP|VBPC"),
    ("sinks", r"VBCAS|VBN"),
]
# Six halvings of the 8 mV range leave 0.125 mV, under 0.01 LSB at the input.
SEARCH_RANGE = 8e-3
CYCLES = 6
# A comparator whose offset lies near a search threshold decides as the converged run does (gear,
# 50 ps, reltol=1e-5) only with short steps. The trapezoidal rule at 200 ps matched that run on
# every comparator tried, while gear at 100 ps, either rule at 500 ps or more, and reltol=3e-4 or
# looser each moved some offset by one last step (0.25 mV).
SEARCH_SOLVER = ".option method=trap reltol=1e-4"
SEARCH_STEP = "200p"


def drawn_header(folder, name="drawn", keep=None):
    """The header lines with the cells split as drawn, and with only class keep's mismatch if given."""
    base = header_lines()
    text = split_as_drawn(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if keep is not None:
        text = netlist_with_one_class(text, keep)
    path = folder / f"cells_{name}.spice"
    path.write_text(text)
    return [base[0], f'.include "{path}"', *base[2:]]


def sweep_deck(header, table="ring.txt"):
    lines = ["* Trafold mismatch sample, core sweep", *header, *front_end((8, 8))]
    lines += ["vinput VIN 0 1.0", f".dc vinput {START} {STOP} {STEP}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10", "run", f"wrdata {table} " + " ".join(f"v({node})" for node in RING), f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def levels_of(folder, table):
    """Transition levels and slopes of the 16 folding signals in one sweep table."""
    data = read_table(folder / table, [f"v({node.lower()})" for node in RING], end=STOP)
    inputs = data[next(iter(data))]
    ring = [data[f"v(r{n})"] for n in range(32)]
    signals = [[a - b for a, b in zip(ring[n], ring[n + 16])] for n in range(FOLDS)]
    found, problems = transitions(inputs, signals)
    return found, problems, inputs, ring


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise BadInput(f"unreadable value {text!r} in the netlist")
    return float(found.group(1)) * SCALE[found.group(2)]


def device_lines(text):
    """Each line of the cells with the cell that holds it and, for a subcircuit device, its model."""
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            cell = None
        model = None
        if cell and words and words[0][:1].lower() == "x":
            model = next((word for word in words if word in DEVICES), None)
        yield cell, line, words, model


def split_as_drawn(text):
    """The cells with every MOS of the core split into the instances that its layout draws.

    The kit draws its length mismatch once per instance, whatever the width or m, so a pair
    device of 48 fingers drawn as one instance would carry one 3 nm draw where the layout
    has 24 groups. A device with m > 1 becomes m instances (the tail units), and any other
    becomes one instance for every two fingers, or for every finger where their count is odd
    (the sinks), as the layout script places them."""
    lines = []
    for cell, line, words, model in device_lines(text):
        if not (model and model != "rppd" and re.fullmatch(r"trafold_core.*", cell)):
            lines.append(line)
            continue
        at = words.index(model)
        params = dict(word.split("=", 1) for word in words[at + 1:] if "=" in word)
        multiplier, fingers = int(params.pop("m", "1")), int(params.get("ng", "1"))
        parts = multiplier if multiplier > 1 else fingers // 2 if fingers % 2 == 0 else fingers
        if multiplier == 1 and parts > 1:
            params["ng"] = str(fingers // parts)
            for name in ("w", "as", "ad", "ps", "pd"):
                if name in params:
                    params[name] = f"{number(params[name]) / parts:.6g}"
        head = " ".join(words[1:at + 1])
        tail = " ".join(f"{name}={value}" for name, value in params.items())
        lines += [f"{words[0]}_{part} {head} {tail}" for part in range(parts)]
    return "\n".join(lines) + "\n"


def device_class(cell, model, nodes):
    """The device class whose mismatch a device of the front end adds to a transition."""
    for name, pattern in CELL_CLASSES:
        if re.fullmatch(pattern, cell):
            return name
    if model == "rppd":
        return "loads"
    for name, pattern in GATE_CLASSES:
        if re.fullmatch(pattern, nodes[1], re.I):
            return name
    raise BadInput(f"a {model} on {' '.join(nodes)} in {cell} belongs to no mismatch class")


def netlist_with_one_class(text, keep):
    """The cells with the mismatch of every device outside class keep switched off (mm_ok=0)."""
    lines = []
    for cell, line, words, model in device_lines(text):
        if model and device_class(cell, model, words[1:words.index(model)]) != keep:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def class_errors(folder):
    """RMS transition error that each device class adds alone, against the sweep without mismatch.

    Each class runs with the same seed as the sample, but with the other classes' mismatch off
    the kit draws its devices' values anew, so a share is the class's spread, not its part of
    this very sample."""
    shares = {}
    for name in [*CLASSES, "none"]:
        lines = drawn_header(folder, name, keep=name)
        run(sweep_deck(lines, f"ring_{name}.txt"), f"sweep_{name}", folder)
        found, _, _, _ = levels_of(folder, f"ring_{name}.txt")
        shares[name] = {k: level for k, (level, _) in found.items()}
    reference = shares.pop("none")
    result = {"systematic": rms_error(reference)}
    for name, levels in shares.items():
        if any(k not in levels or k not in reference for k in range(1, 64)):
            raise BadInput(f"the sweep with only {name} mismatch lost a transition")
        result[name] = math.sqrt(sum(((levels[k] - reference[k]) / LSB) ** 2 for k in range(1, 64)) / 63)
    return result


def offsets_from(log):
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].startswith("offset_") and words[1] == "=":
            try:
                found[int(words[0][7:])] = float(words[2])
            except ValueError:
                raise BadInput(f"garbled offset line: {line.strip()}") from None
    if sorted(found) != list(range(FOLDS)):
        raise BadInput(f"the offset run gave {len(found)} offsets, not {FOLDS}")
    for n, value in found.items():
        if not math.isfinite(value) or abs(value) >= SEARCH_RANGE * 0.99:
            raise BadInput(f"comparator {n}: offset {value} lies at the edge of the search range")
    return found


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__, allow_abbrev=False)
    parser.add_argument("--shares", action="store_true",
                        help="print only the transition error that each device class adds alone (six more sweeps)")
    return parser.parse_args(argv)


def sample_seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    if not text.isdigit() or int(text) < 1:
        raise BadInput(f"SIGNOFF_SEED is {text!r}, not a mismatch sample; run the shares with --samples N")
    return int(text)


def sample_figures(folder):
    run(sweep_deck(drawn_header(folder)), "sweep", folder)
    found, problems, inputs, ring = levels_of(folder, "ring.txt")
    for problem in problems:
        print(f"mismatch: {problem}")
    wrong = wrong_crossings(inputs, [[a - b for a, b in zip(ring[n], ring[n + 16])] for n in range(FOLDS)])
    print(f"mismatch: {len(wrong)} wrong-way or repeated crossings inside the input range")
    middle = min(range(len(inputs)), key=lambda i: abs(inputs[i] - 1.05))
    common_mode = sum(ring[n][middle] for n in range(32)) / 32
    deck = offset_search_deck("Trafold mismatch sample, comparator offsets", {n: common_mode for n in range(FOLDS)},
                              SEARCH_RANGE, CYCLES, SEARCH_SOLVER, SEARCH_STEP, early=True)
    offsets = offsets_from(run(deck, "offsets", folder))

    folder_only = {k: level for k, (level, _) in found.items()}
    levels = {k: level + offsets[k % FOLDS] / slope for k, (level, slope) in found.items()}
    spread = math.sqrt(sum(value * value for value in offsets.values()) / FOLDS)
    print(f"mismatch: comparator offsets {' '.join(f'{offsets[n] * 1e3:.3f}' for n in range(FOLDS))} mV")
    print(f"mismatch: ring common mode {common_mode:.4f} V")
    worst = max(levels, key=lambda k: abs(levels[k] - ideal(k))) if levels else None
    if worst is not None:
        print(f"mismatch: worst transition {worst}, {(levels[worst] - ideal(worst)) / LSB:+.3f} LSB")
    print(f"transition_error_rms_lsb = {rms_error(levels):.6g}")
    print(f"folder_error_rms_lsb = {rms_error(folder_only):.6g}")
    print(f"comparator_offset_rms_mv = {spread * 1e3:.6g}")
    comparator = {k: ideal(k) + offsets[k % FOLDS] / slope for k, (_, slope) in found.items()}
    print(f"share_comparators_lsb = {rms_error(comparator):.6g}")
    print(f"wrong_crossings = {len(wrong)}")


def class_shares(folder):
    print(f"mismatch: class shares of sample {sample_seed()}")
    shares = class_errors(folder)
    for name in [*CLASSES, "systematic"]:
        print(f"share_{name}_lsb = {shares[name]:.6g}")


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if options.shares:
            class_shares(folder)
        else:
            sample_figures(folder)
    except BadInput as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
