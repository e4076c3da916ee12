#!/usr/bin/env python3
"""Trim search on the front end at 27 C typical"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.wiring import Session, front_end, frozen_words, header_lines, word_alters  # noqa: E402
from measure import LSB  # noqa: E402
from measure.linearity import crossings, ideal  # noqa: E402
from measure.table import BadInput, read_table  # noqa: E402
from trim.search import HIGH, LOW, MIDDLE, TrimError, search  # noqa: E402

WINDOW_LSB = 6
STEP = 0.004
SOURCES = ROOT / "benches" / "trafold_sources.spice"
WORDS_FILE = ROOT / "trim" / "words.spice"

# A gain step moves tap k by -0.5 * (PIVOT - k) / 64 LSB, because the gain legs sit
# below the string and the top of the ladder stays put.
PIVOT = 104


def reference_levels():
    text = SOURCES.read_text()
    levels = {}
    for name in ("vrefp_level", "vrefn_level"):
        found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not found:
            raise BadInput(f"{SOURCES}: no .param {name}")
        levels[name] = float(found.group(1))
    return levels["vrefp_level"], levels["vrefn_level"]


def predicted(k, words, references, nominal):
    """Expected level of transition k, to centre its sweep window."""
    offset, gain = words
    vrefp, vrefn = references
    top, bottom = nominal
    fraction = (ideal(k) - bottom) / (top - bottom)
    level = vrefn + fraction * (vrefp - vrefn)
    return level + LSB * (0.5 * (offset - MIDDLE) - 0.5 * (gain - MIDDLE) * (PIVOT - k) / 64)


def front_end_deck():
    """The front end at mid-code, which every measurement alters to its own words and references."""
    return "\n".join(["* Trafold trim front end", *header_lines(), *front_end((MIDDLE, MIDDLE)), "vinput VIN 0 1.0",
                      ".end", ""])


def sweep_commands(words, references, start, stop, nodes, table):
    vrefp, vrefn = references
    return [*word_alters(words), f"alter vrefp dc = {vrefp:.6f}", f"alter vrefn dc = {vrefn:.6f}",
            f"dc vinput {start:.3f} {stop:.3f} {STEP}", f"wrdata {table} " + " ".join(f"v({node})" for node in nodes)]


def crossing(data, low, high, positive, negative, rising, where):
    """The one zero crossing of the right sense between low and high."""
    inputs = data[next(iter(data))]
    inside = [i for i, v in enumerate(inputs) if low <= v <= high]
    if len(inside) < 10:
        raise BadInput(f"{where}: the sweep holds {len(inside)} points between {low:.4f} and {high:.4f} V")
    scale = [inputs[i] for i in inside]
    signal = [data[f"v({positive})"][i] - data[f"v({negative})"][i] for i in inside]
    found = [at for at, slope in crossings(scale, signal) if (slope > 0) == rising]
    if len(found) != 1:
        raise BadInput(f"{where}: {len(found)} {'rising' if rising else 'falling'} crossings of "
                       f"v({positive}) - v({negative}) between {low:.4f} and {high:.4f} V, not one")
    return found[0]


class FrontEnd:
    """Measures t6 and t58 of the front end for given words and references."""

    def __init__(self, session, folder, references, nominal, label):
        self.session, self.folder = session, folder
        self.references, self.nominal, self.label = references, nominal, label

    def __call__(self, offset, gain):
        words = (offset, gain)
        # Signal n = R(n) - R(n + 16) rises through transition k when (k - n) / 32 is whole.
        windows = {}
        for k in (LOW, HIGH):
            n = k % 16
            centre = predicted(k, words, self.references, self.nominal)
            windows[k] = (centre - WINDOW_LSB * LSB, centre + WINDOW_LSB * LSB, f"r{n}", f"r{n + 16}", (k - n) % 32 == 0)
        name = f"{self.label}_o{offset}_g{gain}"
        print(f"trim: {name}", flush=True)
        levels = {}
        for k in (LOW, HIGH):
            low, high, positive, negative, rising = windows[k]
            start = round(low - STEP, 3)
            stop = round(start + STEP * round((high + STEP - start) / STEP), 3)
            table = f"{name}_t{k}.txt"
            self.session(sweep_commands(words, self.references, start, stop, [positive, negative], table))
            data = read_table(self.folder / table, [f"v({positive})", f"v({negative})"], end=stop)
            levels[k] = crossing(data, *windows[k], where=f"{name}: t{k}")
        return levels


def coupling(result):
    """Shift of t6 per gain step at mid offset, from the gain search's own points."""
    points = [(gain, offset_lsb) for offset, gain, offset_lsb, _ in result.history if offset == MIDDLE]
    if len(points) < 2:
        raise TrimError("the gain search measured fewer than two gain words")
    mean_gain = sum(g for g, _ in points) / len(points)
    mean_offset = sum(e for _, e in points) / len(points)
    spread = sum((g - mean_gain) ** 2 for g, _ in points)
    return sum((g - mean_gain) * (e - mean_offset) for g, e in points) / spread


