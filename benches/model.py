#!/usr/bin/env python3
"""Real-number model at one corner"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.mismatch import CYCLES as SAMPLE_SEARCH_CYCLES  # noqa: E402
from benches.mismatch import SEARCH_RANGE as SAMPLE_SEARCH_RANGE  # noqa: E402
from benches.mismatch import SEARCH_SOLVER, SEARCH_STEP, drawn_header, netlist_with_one_class  # noqa: E402
from benches.wiring import DONE, front_end, frozen_words, header_lines, offset_search_deck, run  # noqa: E402
from measure import LSB  # noqa: E402
from measure.lags import Sine, delay_and_shift, lags  # noqa: E402
from measure.linearity import FOLDS, figures, ideal, rms_error, transitions  # noqa: E402
from measure.spectrum import coherent_bin, read_codes, sndr_db, spectrum_dbfs  # noqa: E402
from measure.table import BadInput, read_table  # noqa: E402

START, STOP, STEP = 0.68, 1.42, 0.002
TAPS = list(range(-40, 101, 4))
RING = [f"r{n}" for n in range(32)]
CONVERTER = "xconverter"
RATE, SIZE = 100e6, 4096
CENTRE, AMPLITUDE = 1.05, 0.25
# The model's static sweep covers the window that the encoder decodes, -14 to 78 LSB
SWEEP_START, SWEEP_STOP, SWEEP_STEP = 0.80 - 13.5 * LSB, 0.80 + 77.5 * LSB, 0.02 * LSB
# The lags are read over one period of the 5 MHz record's sine, after a lead-in that lets the
# ladder taps' slow recovery from the start die down. Each preamplifier output is searched for
# the crossing that follows the input within a window.
LAG_FREQUENCY = coherent_bin(5e6, RATE, SIZE) * RATE / SIZE
LAG_LEAD, LAG_WINDOW = 60e-9, 15e-9
LAG_STOP = LAG_LEAD + 1 / LAG_FREQUENCY + LAG_WINDOW
LAG_PRINT_STEP, LAG_MAX_STEP = 20e-12, 100e-12
GAIN_FREQUENCY = 10e6
COMPARATORS = [f"xfine{n}" for n in range(16)] + [f"xcoarse{i}" for i in range(3)]
LAGS = "converter_lags.txt"
RESULTS = "converter_results.txt"
# A nominal run searches one fine and one coarse comparator over a wide range, so that a
# systematic latch offset (the planted latch fault) still lands inside it. A mismatch sample
# searches all 19 over the mismatch bench's range.
SEARCH_RANGE = 0.256
SEARCH_CYCLES = 13
COARSE_TAPS = [12, 32, 52]
SEED = 1
MODEL_SOURCES = [ROOT / "model" / "trafold_model.sv", ROOT / "model" / "trafold_model_tb.sv",
                 ROOT / "model" / "trafold_sample_clock.sv", ROOT / "rtl" / "trafold_encoder.sv"]


def tap_name(tap):
    return f"tm{-tap}" if tap < 0 else f"t{tap}"


def folder_taps(j):
    """Taps of folder j's nine pairs, lowest first, and each pair's sign at the folder node."""
    first = -2 if j < 2 else -3
    return [(4 * j + 16 * i, 1 if i % 2 == 0 else -1) for i in range(first, first + 9)]


def cell_device(cell, name):
    """The w and l of one rppd instance in a cell file, so that a bench measures the drawn size."""
    path = ROOT / "cells" / f"{cell}.spice"
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if words[:1] == [name]:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" in sizes and "l" in sizes:
                return sizes["w"], sizes["l"]
    raise BadInput(f"{path}: no device {name} with w and l")


def sweep_deck(words, header=None):
    """Ladder, level shifters, bias and core alone, for the DC sweep.

    The comparators are left out. Their inputs are gates, so they draw no DC current, and the
    sweep is the same to 1 nV without them in a sixth of the time."""
    load_w, load_l = cell_device("trafold_core", "xload0")
    segment_w, segment_l = cell_device("trafold_core", "xring0")
    header = header_lines() if header is None else header
    lines = ["* Trafold model parameters, front end at DC", *header, *front_end(words),
             "vinput vin_src 0 dc 1.05", "rinput vin_src VIN 50"]

    # one load and one ring segment alone, 100 mV across each near the ring common mode
    lines += ["vload_top load_top 0 1.0", "vload_bottom load_bottom 0 0.9",
              f"xsample_load load_top load_bottom 0 rppd w={load_w} l={load_l} b=0",
              "vsegment_top segment_top 0 1.0", "vsegment_bottom segment_bottom 0 0.9",
              f"xsample_segment segment_top segment_bottom 0 rppd w={segment_w} l={segment_l} b=0"]

    ring = " ".join(f"v({node})" for node in RING)
    taps = " ".join(f"v({tap_name(tap)})" for tap in TAPS)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"dc vinput {START} {STOP} {STEP}",
              f"wrdata converter_sweep.txt {ring} {taps} i(vload_top) i(vsegment_top)",
              f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def converter_deck(words, header=None):
    """Whole analog converter with the clock held low: a sine for the lags, then the AC gains and the noise.

    The comparators stay on the ring and the coarse inputs, so that every run sees their load,
    and each lag is read at a preamplifier output, which is what its latch samples. The results
    go to their own files, because ngspice's notes on stderr can land in the middle of a line of
    the log."""
    base = header_lines() if header is None else header
    lines = ["* Trafold model parameters, converter with the clock held low", *base[:3], ".option klu",
             f'.include "{ROOT}/cells/trafold_analog.spice"',
             f".param trim_offset_word={words[0]}", f".param trim_gain_word={words[1]}",
             f"vinput vin_src 0 dc {CENTRE} ac 1 sin({CENTRE} {AMPLITUDE} {LAG_FREQUENCY:.9e} 0 0 0)",
             "rinput vin_src VIN 50",
             f"{CONVERTER} VIN VREFP VREFN IBIAS CLK TRIM_OFFSET0 TRIM_OFFSET1 TRIM_OFFSET2 TRIM_OFFSET3",
             "+ TRIM_GAIN0 TRIM_GAIN1 TRIM_GAIN2 TRIM_GAIN3",
             "+ " + " ".join(f"FINE{n}" for n in range(16)) + " COARSE0 COARSE1 COARSE2 VDDA VDDD 0 trafold_analog"]
    lines += [f"cload_fine{n} FINE{n} 0 3f" for n in range(16)]
    lines += [f"cload_coarse{n} COARSE{n} 0 3f" for n in range(3)]

    # Pull every set-reset latch output low for 0.5 ns from 0.1 ns. With the clock held low the
    # operating point finds each of the nineteen latches at its metastable point, from which
    # they would all resolve together in the first nanoseconds, an event on which ngspice's time
    # step can collapse. The kick gives each latch its state long before the lead-in ends; the
    # preamplifier outputs read after the lead-in move by under 0.1 uV with it (tt).
    lines += [f"ikick_{name[1:]} {name[1:].upper()} 0 pulse(0 50u 0.1n 50p 50p 0.5n 1)" for name in COMPARATORS]

    outputs = " ".join(f"v({CONVERTER}.{name}.outp) v({CONVERTER}.{name}.outn)" for name in COMPARATORS)
    fine = f"v({CONVERTER}.xfine0.outp, {CONVERTER}.xfine0.outn)"
    coarse = f"v({CONVERTER}.xcoarse1.outp, {CONVERTER}.xcoarse1.outn)"
    lines += [".control", "option numdgt=10", "set wr_singlescale", "set wr_vecnames",
              f"save {outputs}"]

    # one period of the sine after the lead-in, with the clock held low
    # The save list is dropped after it, because the noise runs need their own vectors.
    lines += ["alter @vclock[pulse] = [ 0 0 4.95n 100p 100p 4.9n 10n ]",
              f"tran {LAG_PRINT_STEP:g} {LAG_STOP:.6e} 0 {LAG_MAX_STEP:g}", f"wrdata {LAGS} {outputs}", "delete all"]

    # preamplifier gains at AC at the crossing of signal 0 (transition 32), where fine comparator 0
    # and coarse comparator 1 are both at balance
    lines += ["option reltol=1e-5", f"alter vinput dc = {ideal(32):.6f}", f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
              f"let signal0 = v({CONVERTER}.r0) - v({CONVERTER}.r16)", f"let fine_out = {fine}",
              f"let coarse_in = v({CONVERTER}.vinc1)", f"let coarse_out = {coarse}",
              f"print mag(signal0) mag(fine_out) mag(coarse_in) mag(coarse_out) > {RESULTS}"]

    # noise at a fine and a coarse preamplifier output, both at balance
    # KLU gives wrong .noise results, so the noise runs go back to Sparse.
    lines += ["option sparse",
              f"noise {fine} vinput dec 20 1e3 1e11", f"print onoise_total >> {RESULTS}",
              f"noise {coarse} vinput dec 20 1e3 1e11", f"print onoise_total >> {RESULTS}",
              f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def transition_lags(path, transistor, taps):
    """Delay and shift of every transition 1 to 63 at its fine preamplifier, and of each coarse
    comparator, from the sine transient, with the static levels of the transitions and taps."""
    columns = [f"v({CONVERTER}.{name}.out{side})" for name in COMPARATORS for side in "pn"]
    data = read_table(path, columns, end=LAG_STOP)
    times = data[next(iter(data))]
    sine = Sine(CENTRE, AMPLITUDE, LAG_FREQUENCY)

    # The preamplifier inverts, so its output's sign is that of outn - outp.
    def output(name):
        return [n - p for p, n in zip(data[f"v({CONVERTER}.{name}.outp)"], data[f"v({CONVERTER}.{name}.outn)"])]

    start, stop = LAG_LEAD, LAG_LEAD + 1 / LAG_FREQUENCY
    fine = [output(f"xfine{n}") for n in range(FOLDS)]
    delays, shifts = {}, {}
    for k in range(1, 64):
        n = k % FOLDS
        sign = 1 if (k - n) % (2 * FOLDS) == 0 else -1
        found = lags(times, fine[n], transistor[k], sine, start, stop, sign, LAG_WINDOW)
        delays[k], shifts[k] = delay_and_shift(found[1][0], found[-1][0], sine.slope(transistor[k]))
    coarse_delays, coarse_shifts = [], []
    for i, tap in enumerate(COARSE_TAPS):
        found = lags(times, output(f"xcoarse{i}"), taps[tap], sine, start, stop, 1, LAG_WINDOW)
        delay, shift = delay_and_shift(found[1][0], found[-1][0], sine.slope(taps[tap]))
        coarse_delays.append(delay)
        coarse_shifts.append(shift)
    return {"delays": delays, "shifts": shifts, "coarse_delays": coarse_delays, "coarse_shifts": coarse_shifts}


def printed(log, name):
    """Every value printed as 'name = value' in an ngspice log, in order."""
    values = []
    for line in log.splitlines():
        found = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line, re.I)
        if found:
            try:
                value = float(found.group(1).rstrip(","))
            except ValueError:
                raise BadInput(f"garbled value in: {line.strip()}") from None
            if not math.isfinite(value):
                raise BadInput(f"{name} is not finite: {line.strip()}")
            values.append(value)
    return values


def one_printed(log, name, count=1):
    values = printed(log, name)
    if len(values) != count:
        raise BadInput(f"the log prints {name} {len(values)} times, not {count}")
    return values


def ring_weights(ratio):
    """Differential ring signal n for a unit folder signal at folder j, in units of the load.

    The half circuit is 16 nodes with one segment between neighbours, closing from node 15
    onto the inverted node 0, and a load on every fourth node. ratio is segment over load."""
    size = 16
    conductance = numpy.zeros((size, size))
    for n in range(size):
        following = (n + 1) % size
        sign = -1.0 if n == size - 1 else 1.0
        conductance[n, n] += 1 / ratio
        conductance[following, following] += 1 / ratio
        conductance[n, following] -= sign / ratio
        conductance[following, n] -= sign / ratio
    currents = numpy.zeros((size, 4))
    for j in range(4):
        conductance[4 * j, 4 * j] += 1.0
        currents[4 * j, j] = 1.0
    return numpy.linalg.solve(conductance, currents)


def fit_folder(inputs, target, pairs, levels):
    """Fit gain, width and each pair's offset of gain * sum(sign * tanh((v - tap - offset) / width)).

    A pair whose tap lies outside the sweep is held at its tap by a strong pull of its offset
    towards zero, and every other offset by a weak one. The pulls enter as extra residuals."""
    inputs, target = numpy.asarray(inputs, float), numpy.asarray(target, float)
    taps = numpy.array([levels[tap] for tap, _ in pairs])
    signs = numpy.array([sign for _, sign in pairs], float)
    inside = (taps >= inputs[0]) & (taps <= inputs[-1])
    pulls = numpy.sqrt(numpy.where(inside, 1e-3, 1e3))
    count, points = len(pairs), len(inputs)

    def shape(parameters):
        width, offsets = parameters[1], parameters[2:]
        u = (inputs[:, None] - taps - offsets) / width
        return u, numpy.tanh(u)

    def residuals(parameters):
        _, t = shape(parameters)
        return numpy.concatenate([parameters[0] * (t @ signs) - target, pulls * parameters[2:]])

    def jacobian(parameters):
        gain, width = parameters[0], parameters[1]
        u, t = shape(parameters)
        slope = signs * (1 - t * t)
        rows = numpy.zeros((points + count, 2 + count))
        rows[:points, 0] = t @ signs
        rows[:points, 1] = -gain * (slope * u).sum(axis=1) / width
        rows[:points, 2:] = -gain * slope / width
        rows[points:, 2:] = numpy.diag(pulls)
        return rows

    # Keep the width positive, since a negative width with a negative gain is the same curve.
    start = numpy.concatenate([[numpy.abs(target).max(), 0.08], numpy.zeros(count)])
    lower = numpy.full(2 + count, -numpy.inf)
    lower[1] = 1e-6
    result = least_squares(residuals, start, jac=jacobian, bounds=(lower, numpy.inf), method="trf",
                           x_scale="jac", ftol=1e-14, xtol=1e-14, gtol=1e-14, max_nfev=2000)
    if result.status <= 0 or not numpy.all(numpy.isfinite(result.x)):
        raise BadInput(f"the folder fit did not converge: {result.message}")
    rms = math.sqrt(float(numpy.mean(result.fun[:points] ** 2)))
    return [float(value) for value in result.x], rms


def converter_parameters(folder, words, header=None, converter_header=None):
    """Taps, folders, ring weights, lags and noise from the sweep and converter decks."""
    run(sweep_deck(words, header), "sweep", folder)
    columns = [f"v({node})" for node in RING] + [f"v({tap_name(tap)})" for tap in TAPS]
    data = read_table(folder / "converter_sweep.txt", columns + ["i(vload_top)", "i(vsegment_top)"], end=STOP)
    inputs = data[next(iter(data))]
    ring = [data[f"v({node})"] for node in RING]
    signals = [[a - b for a, b in zip(ring[n], ring[n + 16])] for n in range(FOLDS)]
    levels = {tap: data[f"v({tap_name(tap)})"][0] for tap in TAPS}
    load_current, segment_current = data["i(vload_top)"][0], data["i(vsegment_top)"][0]
    if load_current >= 0 or segment_current >= 0:
        raise BadInput("the sample load or segment carries no current")
    ratio = load_current / segment_current

    # transistor transitions of the same sweep
    found, problems = transitions(inputs, signals)
    for problem in problems:
        print(f"model: transistor sweep: {problem}")
    transistor = {k: level for k, (level, _) in found.items()}
    slopes = {k: slope for k, (_, slope) in found.items()}

    # folder signals behind the ring, then the pairs of each folder
    weights = ring_weights(ratio)
    behind = numpy.linalg.solve(weights[0::4], numpy.array([signals[4 * j] for j in range(4)]))
    fits = []
    for j in range(4):
        parameters, rms = fit_folder(inputs, behind[j], folder_taps(j), levels)
        print(f"model: folder {j} gain {parameters[0] * 1e3:.2f} mV, width {parameters[1] * 1e3:.2f} mV, "
              f"fit residual {rms * 1e3:.3f} mV RMS", flush=True)
        fits.append(parameters)

    # lags of the sine, preamplifier gains and noise
    missing = [k for k in range(1, 64) if k not in transistor]
    if missing:
        raise BadInput(f"the transistor sweep has no transition {', '.join(map(str, missing[:8]))}")
    run(converter_deck(words, converter_header), "converter", folder)
    timing = transition_lags(folder / LAGS, transistor, levels)
    path = folder / RESULTS
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    results = path.read_text()
    fine_gain = one_printed(results, "mag(fine_out)")[0] / one_printed(results, "mag(signal0)")[0]
    coarse_gain = one_printed(results, "mag(coarse_out)")[0] / one_printed(results, "mag(coarse_in)")[0]
    noise_fine_out, noise_coarse_out = one_printed(results, "onoise_total", 2)

    middle = min(range(len(inputs)), key=lambda i: abs(inputs[i] - ideal(32)))
    return {
        "inputs": inputs, "signals": signals, "transistor": transistor, "slopes": slopes, "levels": levels,
        "ratio": ratio, "weights": weights, "fits": fits, **timing,
        "fine_gain": fine_gain, "coarse_gain": coarse_gain,
        "noise_fine": noise_fine_out / fine_gain, "noise_coarse": noise_coarse_out / coarse_gain,
        "ring_mode": sum(ring[n][middle] for n in range(32)) / 32, "tap_32": levels[32],
    }


def headers(folder, seed):
    """Header lines of the sweep and of the converter deck, both None in a nominal run.

    A sample sweeps the core split as drawn, so that every drawn instance has its own draw. Its
    converter deck runs with every device's mismatch off, because with mismatch it took about
    3.5 CPU-minutes instead of 50 s, while the delays moved by at most 0.2 % and the noise
    estimate by 1.5 % (sample 1 at tt)."""
    if seed is None:
        return None, None
    base = header_lines()
    path = folder / "cells_no_mismatch.spice"
    path.write_text(netlist_with_one_class(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "none"))
    return drawn_header(folder), [base[0], f'.include "{path}"', *base[2:]]


def sample_seed():
    """The mismatch sample that signoff runs, or None for a nominal corner run."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if text in ("", "0"):
        return None
    if not text.isdigit():
        raise BadInput(f"SIGNOFF_SEED is {text!r}, not a sample number")
    return int(text)


