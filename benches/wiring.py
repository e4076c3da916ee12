"""Block wiring and ngspice runs for the command benches"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.linearity import FOLDS, transitions  # noqa: E402
from measure.table import LOG_ERRORS, BadInput, check_log, read_table  # noqa: E402

# A .dc sweep converges only to reltol, and at 1e-3 that is about 1 mV on a 1 V ring node, or
# 0.1 LSB of transition level, so every sweep tightens it. KLU keeps the sweep as fast as before.
DC_OPTIONS = ".option reltol=1e-5 klu"

TAPS = [f"TM{-k}" if k < 0 else f"T{k}" for k in range(-40, 101, 4)]
RING = [f"R{n}" for n in range(32)]
DONE = "trafold bench done"


def trim_bits():
    return " ".join([f"OFFSET{b}" for b in range(4)] + [f"OFFSETB{b}" for b in range(4)]
                    + [f"GAIN{b}" for b in range(4)] + [f"GAINB{b}" for b in range(4)])


def header_lines():
    """The corner's models and the listed cells, as signoff hands them to a command bench."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BadInput(f"{missing} is not set; run this bench through signoff") from None
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/benches/trafold_sources.spice"', DC_OPTIONS]


def front_end(words):
    """Ladder, level shifters, bias and core, with the trim words as given."""
    offset, gain = words
    lines = [f".param trim_offset_word={offset}", f".param trim_gain_word={gain}"]
    lines.append(f"xladder VREFP VREFN {' '.join(TAPS)} {trim_bits()} 0 trafold_ladder")
    for b in range(4):
        lines.append(f"xshift_offset{b} TRIM_OFFSET{b} OFFSET{b} OFFSETB{b} VDDA VDDD 0 trafold_level_shifter")
        lines.append(f"xshift_gain{b} TRIM_GAIN{b} GAIN{b} GAINB{b} VDDA VDDD 0 trafold_level_shifter")
    lines.append("xbias IBIAS VBP VBPC VBCAS VBN VDDA 0 trafold_bias")
    lines.append(f"xcore VIN {' '.join(TAPS)} VBP VBPC VBCAS VBN {' '.join(RING)} VDDA 0 trafold_core")
    return lines


def word_alters(words):
    """Control lines that set the trim sources to other words without a new netlist."""
    try:
        level = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError):
        raise BadInput("SIGNOFF_VDDD is not set to a number; run this bench through signoff") from None
    lines = []
    for name, word in (("offset", words[0]), ("gain", words[1])):
        for bit in range(4):
            lines.append(f"alter @vtrim_{name}{bit}[dc] = {level * ((word >> bit) & 1):g}")
    return lines


def frozen_words():
    """The trim words written to trim/words.spice."""
    words = {}
    for line in (ROOT / "trim" / "words.spice").read_text().splitlines():
        parts = line.replace("=", " ").split()
        if parts[:1] == [".param"] and len(parts) == 3:
            words[parts[1]] = int(parts[2])
    try:
        return words["trim_offset_word"], words["trim_gain_word"]
    except KeyError as missing:
        raise BadInput(f"trim/words.spice has no {missing}") from None