def expected_words(result, shift, references, slope):
    """Words that a shift of the references calls for, from the nominal result.

    The string divides the references linearly, so t6 and t58 move with the references in
    proportion to their place between them."""
    vrefp, vrefn = references
    new_p, new_n = vrefp + shift[0], vrefn + shift[1]
    fraction = {k: (ideal(k) - vrefn) / (vrefp - vrefn) for k in (LOW, HIGH)}
    moved = {k: (shift[1] + fraction[k] * ((new_p - new_n) - (vrefp - vrefn))) / LSB for k in (LOW, HIGH)}
    gain_change = moved[HIGH] - moved[LOW]
    gain = result.gain_word + round(-(result.gain_residue_lsb + gain_change) / result.gain_step_lsb)
    offset_change = moved[LOW] + slope * (gain - result.gain_word)
    offset = result.offset_word + round(-(result.offset_residue_lsb + offset_change) / result.offset_step_lsb)
    return offset, gain


def write_words(result):
    WORDS_FILE.write_text("* Generated by benches/trim.py --write (make trim): trim words found at 27 C typical\n"
                          "* Every corner uses them frozen. Run make trim again after a change to the front end.\n"
                          f".param trim_offset_word={result.offset_word}\n"
                          f".param trim_gain_word={result.gain_word}\n")
    print(f"trim: wrote {WORDS_FILE.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="write trim/words.spice with the words found")
    parser.add_argument("--words-only", action="store_true", help="skip the shifted references")
    parser.add_argument("--shift-lsb", type=float, default=2.0, help="reference shift of the four checks, in LSB")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    session = None
    try:
        nominal = reference_levels()
        print(f"trim: references {nominal[0]:.4f} and {nominal[1]:.4f} V")
        session = Session(front_end_deck(), "front_end", folder)
        result = search(FrontEnd(session, folder, nominal, nominal, "nominal"))
        frozen = frozen_words()
        print(f"offset_word = {result.offset_word}")
        print(f"gain_word = {result.gain_word}")
        print(f"offset_residue_lsb = {result.offset_residue_lsb:.6g}")
        print(f"gain_residue_lsb = {result.gain_residue_lsb:.6g}")
        print(f"words_differ = {sum(a != b for a, b in zip((result.offset_word, result.gain_word), frozen))}")
        print(f"trim_measurements = {result.measurements}")

        if options.words_only:
            if options.write:
                write_words(result)
            return 0

        # Shift the references and check that the search follows
        slope = coupling(result)
        print(f"trim: t{LOW} moves {slope:+.3f} LSB a gain step")
        shift = options.shift_lsb * LSB
        cases = {"offset_up": (shift, shift), "offset_down": (-shift, -shift),
                 "gain_up": (shift, -shift), "gain_down": (-shift, shift)}
        failures = 0
        for label, (top, bottom) in cases.items():
            references = (nominal[0] + top, nominal[1] + bottom)
            want = expected_words(result, (top, bottom), nominal, slope)
            try:
                found = search(FrontEnd(session, folder, references, nominal, label))
                got = (found.offset_word, found.gain_word)
                detail = f"residues {found.offset_residue_lsb:+.3f} and {found.gain_residue_lsb:+.3f} LSB"
            except TrimError as error:
                got, detail = None, str(error)
            wrong = got is None or max(abs(a - b) for a, b in zip(got, want)) > 1
            failures += wrong
            print(f"trim: {label}: references {references[0]:.4f} and {references[1]:.4f} V, "
                  f"expected words {want}, found {got}, {detail}{', FAILED' if wrong else ''}")
        print(f"reference_shift_failures = {failures}")
    except (BadInput, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()
    if options.write:
        write_words(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