def searched_offsets(log, names, search_range):
    """The offset that the search deck printed for each comparator name, checked against its range."""
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) < 3 or not words[0].startswith("offset_") or words[1] != "=":
            continue
        name = words[0][len("offset_"):]
        if name not in names:
            raise BadInput(f"offset of an unknown comparator: {line.strip()}")
        if name in found:
            raise BadInput(f"comparator {name}'s offset is printed twice")
        try:
            value = float(words[2])
        except ValueError:
            raise BadInput(f"garbled offset line: {line.strip()}") from None
        if not math.isfinite(value) or abs(value) >= search_range * 0.99:
            raise BadInput(f"comparator {name}: offset {value} lies at the edge of the search range")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BadInput(f"the offset run gave no offset for comparator {', '.join(missing)}")
    return found


def latch_offsets(folder, converter, seed):
    """Offsets of the 16 fine and 3 coarse comparators, referred to their inputs.

    A nominal run searches one of each and gives its offset to every copy. A mismatch sample
    searches all 19, the fine ones named as in the mismatch bench, so that the fine draws can
    be compared with that bench's sample of the same seed."""
    if seed is None:
        modes = {"fine": converter["ring_mode"], "coarse": converter["tap_32"]}
        search_range, cycles = SEARCH_RANGE, SEARCH_CYCLES
        title = "Trafold model parameters, latch offsets"
    else:
        modes = {str(n): converter["ring_mode"] for n in range(FOLDS)}
        modes |= {f"coarse{i}": converter["levels"][tap] for i, tap in enumerate(COARSE_TAPS)}
        search_range, cycles = SAMPLE_SEARCH_RANGE, SAMPLE_SEARCH_CYCLES
        title = f"Trafold model parameters, latch offsets of mismatch sample {seed}"
    deck = offset_search_deck(title, modes, search_range, cycles, SEARCH_SOLVER, SEARCH_STEP, early=True)
    found = searched_offsets(run(deck, "offsets", folder), list(modes), search_range)
    if seed is None:
        return {"fine": [found["fine"]] * FOLDS, "coarse": [found["coarse"]] * len(COARSE_TAPS)}
    return {"fine": [found[str(n)] for n in range(FOLDS)],
            "coarse": [found[f"coarse{i}"] for i in range(len(COARSE_TAPS))]}


