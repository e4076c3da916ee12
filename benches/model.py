#!/usr/bin/env python3
"""Real-number model at one corner"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.wiring import DONE, front_end, frozen_words, header_lines, offset_search_deck, run  # noqa: E402
from measure import LSB  # noqa: E402
from measure.linearity import FOLDS, figures, ideal, transitions  # noqa: E402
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
# Phase delays are read at 10 MHz, where every pole of the fine and coarse paths is still
# far off, so the phase over the angular frequency is the sum of their time constants.
DELAY_FREQUENCY = 10e6
RESULTS = "converter_results.txt"
SEARCH_RANGE = 0.256
SEARCH_CYCLES = 13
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


def sweep_deck(words):
    """Ladder, level shifters, bias and core alone, for the DC sweep.

    The comparators are left out. Their inputs are gates, so they draw no DC current, and the
    sweep is the same to 1 nV without them in a sixth of the time."""
    load_w, load_l = cell_device("trafold_core", "xload0")
    segment_w, segment_l = cell_device("trafold_core", "xring0")
    lines = ["* Trafold model parameters, front end at DC", *header_lines(), *front_end(words),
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


def converter_deck(words):
    """Whole analog converter with the clock held low, for the AC runs and the noise.

    The comparators stay on the ring and the coarse inputs, so that the AC runs see their load.
    The results go to their own file, because ngspice's notes on stderr can land in the middle
    of a line of the log."""
    base = header_lines()
    lines = ["* Trafold model parameters, converter at AC and noise", *base[:3], ".option reltol=1e-5 klu",
             f'.include "{ROOT}/cells/trafold_analog.spice"',
             f".param trim_offset_word={words[0]}", f".param trim_gain_word={words[1]}",
             "vinput vin_src 0 dc 1.05 ac 1", "rinput vin_src VIN 50",
             f"{CONVERTER} VIN VREFP VREFN IBIAS CLK TRIM_OFFSET0 TRIM_OFFSET1 TRIM_OFFSET2 TRIM_OFFSET3",
             "+ TRIM_GAIN0 TRIM_GAIN1 TRIM_GAIN2 TRIM_GAIN3",
             "+ " + " ".join(f"FINE{n}" for n in range(16)) + " COARSE0 COARSE1 COARSE2 VDDA VDDD 0 trafold_analog"]
    lines += [f"cload_fine{n} FINE{n} 0 3f" for n in range(16)]
    lines += [f"cload_coarse{n} COARSE{n} 0 3f" for n in range(3)]

    fine = f"v({CONVERTER}.xfine0.outp, {CONVERTER}.xfine0.outn)"
    coarse = f"v({CONVERTER}.xcoarse1.outp, {CONVERTER}.xcoarse1.outn)"
    ac = f"ac lin 1 {DELAY_FREQUENCY:g} {DELAY_FREQUENCY:g}"
    signals = [f"let signal{m} = v({CONVERTER}.r{m}) - v({CONVERTER}.r{m + 16})" for m in range(4)]
    lines += [".control", "option numdgt=10"]

    # AC at the crossing of signal 0 (transition 32), where fine comparator 0 and coarse comparator 1
    # are both at balance
    lines += [f"alter vinput dc = {ideal(32):.6f}", ac, signals[0],
              f"print mag(v(vin)) ph(v(vin)) mag(signal0) ph(signal0) > {RESULTS}",
              f"let fine_out = {fine}", f"let coarse_in = v({CONVERTER}.vinc1)", f"let coarse_out = {coarse}",
              f"print mag(fine_out) mag(coarse_in) ph(coarse_in) mag(coarse_out) >> {RESULTS}"]

    # AC for signals 1 to 3 at one operating point halfway between their crossings
    # Every analysis solves its operating point from scratch, in about 830 Newton iterations, so the
    # three share one. Their delays come out within 0.2 % of those at their own crossings, which
    # moves the SNDR by less than 0.02 dB.
    lines += [f"alter vinput dc = {(ideal(33) + ideal(34)) / 2:.6f}", ac, *signals[1:],
              f"print mag(v(vin)) ph(v(vin)) mag(signal1) ph(signal1) mag(signal2) ph(signal2) mag(signal3) ph(signal3)"
              f" >> {RESULTS}"]

    # noise at a fine and a coarse preamplifier output, both at balance
    # KLU gives wrong .noise results, so the noise runs go back to Sparse.
    lines += ["option sparse", f"alter vinput dc = {ideal(32):.6f}",
              f"noise {fine} vinput dec 20 1e3 1e11", f"print onoise_total >> {RESULTS}",
              f"noise {coarse} vinput dec 20 1e3 1e11", f"print onoise_total >> {RESULTS}",
              f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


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


def phase_delay(phase_out, phase_in):
    """Delay in seconds from two phases in radians at DELAY_FREQUENCY."""
    lag = phase_in - phase_out
    lag = (lag + math.pi) % (2 * math.pi) - math.pi
    if lag <= 0:
        raise BadInput(f"a path leads its input by {-lag:.4g} rad at {DELAY_FREQUENCY:g} Hz")
    return lag / (2 * math.pi * DELAY_FREQUENCY)


def ring_weights(ratio):
    """Differential ring signal n for a unit folder signal at folder j, in units of the load.

    The half circuit is 16 nodes with one segment between neighbours, closing from node 15
    onto the inverted node 0, and a load on every fourth node. ratio is segment over load."""
    size = 16
    conductance = [[0.0] * size for _ in range(size)]
    for n in range(size):
        following = (n + 1) % size
        sign = -1.0 if n == size - 1 else 1.0
        conductance[n][n] += 1 / ratio
        conductance[following][following] += 1 / ratio
        conductance[n][following] -= sign / ratio
        conductance[following][n] -= sign / ratio
    for j in range(4):
        conductance[4 * j][4 * j] += 1.0
    weights = [[0.0] * 4 for _ in range(size)]
    for j in range(4):
        current = [0.0] * size
        current[4 * j] = 1.0
        voltages = solve(conductance, current)
        for n in range(size):
            weights[n][j] = voltages[n]
    return weights


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise BadInput("singular system in the parameter fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(size):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                if factor:
                    rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def fit_folder(inputs, target, pairs, levels, iterations=200):
    """Fit gain, width and each pair's offset of gain * sum(sign * tanh((v - tap - offset) / width)).

    Levenberg-Marquardt. A pair whose tap lies outside the sweep is held at its tap by a
    strong pull of its offset towards zero, and every other offset by a weak one."""
    count = len(pairs)
    swing = max(abs(value) for value in target)
    parameters = [swing, 0.08] + [0.0] * count
    damping = 1e-3
    pulls = [1e-3 if inputs[0] <= levels[tap] <= inputs[-1] else 1e3 for tap, _ in pairs]

    def residuals(p):
        gain, width = p[0], p[1]
        result = []
        for v, value in zip(inputs, target):
            total = sum(sign * math.tanh((v - levels[tap] - offset) / width)
                        for (tap, sign), offset in zip(pairs, p[2:]))
            result.append(gain * total - value)
        return result

    def cost(p):
        return sum(r * r for r in residuals(p)) + sum(pull * o * o for pull, o in zip(pulls, p[2:]))

    current = cost(parameters)
    for _ in range(iterations):
        gain, width = parameters[0], parameters[1]
        size = 2 + count
        normal = [[0.0] * size for _ in range(size)]
        gradient = [0.0] * size
        for v, value, residual in zip(inputs, target, residuals(parameters)):
            row = [0.0] * size
            for index, ((tap, sign), offset) in enumerate(zip(pairs, parameters[2:])):
                u = (v - levels[tap] - offset) / width
                t = math.tanh(u)
                slope = 1 - t * t
                row[0] += sign * t
                row[1] += -gain * sign * slope * u / width
                row[2 + index] = -gain * sign * slope / width
            for a in range(size):
                gradient[a] += row[a] * residual
                for b in range(size):
                    normal[a][b] += row[a] * row[b]
        for index in range(count):
            normal[2 + index][2 + index] += pulls[index]
            gradient[2 + index] += pulls[index] * parameters[2 + index]
        improved = False
        for _ in range(10):
            damped = [[normal[a][b] * (1 + damping if a == b else 1) for b in range(size)] for a in range(size)]
            change = solve(damped, [-g for g in gradient])
            trial = [p + c for p, c in zip(parameters, change)]
            if trial[1] > 0 and (trial_cost := cost(trial)) < current:
                settled = current - trial_cost < 1e-12 * current
                parameters, current = trial, trial_cost
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 10
        if not improved or settled:
            break
    rms = math.sqrt(sum(r * r for r in residuals(parameters)) / len(inputs))
    return parameters, rms


def converter_parameters(folder, words):
    """Taps, folders, ring weights, delays and noise from the sweep and converter decks."""
    run(sweep_deck(words), "sweep", folder)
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
    folder_nodes = [[weights[4 * j][k] for k in range(4)] for j in range(4)]
    behind = [[0.0] * len(inputs) for _ in range(4)]
    for i in range(len(inputs)):
        values = solve(folder_nodes, [signals[4 * j][i] for j in range(4)])
        for j in range(4):
            behind[j][i] = values[j]
    fits = []
    for j in range(4):
        parameters, rms = fit_folder(inputs, behind[j], folder_taps(j), levels)
        print(f"model: folder {j} gain {parameters[0] * 1e3:.2f} mV, width {parameters[1] * 1e3:.2f} mV, "
              f"fit residual {rms * 1e3:.3f} mV RMS", flush=True)
        fits.append(parameters)

    # delays at 10 MHz and the preamplifier gains
    run(converter_deck(words), "converter", folder)
    path = folder / RESULTS
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    results = path.read_text()
    input_phase = one_printed(results, "ph(v(vin))", 2)
    delays = [phase_delay(one_printed(results, f"ph(signal{m})")[0], input_phase[0 if m == 0 else 1]) for m in range(4)]
    coarse_delay = phase_delay(one_printed(results, "ph(coarse_in)")[0], input_phase[0])
    fine_gain = one_printed(results, "mag(fine_out)")[0] / one_printed(results, "mag(signal0)")[0]
    coarse_gain = one_printed(results, "mag(coarse_out)")[0] / one_printed(results, "mag(coarse_in)")[0]
    noise_fine_out, noise_coarse_out = one_printed(results, "onoise_total", 2)

    middle = min(range(len(inputs)), key=lambda i: abs(inputs[i] - ideal(32)))
    return {
        "inputs": inputs, "signals": signals, "transistor": transistor, "slopes": slopes, "levels": levels,
        "ratio": ratio, "weights": weights, "fits": fits,
        "delays": delays, "coarse_delay": coarse_delay, "fine_gain": fine_gain, "coarse_gain": coarse_gain,
        "noise_fine": noise_fine_out / fine_gain, "noise_coarse": noise_coarse_out / coarse_gain,
        "ring_mode": sum(ring[n][middle] for n in range(32)) / 32, "tap_32": levels[32],
    }


def latch_offsets(folder, fine_mode, coarse_mode):
    deck = offset_search_deck("Trafold model parameters, latch offsets", {"fine": fine_mode, "coarse": coarse_mode},
                              SEARCH_RANGE, SEARCH_CYCLES)
    log = run(deck, "offsets", folder)
    offsets = {}
    for name in ("fine", "coarse"):
        value = one_printed(log, f"offset_{name}")[0]
        if abs(value) >= SEARCH_RANGE * 0.99:
            raise BadInput(f"the {name} comparator's offset {value} lies at the edge of the search range")
        offsets[name] = value
    return offsets


def write_parameters(path, converter, offsets, corner):
    lines = [f"# Generated by benches/model.py at corner {corner}: Trafold model parameters",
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
    for m, delay in enumerate(converter["delays"]):
        lines.append(f"lag_time {m} {delay:.6e}")
    lines.append(f"coarse_delay 0 {converter['coarse_delay']:.6e}")
    for n in range(FOLDS):
        lines.append(f"latch_offset_fine {n} {offsets['fine']:.9f}")
    for i in range(3):
        lines.append(f"latch_offset_coarse {i} {offsets['coarse']:.9f}")
    lines.append(f"noise_fine 0 {converter['noise_fine']:.6e}")
    lines.append(f"noise_coarse 0 {converter['noise_coarse']:.6e}")
    lines.append(f"seed 0 {SEED}")
    path.write_text("\n".join(lines) + "\n")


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        words = frozen_words()
        converter = converter_parameters(folder, words)
        offsets = latch_offsets(folder, converter["ring_mode"], converter["tap_32"])
        write_parameters(folder / "parameters.txt", converter, offsets, corner)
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
    print(f"model: fine path delay at ring nodes 4j to 4j + 3: {' '.join(f'{d * 1e9:.3f}' for d in converter['delays'])} ns")
    print(f"model: preamplifier gain {converter['fine_gain']:.3f} fine, {converter['coarse_gain']:.3f} coarse")
    print(f"model: latch offsets {offsets['fine'] * 1e6:.1f} uV fine, {offsets['coarse'] * 1e6:.1f} uV coarse (no mismatch)")
    print(f"model: signal bin {bin_5}")
    print(f"sndr_5mhz_db = {sndr_5:.4f}")
    print(f"sndr_20mhz_db = {sndr_20:.4f}")
    print(f"fine_delay_max_ns = {max(converter['delays']) * 1e9:.4f}")
    print(f"coarse_delay_ns = {converter['coarse_delay'] * 1e9:.4f}")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