def run(deck_text, name, folder):
    """Run one deck in folder; fail on a non-zero exit, an error in the log or a missing last line."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"{name}: running ngspice", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BadInput(f"{log}: ngspice exited with {done.returncode}")
    return check_log(log, DONE)


class Session:
    """One ngspice process in pipe mode, so that one expansion of the circuit serves many analyses.

    Each call sends control lines and an echo of a marker, and reads the output up to that
    marker. An error in the output, or ngspice ending first, raises BadInput."""

    def __init__(self, deck_text, name, folder):
        self.folder = folder
        self.count = 0
        deck = folder / f"{name}.sp"
        deck.write_text(deck_text)
        self.log = open(folder / f"{name}.log", "w")
        print(f"{name}: starting ngspice in pipe mode", flush=True)
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self(["set wr_singlescale", "set wr_vecnames", "option numdgt=10"])

    def __call__(self, lines):
        self.count += 1
        marker = f"{DONE} {self.count}"
        self.process.stdin.write("\n".join([*lines, f'echo "{marker}"']) + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise BadInput(f"ngspice ended before command {self.count} was done: {' '.join(lines)[:80]}")
            output.append(line)
            if line.strip() == marker:
                break
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        if found := LOG_ERRORS.search(text):
            raise BadInput(f"ngspice reported: {found.group(0).strip()} (command {self.count})")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def ring_transitions(path, end):
    """Inputs, the 32 ring node voltages and the transitions of the 16 folding signals in one .dc table."""
    data = read_table(path, [f"v({node.lower()})" for node in RING], end=end)
    inputs = data[next(iter(data))]
    ring = [data[f"v(r{n})"] for n in range(32)]
    signals = [[a - b for a, b in zip(ring[n], ring[n + 16])] for n in range(FOLDS)]
    found, problems = transitions(inputs, signals)
    return inputs, ring, found, problems


# Comparator offset search: rising clock edges from 5 ns, one decision every 10 ns, and the
# integrator window from 3 to 5 ns after each edge
SEARCH_PERIOD, SEARCH_FIRST_EDGE = 10e-9, 5e-9
SEARCH_SOLVER = ".option method=gear reltol=1e-4"


def offset_search_deck(title, common_modes, search_range, cycles, solver=SEARCH_SOLVER, time_step="100p", early=False):
    """Comparators on the real bias and clock driver, each driven by a successive-approximation
    search of its own offset at its own input common mode.

    After each decision a bench integrator moves that comparator's differential input against
    the decision by a halving step, so search_NAME converges on the offset of comparator NAME,
    which the deck prints as offset_NAME. The transient runs with solver and time_step, which is
    also its largest step. With early, it reads the offsets and stops as the last window closes,
    before the reset that follows."""
    stop = SEARCH_FIRST_EDGE + cycles * SEARCH_PERIOD
    lines = [f"* {title}", *header_lines(), ".param trim_offset_word=8", ".param trim_gain_word=8",
             "xbias IBIAS VBP VBPC VBCAS VBN VDDA 0 trafold_bias", "xclock CLK CLKL VDDD 0 trafold_clock_driver",
             "cwire_clock CLKL 0 570f",
             f"vwindow WINDOW 0 pulse(0 1 {SEARCH_FIRST_EDGE + 3e-9} 10p 10p 1.99n {SEARCH_PERIOD})"]
    step = f"{search_range / 2e-9}"
    for name, mode in common_modes.items():
        lines += [
            f"bsearch_{name} 0 search_{name} i={step}*pow(2, -1-floor((time-{SEARCH_FIRST_EDGE})/{SEARCH_PERIOD}))"
            f"*(v(q_{name}) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)",
            f"csearch_{name} search_{name} 0 1",
            f"rsearch_{name} search_{name} 0 1T",
            f"bplus_{name} drivep_{name} 0 v={mode:.4f}+v(search_{name})/2",
            f"bminus_{name} driven_{name} 0 v={mode:.4f}-v(search_{name})/2",
            f"rplus_{name} drivep_{name} inp_{name} 1.5k",
            f"rminus_{name} driven_{name} inn_{name} 1.5k",
            f"xcomparator_{name} inp_{name} inn_{name} CLKL q_{name} VBP VBPC VDDA VDDD 0 trafold_comparator",
            f"cload_{name} q_{name} 0 3f",
        ]
    readout = stop - 1e-9
    if early:
        # The last window closes 5.01 ns after its edge, while the clock falls.
        readout = stop - SEARCH_PERIOD + 5.02e-9
        stop = readout + 3e-11
    lines += [solver, ".control", "save " + " ".join(f"search_{name}" for name in common_modes), f"tran {time_step} {stop}"]
    lines += [f"meas tran offset_{name} find v(search_{name}) at={readout}" for name in common_modes]
    lines += [f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)