def parameter_lines(converter, offsets, corner, seed):
    """The model's parameter file as lines."""
    if len(offsets["fine"]) != FOLDS or len(offsets["coarse"]) != len(COARSE_TAPS):
        raise BadInput(f"{len(offsets['fine'])} fine and {len(offsets['coarse'])} coarse offsets, "
                       f"not {FOLDS} and {len(COARSE_TAPS)}")
    draw = "nominal, no mismatch" if seed is None else f"mismatch sample {seed}"
    lines = [f"# Generated by benches/model.py at corner {corner} ({draw}): Trafold model parameters",
             "# Every value but the seed comes from this run's block simulations. The noise is an estimate",
             "# from .noise with the clock held low, because ngspice has no periodic noise analysis.",
             "# name index value"]
    for t, tap in enumerate(TAPS):
        lines.append(f"tap_level {t} {converter['levels'][tap]:.9f}")
    offsets_by_tap = {}
    for j, parameters in enumerate(converter["fits"]):
        for (tap, _), offset in zip(folder_taps(j), parameters[2:]):
            offsets_by_tap[tap] = offset
    for t, tap in enumerate(TAPS):
        lines.append(f"pair_offset {t} {offsets_by_tap[tap]:.9f}")
    for j, parameters in enumerate(converter["fits"]):
        lines.append(f"width {j} {parameters[1]:.9f}")
    for j, parameters in enumerate(converter["fits"]):
        lines.append(f"folder_gain {j} {parameters[0]:.9f}")
    for n in range(FOLDS):
        for j in range(4):
            lines.append(f"ring_weight {4 * n + j} {converter['weights'][n][j]:.9f}")
    for k in range(1, 64):
        lines.append(f"transition_delay {k} {converter['delays'][k]:.6e}")
    for k in range(1, 64):
        lines.append(f"transition_shift {k} {converter['shifts'][k]:.6e}")
    for i, delay in enumerate(converter["coarse_delays"]):
        lines.append(f"coarse_delay {i} {delay:.6e}")
    for i, shift in enumerate(converter["coarse_shifts"]):
        lines.append(f"coarse_shift {i} {shift:.6e}")
    for n, value in enumerate(offsets["fine"]):
        lines.append(f"latch_offset_fine {n} {value:.9f}")
    for i, value in enumerate(offsets["coarse"]):
        lines.append(f"latch_offset_coarse {i} {value:.9f}")
    lines.append(f"noise_fine 0 {converter['noise_fine']:.6e}")
    lines.append(f"noise_coarse 0 {converter['noise_coarse']:.6e}")
    lines.append(f"seed 0 {SEED}")
    return lines


def sample_levels(transistor, slopes, fine_offsets):
    """Transition levels of a sample with each fine comparator's offset over its signal's slope."""
    return {k: level + fine_offsets[k % FOLDS] / slopes[k] for k, level in transistor.items()}


def runtime_sources(classes):
    """Verilator runtime files that a model needs, from its generated _classes.mk."""
    text = classes.replace("\\\n", " ")
    names = []
    for kind in ("VM_GLOBAL_FAST", "VM_GLOBAL_SLOW"):
        for found in re.finditer(rf"^{kind}\s*\+=(.*)$", text, re.M):
            names += found.group(1).split()
    if "verilated" not in names:
        raise BadInput("the Verilator class list names no runtime library")
    return names


def build_model(folder):
    """Compile the model and its testbench with Verilator, on one job.

    The runtime library is compiled as one file without optimisation. That cuts the build from
    about 26 to 15 CPU seconds and leaves every code the model writes the same."""
    build = folder / "model_build"
    log = folder / "verilator.log"
    print("model: compiling the model with Verilator", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["verilator", "--cc", "--exe", "--main", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
                               "-Wno-style", "--top-module", "trafold_model_tb", "--Mdir", str(build),
                               "-o", "trafold_model", *map(str, MODEL_SOURCES)],
                              cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        classes = build / "Vtrafold_model_tb_classes.mk"
        if done.returncode == 0 and classes.is_file():
            runtime = runtime_sources(classes.read_text())
            (build / "verilated_runtime.cpp").write_text("".join(f'#include "{name}.cpp"\n' for name in runtime))
            done = subprocess.run(["make", "-C", str(build), "-f", "Vtrafold_model_tb.mk", "-j", "1", "OPT_GLOBAL=-O0",
                                   "VM_GLOBAL_FAST=verilated_runtime", "VM_GLOBAL_SLOW="],
                                  stdout=stream, stderr=subprocess.STDOUT)
    binary = build / "trafold_model"
    if done.returncode != 0 or not binary.is_file():
        raise BadInput(f"{log}: Verilator failed with exit {done.returncode}")
    return binary


def run_model(binary, folder, name, arguments):
    log = folder / f"{name}.log"
    print(f"model: {name}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run([str(binary), f"+params={folder / 'parameters.txt'}", f"+out={folder / name}.txt",
                               *arguments], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "done" not in text:
        raise BadInput(f"{log}: the model run {name} failed with exit {done.returncode}")
    return folder / f"{name}.txt"


def model_transitions(path):
    """Transition levels of a static sweep and the number of steps where the code falls.

    Transition k lies half-way between the two inputs of the last step where the code rises
    from below k to k or above, which is the only such step where the code does not fall back."""
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            rows.append((float(words[0]), int(words[1])))
        except ValueError:
            raise BadInput(f"{path}:{number}: unreadable line {line!r}") from None
    if len(rows) < 100:
        raise BadInput(f"{path}: {len(rows)} points, too few for a sweep")
    levels, falls = {}, 0
    for (before, low), (after, high) in zip(rows, rows[1:]):
        falls += high < low
        for k in range(low + 1, high + 1):
            levels[k] = (before + after) / 2
    return levels, falls


def sine_sndr(binary, folder, frequency_name, frequency):
    cycles = coherent_bin(frequency, RATE, SIZE)
    exact = cycles * RATE / SIZE
    path = run_model(binary, folder, f"sine_{frequency_name}", ["+mode=sine", f"+frequency={exact:.9e}",
                                                                f"+amplitude={AMPLITUDE}", f"+centre={CENTRE}",
                                                                f"+samples={SIZE}"])
    codes = read_codes(path, SIZE)
    return sndr_db(codes, cycles), codes, cycles


def model_parameters(folder, corner, seed):
    """Run the block simulations at the corner and write the model's parameters.txt in folder."""
    words = frozen_words()
    converter = converter_parameters(folder, words, *headers(folder, seed))
    offsets = latch_offsets(folder, converter, seed)
    (folder / "parameters.txt").write_text("\n".join(parameter_lines(converter, offsets, corner, seed)) + "\n")
    return words, converter, offsets


def cpu_seconds():
    """CPU time of this bench and every process it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        seed = sample_seed()
        print(f"model: {'nominal run' if seed is None else f'mismatch sample {seed}'} at corner {corner}", flush=True)
        words, converter, offsets = model_parameters(folder, corner, seed)
        binary = build_model(folder)
        sndr_5, codes_5, bin_5 = sine_sndr(binary, folder, "5mhz", 5e6)
        sndr_20, _, _ = sine_sndr(binary, folder, "20mhz", 20e6)
        model, falls = model_transitions(run_model(binary, folder, "model_sweep",
                                                   ["+mode=sweep", "+static", f"+start={SWEEP_START}",
                                                    f"+stop={SWEEP_STOP}", f"+step={SWEEP_STEP:.9e}"]))
    except BadInput as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # spectrum of the 5 MHz record for the datasheet
    dbfs = spectrum_dbfs([float(code) for code in codes_5], 32.0)
    lines = ["# frequency_hz dbfs"] + [f"{k * RATE / SIZE:.1f} {value:.3f}" for k, value in enumerate(dbfs)]
    (folder / "spectrum_5mhz.txt").write_text("\n".join(lines) + "\n")

    print(f"model: frozen words offset {words[0]}, gain {words[1]}")
    print(f"model: ring segment over load {converter['ratio']:.4f}")
    delays = [converter["delays"][k] * 1e9 for k in range(1, 64)]
    shifts = [converter["shifts"][k] / LSB for k in range(1, 64)]
    print("model: transition delays " + " ".join(f"{value:.3f}" for value in delays) + " ns")
    print("model: transition shifts " + " ".join(f"{value:+.3f}" for value in shifts) + " LSB")
    print("model: coarse delays " + " ".join(f"{value * 1e9:.3f}" for value in converter["coarse_delays"])
          + " ns, shifts " + " ".join(f"{value / LSB:+.3f}" for value in converter["coarse_shifts"]) + " LSB")
    print(f"model: preamplifier gain {converter['fine_gain']:.3f} fine, {converter['coarse_gain']:.3f} coarse")
    if seed is None:
        print(f"model: latch offsets {offsets['fine'][0] * 1e6:.1f} uV fine, {offsets['coarse'][0] * 1e6:.1f} uV coarse "
              "(no mismatch)")
    else:
        print(f"model: fine comparator offsets {' '.join(f'{value * 1e3:.3f}' for value in offsets['fine'])} mV")
        print(f"model: coarse comparator offsets {' '.join(f'{value * 1e3:.3f}' for value in offsets['coarse'])} mV")
    print(f"model: signal bin {bin_5}")
    print(f"sndr_5mhz_db = {sndr_5:.4f}")
    print(f"sndr_20mhz_db = {sndr_20:.4f}")
    print(f"fine_delay_max_ns = {max(delays):.4f}")
    print(f"fine_delay_spread_ns = {float(numpy.std(delays)):.4f}")
    print(f"coarse_delay_ns = {float(numpy.mean(converter['coarse_delays'])) * 1e9:.4f}")
    slope = abs(converter["slopes"][32])
    print(f"noise_estimate_input_uv = {converter['noise_fine'] / slope * 1e6:.3f}")
    print("model: noise_estimate_input_uv is an estimate from .noise with the clock held low, because ngspice "
          "has no periodic noise analysis")

    # INL of the model's codes against the transistor crossings of the same .dc sweep
    if falls:
        print(f"model: the model's code falls back at {falls} steps of its static sweep")
    transistor = converter["transistor"]
    missing = [k for k in range(1, 64) if k not in model or k not in transistor]
    if missing:
        print(f"model: transitions {missing[:8]} are missing from the model or the transistor sweep, "
              "so the INL difference cannot be made", file=sys.stderr)
        return 1
    difference = {k: (model[k] - transistor[k]) / LSB for k in range(1, 64)}
    worst = max(difference, key=lambda k: abs(difference[k]))
    print(f"model: worst INL difference at transition {worst}")
    print(f"inl_difference_lsb = {abs(difference[worst]):.4f}")
    print(f"model_inl_lsb = {figures(model)['inl_max_lsb']:.4f}")
    print(f"model_dnl_lsb = {figures(model)['dnl_max_lsb']:.4f}")
    print(f"transistor_inl_lsb = {figures(transistor)['inl_max_lsb']:.4f}")

    # the sample's own transitions, folder crossings plus comparator offsets, as the mismatch bench takes them
    if seed is not None:
        levels = sample_levels(transistor, converter["slopes"], offsets["fine"])
        print(f"sample_model_difference_lsb = {max(abs(model[k] - levels[k]) / LSB for k in range(1, 64)):.4f}")
        fine_rms = math.sqrt(sum(value * value for value in offsets["fine"]) / FOLDS)
        print(f"transition_error_rms_lsb = {rms_error(levels):.6g}")
        print(f"folder_error_rms_lsb = {rms_error(transistor):.6g}")
        print(f"comparator_offset_rms_mv = {fine_rms * 1e3:.6g}")
        print(f"coarse_offset_max_mv = {max(abs(value) for value in offsets['coarse']) * 1e3:.6g}")
    print(f"model: {cpu_seconds():.1f} CPU-seconds in this run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
