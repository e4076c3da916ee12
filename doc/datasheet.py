#!/usr/bin/env python3
"""Datasheet plots and tables"""

import argparse
import csv
import io
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.linearity import STOP as LINEARITY_STOP  # noqa: E402
from measure import CODES, FIRST_LEVEL, LSB  # noqa: E402
from measure.linearity import figures, ideal, transitions  # noqa: E402
from measure.table import LOG_ERRORS, NUMBER, BadInput, check_log, read_table  # noqa: E402

DOC = ROOT / "doc"
CONFIG = ROOT / "signoff" / "trafold.toml"
CORNERS = ("tt", "slow", "slow_cold", "fast")
RING = [f"v(r{n})" for n in range(32)]
SETTLING_RING = [f"v(xconverter.r{n})" for n in range(32)]
STEPS = [(5.1e-9, 55e-9, "rising"), (55.1e-9, 105e-9, "falling")]
SETTLING_LIMIT = 6e-9
WINDOW_FIGURES = ("window_low_v", "window_high_v", "window_low_lsb", "window_high_lsb")
NOT_RUN = "not yet run"
INPUT_LEVELS = (("0v80", "0.80"), ("1v05", "1.05"), ("1v30", "1.30"))
INPUT_FREQUENCIES = (10, 100)
CAPACITANCES = tuple(f"cin_{tag}_{mhz}mhz_pf" for tag, _ in INPUT_LEVELS for mhz in INPUT_FREQUENCIES)
STATIC_FIGURES = ("vdda_ma", "vddd_ua", "vrefp_ua", "vrefn_ua", "ibias_v")
INPUT_FIGURES = (*CAPACITANCES, "cin_max_pf", "input_pole_mhz", "input_tau_ns", *STATIC_FIGURES)
POWER_FIGURES = ("total_mw", "vdda_ma", "vddd_ma", "vrefp_ua", "vrefn_ua", "ibias_ua")
SNDR_ROWS = ("sndr_5mhz", "sndr_5mhz_mismatch", "sndr_5mhz_transistors", "sndr_model_agreement")
WHOLE_CONVERTER = "whole converter, extracted core, other blocks schematic"
DONE_MARKER = "trafold bench done"

# Views of the benches that simulate no transistors
OWN_VIEWS = {"model": "model", "logic": "RTL, Icarus", "flow": "gates, OpenROAD flow"}


class Source:
    """One signoff output folder, with the command that made it and the commit it ran at."""

    def __init__(self, folder, command=None, commit=None):
        self.folder = Path(folder)
        record = self.folder / "datasheet_run.txt"
        if record.is_file():
            lines = record.read_text().splitlines()
            command = command or (lines[0] if lines else None)
            commit = commit or (lines[1] if len(lines) > 1 else None)
        self.command = command or "command not recorded"
        self.commit = commit

    def run(self, bench, corner):
        return self.folder / "spec" / bench / corner

    def text(self):
        return f"``{self.command}`` (commit {self.commit or 'not recorded'})"


def git_commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BadInput(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def simulate(bench, corner, folder):
    """Run one bench at one corner through signoff sim, and record its command and commit."""
    command = ["signoff", "sim", "signoff/trafold.toml", bench, "--corner", corner, "--out", str(folder)]
    text = " ".join(command)
    commit = git_commit()
    print(f"datasheet: {text}", flush=True)
    done = subprocess.run(command, cwd=ROOT)

    # Keep the run when signoff sim exits 1: a missed row (settling) does that too, and each
    # plot reads its files strictly, so a run that crashed still fails there
    if done.returncode != 0:
        print(f"datasheet: {text} exited with {done.returncode}", file=sys.stderr, flush=True)
    if not (ROOT / folder / "spec" / bench / corner).is_dir():
        raise BadInput(f"{text} left no run folder")
    (ROOT / folder / "datasheet_run.txt").write_text(f"{text}\n{commit}\n")
    return Source(ROOT / folder)


# Figures from the run folders

def ring_signals(path, columns=RING, end=None):
    data = read_table(path, columns, end=end)
    scale = data[next(iter(data))]
    ring = [data[name] for name in columns]
    return scale, [[a - b for a, b in zip(ring[n], ring[n + 16])] for n in range(16)]


def transfer(path):
    """Transition levels {k: volts}, their figures and the folding signals of a linearity table."""
    inputs, signals = ring_signals(path, end=LINEARITY_STOP)
    found, problems = transitions(inputs, signals)
    if problems:
        raise BadInput(f"{path}: {problems[0]}")
    levels = {k: level for k, (level, _) in found.items()}
    if sorted(levels) != list(range(1, CODES)):
        raise BadInput(f"{path}: {CODES - 1 - len(levels)} transitions are missing")
    return levels, figures(levels), inputs, signals


def dnl_inl(levels):
    dnl = {k: (levels[k + 1] - levels[k]) / LSB - 1 for k in range(1, CODES - 1)}
    inl = {k: (levels[k] - ideal(k)) / LSB for k in range(1, CODES)}
    return dnl, inl


def read_spectrum(path):
    """(frequencies in Hz, dBFS) of a spectrum file whose first line is '# frequency_hz dbfs'."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file; run the model bench at tt first")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != ["#", "frequency_hz", "dbfs"]:
        raise BadInput(f"{path}: the first line is not '# frequency_hz dbfs'")
    if len(lines) < 9:
        raise BadInput(f"{path}: {len(lines) - 1} bins, too few for a spectrum")
    frequencies, levels = [], []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2 or not all(NUMBER.match(word) and math.isfinite(float(word)) for word in words):
            raise BadInput(f"{path}:{number}: not two finite numbers")
        frequencies.append(float(words[0]))
        levels.append(float(words[1]))
    if any(after <= before for before, after in zip(frequencies, frequencies[1:])):
        raise BadInput(f"{path}: the frequencies do not rise")
    return frequencies, levels


def read_figures(log, names):
    """{name: value} of the 'name = number' lines that a bench printed into its command.log."""
    log = Path(log)
    if not log.is_file():
        raise BadInput(f"{log}: no such file")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            word = value.strip()
            if not NUMBER.match(word):
                raise BadInput(f"{log}: {name.strip()} is {word!r}, not a number")
            found[name.strip()] = float(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise BadInput(f"{log}: no line '{missing[0]} = number'")
    return found


# Rows of the specification

def spec_rows(config=CONFIG):
    """The [[spec]] rows of the configuration and its includes, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += spec_rows(ROOT / name)
    return rows + data.get("spec", [])


def bench_views(config=CONFIG):
    """{bench: view}: model and logic benches by name, and transistor benches by the cells that they hold
    and the encoder that their deck, or the script of a command bench, brings in."""
    data = tomllib.loads(Path(config).read_text())
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    views = {}
    for bench in data.get("bench", []):
        name = bench["name"]
        if name in OWN_VIEWS:
            views[name] = OWN_VIEWS[name]
            continue
        if "deck" in bench:
            deck = (ROOT / bench["deck"]).read_text()
            cells = {line.split("/")[-1].removesuffix(".spice") for line in deck.splitlines()
                     if line.lower().startswith(".include") and "cells/" in line}
        else:
            cells = set(bench.get("cell", []))
            script = ROOT / bench["command"].split()[-1]
            deck = script.read_text() if script.is_file() else ""
        held = sorted(cells & drawn)
        views[name] = f"extracted {', '.join(held).replace('trafold_', '')}, other blocks schematic" if held else "schematic"
        if "trafold_encoder_gates" in deck:
            views[name] += ", encoder as gates"
        elif "d_cosim" in deck:
            views[name] += ", encoder in co-simulation"
    return views


def read_values(path):
    """{(row, corner): [values]} of a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise BadInput(f"{path}: the header is {header}, not row,where,value,unit,netlist")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise BadInput(f"{path}:{number}: {len(fields)} fields, not 5")
            row, where, value = fields[:3]
            if not where.split() or not NUMBER.match(value) or not math.isfinite(float(value)):
                raise BadInput(f"{path}:{number}: {value!r} at {where!r} is not a finite value at a corner")
            values.setdefault((row, where.split()[0]), []).append(float(value))
    if not values:
        raise BadInput(f"{path}: no values")
    return values


def collect_rows(folders, commit=None):
    """Values, statuses and sources of one or more signoff runs, each holding rows of its own."""
    values, statuses, sources = {}, {}, []
    for folder in map(Path, folders):
        source = Source(folder, commit=commit)
        if not (folder / "datasheet_run.txt").is_file():
            source.command = f"signoff run signoff/trafold.toml, folder {folder}"
        found = read_values(folder / "spec" / "values.csv")
        if repeated := {row for row, _ in found} & {row for row, _ in values}:
            raise BadInput(f"{folder} holds the row {sorted(repeated)[0]} of an earlier run")
        values.update(found)
        statuses.update(read_statuses(folder / "spec" / "table.md"))
        sources.append(source)
    return values, statuses, sources


def limit_text(row):
    parts = []
    if "min" in row and "max" in row:
        parts.append(f"{row['min']:g} to {row['max']:g}")
    elif "min" in row:
        parts.append(f"at least {row['min']:g}")
    elif "max" in row:
        parts.append(f"at most {row['max']:g}")
    else:
        return "reported only"
    return " ".join(parts + [row.get("unit", "")]).strip()


def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def cell_text(row, values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    outside = sum(not within(row, value) for value in values)
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples, {outside} outside)"


def read_statuses(path):
    """{row description: status} of a signoff table.md, as signoff judged each row."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("| Row |") or not lines[0].rstrip().endswith("| Status |"):
        raise BadInput(f"{path}: the first line is not the header of a signoff table")
    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = [field.strip().replace(r"\|", "|") for field in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(fields) != 8:
            raise BadInput(f"{path}:{number}: {len(fields)} fields, not 8")
        statuses[fields[0]] = fields[7]
    return statuses


def row_status(row, found, statuses):
    """The status that signoff gave the row, or not yet run where it has no value."""
    if not found:
        return NOT_RUN
    about = row.get("about", row["name"])
    if about not in statuses:
        raise BadInput(f"the row {row['name']} has values but no status in the signoff table")
    return statuses[about].replace(" on the schematic", "")


def rows_table(rows, values, statuses, views, sources, corners=CORNERS):
    """The reStructuredText list-table of every row at every corner."""
    lines = [".. Generated by doc/datasheet.py (make datasheet); do not edit.", "",
             "The values come from these runs:", "", *[f"- {source.text()}" for source in sources], "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 11 9 9 9 9 19", "",
             "   * - Row", "     - Limit", *[f"     - {corner}" for corner in corners], "     - Status"]
    for row in rows:
        name = row["name"]
        wanted = ["tt"] if row.get("samples") else row.get("corners", list(corners))
        found = {corner: values.get((name, corner), []) for corner in corners if (name, corner) in values}
        bench = row["figure"].split(".")[0]
        about = row.get("about", name).replace("*", r"\*").replace("|", r"\|")
        view = views.get(bench, "bench not built")
        lines.append(f"   * - {about} (``{name}``, {view})")
        lines.append(f"     - {limit_text(row)}")
        for corner in corners:
            if corner in found:
                lines.append(f"     - {cell_text(row, found[corner])}")
            else:
                lines.append(f"     - {NOT_RUN if corner in wanted else ''}")
        status = row_status(row, found, statuses)
        if found and any(corner not in found for corner in wanted):
            status += f" ({', '.join(corner for corner in corners if corner in found)} only)"
        lines.append(f"     - {status}")
    return "\n".join(lines) + "\n"


def window_table(results, source):
    """The measured window at each corner, from {corner: figures or None}."""
    lines = [".. Generated by doc/datasheet.py (make datasheet); do not edit.", "",
             f"Window of {source.text()}, extracted core, other blocks schematic.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Reads 0 from", "     - Reads 63 up to"]
    for corner, found in results.items():
        if found is None:
            lines += [f"   * - {corner}", f"     - {NOT_RUN}", f"     - {NOT_RUN}"]
            continue
        lines += [f"   * - {corner}",
                  f"     - {found['window_low_v']:.4f} V ({found['window_low_lsb']:+.2f} LSB)",
                  f"     - {found['window_high_v']:.4f} V ({found['window_high_lsb']:+.2f} LSB)"]
    return "\n".join(lines) + "\n"


def read_input(source, corners=CORNERS):
    """{corner: figures, or None where the input bench has no run} of an input run folder."""
    results = {}
    for corner in corners:
        log = source.run("input", corner) / "run.log"
        if not log.is_file():
            results[corner] = None
            continue
        if "Transient op" in check_log(log, DONE_MARKER):
            raise BadInput(f"{log}: the operating point came from ngspice's transient fallback")
        found = read_figures(log, INPUT_FIGURES)
        largest = max(found[name] for name in CAPACITANCES)
        if abs(found["cin_max_pf"] - largest) > 1e-4 * largest:
            raise BadInput(f"{log}: cin_max_pf is {found['cin_max_pf']:g}, not the largest capacitance {largest:g}")
        pole = 1e6 / (2 * math.pi * 50 * found["cin_max_pf"])
        if abs(found["input_pole_mhz"] - pole) > 1e-3 * pole:
            raise BadInput(f"{log}: input_pole_mhz is {found['input_pole_mhz']:g}, not 1/(2 pi 50 ohm C) = {pole:g}")
        results[corner] = found
    return results


def read_power(source):
    """Total power and average pin currents of the power bench at tt."""
    log = source.run("power", "tt") / "run.log"
    if not log.is_file():
        raise BadInput(f"{log}: no such file; run the power bench at tt")
    text = log.read_text(errors="replace")
    if found := LOG_ERRORS.search(text):
        raise BadInput(f"{log}: ngspice reported: {found.group(0).strip()}")
    return read_figures(log, POWER_FIGURES)


def input_table(results, source):
    """Input capacitance at each corner and level, and the pole that it makes behind 50 ohm."""
    lines = [".. Generated by doc/datasheet.py (make datasheet); do not edit.", "",
             f"Input capacitance from the .ac current into VIN, {source.text()}, {WHOLE_CONVERTER}, "
             "CLK held low.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - VIN (V)", *[f"     - C at {mhz} MHz (pF)" for mhz in INPUT_FREQUENCIES]]
    for corner, found in results.items():
        for tag, level in INPUT_LEVELS:
            cells = [f"{found[f'cin_{tag}_{mhz}mhz_pf']:.2f}" if found else NOT_RUN for mhz in INPUT_FREQUENCIES]
            lines += [f"   * - {corner}", f"     - {level}", *[f"     - {cell}" for cell in cells]]
    lines += ["", "The pole is that of the largest capacitance above behind a 50 ohm source.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Largest C (pF)", "     - Pole through 50 ohm (MHz)", "     - Time constant (ns)"]
    for corner, found in results.items():
        if found is None:
            lines += [f"   * - {corner}", *[f"     - {NOT_RUN}"] * 3]
            continue
        lines += [f"   * - {corner}", f"     - {found['cin_max_pf']:.2f}", f"     - {found['input_pole_mhz']:.1f}",
                  f"     - {found['input_tau_ns']:.3f}"]
    return "\n".join(lines) + "\n"


def supply_table(static, static_source, power, power_source):
    """Pin currents and the IBIAS voltage, static at each corner and converting at tt."""
    def cells(key, scale, unit, digits):
        found = [static[corner][key] * scale if static[corner] else None for corner in static]
        return [f"{value:.{digits}f} {unit}" if value is not None else NOT_RUN for value in found]

    def converting(key, scale, unit, digits):
        return f"{power[key] * scale:.{digits}f} {unit}" if power else NOT_RUN

    entries = [
        ("VDDA current", cells("vdda_ma", 1, "mA", 3), converting("vdda_ma", 1, "mA", 3)),
        ("VDDD current", cells("vddd_ua", 1, "uA", 3), converting("vddd_ma", 1e3, "uA", 1)),
        ("VREFP current", cells("vrefp_ua", 1, "uA", 1), converting("vrefp_ua", 1, "uA", 1)),
        ("VREFN current", cells("vrefn_ua", 1, "uA", 1), converting("vrefn_ua", 1, "uA", 1)),
        ("IBIAS current", [""] * len(static), converting("ibias_ua", 1, "uA", 1)),
        ("IBIAS voltage", cells("ibias_v", 1, "V", 3), ""),
    ]
    lines = [".. Generated by doc/datasheet.py (make datasheet); do not edit.", "",
             "Currents are positive into the pin. The static columns hold the state with CLK held low, VIN at "
             "1.05 V and every set-reset latch settled in a state, from "
             f"{static_source.text()}, {WHOLE_CONVERTER}. The last column is the "
             "average over ten clock cycles at 100 MS/s with a full-scale 5 MHz input, from "
             f"{power_source.text()}, tt, {WHOLE_CONVERTER}, encoder as gates"
             + (f", total power {power['total_mw']:.2f} mW." if power else "."), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Pin", *[f"     - Static, {corner}" for corner in static], "     - Converting, tt"]
    for name, found, running in entries:
        lines += [f"   * - {name}", *[f"     - {cell}".rstrip() for cell in found], f"     - {running}".rstrip()]
    return "\n".join(lines) + "\n"


def worst(row, values):
    """The value furthest towards failing the row: the lowest under a min, the highest under a max."""
    return max(values, key=lambda value: max(row.get("min", -math.inf) - value, value - row.get("max", math.inf)))


def sndr_table(rows, values, sources, corners=CORNERS):
    """SNDR of the model without mismatch at each corner and with mismatch over the samples at
    tt, then the transistor sine record and the model's difference from it on the same instants."""
    found = {row["name"]: row for row in rows}
    searched = ", ".join(str(source.folder) for source in sources)
    for name in SNDR_ROWS:
        if name not in found:
            raise BadInput(f"the row {name} is not in the configuration")
    plain, mismatch = found["sndr_5mhz"], found["sndr_5mhz_mismatch"]

    def require(name):
        missing = [corner for corner in found[name].get("corners", corners) if (name, corner) not in values]
        if missing:
            raise BadInput(f"the values of {searched} lack the row {name} at {', '.join(missing)}")

    require("sndr_5mhz")
    samples = values.get(("sndr_5mhz_mismatch", "tt"))
    if not samples:
        raise BadInput(f"the values of {searched} lack the row sndr_5mhz_mismatch")
    if len(samples) != mismatch.get("samples", 1):
        raise BadInput(f"the row sndr_5mhz_mismatch has {len(samples)} values, not its {mismatch.get('samples', 1)} samples")
    require("sndr_5mhz_transistors")
    require("sndr_model_agreement")
    outside = sum(not within(mismatch, value) for value in samples)
    unit = mismatch.get("unit", "")

    def per_corner(case, name, digits):
        return [f"   * - {case} (``{name}``)", f"     - {limit_text(found[name])}",
                *[f"     - {values[(name, corner)][0]:.{digits}f}" if (name, corner) in values else "     -"
                  for corner in corners]]

    lines = [".. Generated by doc/datasheet.py (make datasheet); do not edit.", "",
             "SNDR at 5 MHz from these runs:", "", *[f"- {source.text()}" for source in sources], "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Case", "     - Limit", *[f"     - {corner}" for corner in corners],
             *per_corner("Model without mismatch", "sndr_5mhz", 1),
             f"   * - Model with mismatch, worst of {len(samples)} samples (``sndr_5mhz_mismatch``)",
             f"     - {limit_text(mismatch)}",
             f"     - {worst(mismatch, samples):.1f} (samples {min(samples):.1f} to {max(samples):.1f} {unit}, "
             f"{outside} outside)",
             *["     -"] * (len(corners) - 1),
             *per_corner("Whole converter on transistors, sine record", "sndr_5mhz_transistors", 1),
             *per_corner("Model on the record's instants, difference from the transistors", "sndr_model_agreement", 2)]
    return "\n".join(lines) + "\n"


# Plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise BadInput("matplotlib is not installed (python3 -m pip install --user matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 110})
    return plt


def save(figure, name):
    from PIL import Image

    # Store the plot with a palette of 64 colours, which keeps it near a third of its RGB size
    path = DOC / name
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=png_text())
    size = path.stat().st_size
    if size > 150_000:
        raise BadInput(f"{path} is {size} bytes, over 150 KB")
    print(f"datasheet: wrote {os.path.relpath(path, ROOT)} ({size // 1024} KB)", flush=True)


def plot_transfer(plt, levels, name):
    dnl, inl = dnl_inl(levels)
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=False,
                                                  gridspec_kw={"height_ratios": [2, 1, 1]})
    edges = [FIRST_LEVEL - 2 * LSB] + [levels[k] for k in range(1, CODES)] + [FIRST_LEVEL + 66 * LSB]
    upper.step(edges, [0, *range(CODES)], where="post", label="extracted core, trimmed")
    ideal_edges = [FIRST_LEVEL - 2 * LSB] + [ideal(k) for k in range(1, CODES)] + [FIRST_LEVEL + 66 * LSB]
    upper.step(ideal_edges, [0, *range(CODES)], where="post", linestyle=":", color="grey", label="ideal")
    upper.set_xlabel("VIN (V)")
    upper.set_ylabel("code")
    upper.legend(loc="upper left")
    middle.bar(list(dnl), list(dnl.values()), width=0.7)
    middle.set_ylabel("DNL (LSB)")
    lower.plot(list(inl), list(inl.values()), marker=".")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (middle, lower):
        axes.set_xlim(0, CODES)
        axes.axhline(0, color="black", linewidth=0.5)
    figure.tight_layout()
    save(figure, name)
    plt.close(figure)


def plot_folding(plt, inputs, signals, name):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    colours = plt.get_cmap("viridis")
    for n, signal in enumerate(signals):
        axes.plot(inputs, [1e3 * value for value in signal], linewidth=0.7, color=colours(n / 15))
    axes.axvspan(0.80, 1.30, color="grey", alpha=0.08)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("R(n) - R(n+16) (mV)")
    figure.tight_layout()
    save(figure, name)
    plt.close(figure)


def plot_steps(plt, times, signals, name):
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.2), sharey=True)
    colours = plt.get_cmap("viridis")
    for axes, (start, stop, direction) in zip(panels, STEPS):
        chosen = [i for i, t in enumerate(times) if start - 2e-9 <= t <= start + 30e-9]
        if not chosen:
            raise BadInput(f"the step table holds no point after the {direction} step")
        for n, signal in enumerate(signals):
            axes.plot([(times[i] - start) * 1e9 for i in chosen], [1e3 * signal[i] for i in chosen],
                      linewidth=0.7, color=colours(n / 15))
        axes.axvline(SETTLING_LIMIT * 1e9, color="red", linestyle="--", linewidth=0.8)
        axes.set_title(f"{direction} step, 0.80 to 1.30 V" if direction == "rising" else f"{direction} step, 1.30 to 0.80 V")
        axes.set_xlabel("time after the step (ns)")
    panels[0].set_ylabel("R(n) - R(n+16) (mV)")
    figure.tight_layout()
    save(figure, name)
    plt.close(figure)


def plot_spectrum(plt, frequencies, levels, name):
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot([f / 1e6 for f in frequencies], levels, linewidth=0.7)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_xlim(0, frequencies[-1] / 1e6)
    figure.tight_layout()
    save(figure, name)
    plt.close(figure)


def png_text():
    from PIL.PngImagePlugin import PngInfo

    info = PngInfo()
    info.add_text("Software", "doc/datasheet.py (make datasheet)")
    return info


def figure_block(image, caption):
    return "\n".join([".. Generated by doc/datasheet.py (make datasheet); do not edit.", "",
                      f".. figure:: {image}", "   :width: 100%", "", f"   {caption}", ""])


def write(name, text):
    (DOC / name).write_text(text)
    print(f"datasheet: wrote {os.path.relpath(DOC / name, ROOT)}", flush=True)


# Main

def arguments(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots and tables from named runs.")
    parser.add_argument("--rows", type=Path, action="append",
                        help="folder of a signoff run whose spec/values.csv fills the rows table; "
                             "give it again for runs of other rows")
    parser.add_argument("--rows-commit", help="commit at which the rows' runs were made")
    parser.add_argument("--simulate", action="store_true",
                        help="first run linearity at tt, settling at slow and model at tt into build/datasheet")
    parser.add_argument("--linearity", type=Path, default=Path("build/datasheet/linearity"))
    parser.add_argument("--settling", type=Path, default=Path("build/datasheet/settling"))
    parser.add_argument("--model", type=Path, default=Path("build/datasheet/model"))
    parser.add_argument("--window", type=Path, default=Path("build/window"))
    parser.add_argument("--input", type=Path, default=Path("build/input/run"),
                        help="folder of make input, the input bench at every corner")
    parser.add_argument("--power", type=Path,
                        help="folder of a run of the power bench at tt; the first --rows run by default")
    parser.add_argument("--doc", type=Path, default=DOC, help="folder for the plots and tables")
    return parser.parse_args(argv)


def main(argv=None):
    global DOC
    options = arguments(argv)
    DOC = options.doc.resolve()
    DOC.mkdir(parents=True, exist_ok=True)
    failures = []

    def attempt(what, step):
        try:
            step()
        except BadInput as error:
            print(f"datasheet: {what}: {error}", file=sys.stderr, flush=True)
            failures.append(what)

    try:
        plt = pyplot()
    except BadInput as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Run the benches of the plots
    sources = {}
    for key, bench, corner in (("linearity", "linearity", "tt"), ("settling", "settling", "slow"), ("model", "model", "tt")):
        folder = getattr(options, key)
        if options.simulate:
            if bench not in bench_views():
                print(f"datasheet: the {bench} bench is not in signoff/trafold.toml, so it is not run", file=sys.stderr)
                sources[key] = Source(folder)
                continue
            try:
                sources[key] = simulate(bench, corner, folder)
            except BadInput as error:
                print(f"datasheet: {error}", file=sys.stderr, flush=True)
                failures.append(f"{bench} run")
                sources[key] = Source(folder)
        else:
            sources[key] = Source(folder)

    # Plot the transfer and the folding signals
    def linearity():
        source = sources["linearity"]
        levels, found, inputs, signals = transfer(source.run("linearity", "tt") / "trimmed.txt")
        where = f"{source.text()}, tt, extracted core with the ladder, level shifters and bias as schematics, words frozen"
        plot_transfer(plt, levels, "datasheet_transfer.png")
        write("datasheet_transfer.rst", figure_block(
            "datasheet_transfer.png",
            f"Transfer, DNL and INL after trim from the .dc transitions of {where}. Largest DNL "
            f"{found['dnl_max_lsb']:.3f} LSB, largest INL {found['inl_max_lsb']:.3f} LSB, offset "
            f"{found['offset_error_lsb']:+.3f} LSB, gain {found['gain_error_lsb']:+.3f} LSB."))
        plot_folding(plt, inputs, signals, "datasheet_folding.png")
        write("datasheet_folding.rst", figure_block(
            "datasheet_folding.png",
            f"The 16 folding signals against VIN after trim, {where}. The shaded band is the "
            "input range of 0.80 to 1.30 V."))

    # Plot the step response
    def settling():
        source = sources["settling"]
        times, signals = ring_signals(source.run("settling", "slow") / "steps.txt", SETTLING_RING, end=STEPS[-1][1])
        found = read_figures(source.run("settling", "slow") / "post.log", ["settle_ns"])
        plot_steps(plt, times, signals, "datasheet_settling.png")
        figure = f" The slowest signal settles in {found['settle_ns']:.1f} ns."
        write("datasheet_settling.rst", figure_block(
            "datasheet_settling.png",
            f"The 16 folding signals after full-scale steps through 50 ohm, {source.text()}, slow, whole "
            f"converter with the extracted core and the other blocks as schematics. The dashed line is the "
            f"6 ns limit.{figure}"))

    # Plot the model's spectrum
    def spectrum():
        source = sources["model"]
        try:
            frequencies, levels = read_spectrum(source.run("model", "tt") / "spectrum_5mhz.txt")
        except BadInput:
            write("datasheet_spectrum.rst", ".. Generated by doc/datasheet.py (make datasheet); do not edit.\n\n"
                  f"The model's 5 MHz spectrum is {NOT_RUN}.\n")
            raise
        plot_spectrum(plt, frequencies, levels, "datasheet_spectrum.png")
        write("datasheet_spectrum.rst", figure_block(
            "datasheet_spectrum.png",
            f"Spectrum of a 5 MHz full-scale input, 4096 points, {source.text()}, tt, model."))

    # Tabulate the window at each corner
    def window():
        results = {}
        for corner in CORNERS:
            log = options.window / "spec" / "window" / corner / "command.log"
            results[corner] = read_figures(log, WINDOW_FIGURES) if log.is_file() else None
        write("datasheet_window.rst", window_table(results, Source(options.window)))
        if any(found is None for found in results.values()):
            raise BadInput(f"{options.window} lacks the window at some corner; run make window")

    # Tabulate the rows
    def rows():
        if not options.rows:
            raise BadInput("no signoff run is given with --rows")
        values, statuses, sources = collect_rows(options.rows, options.rows_commit)
        write("datasheet_rows.rst", rows_table(spec_rows(), values, statuses, bench_views(), sources))

    # Tabulate the input capacitance at each corner
    def input_capacitance():
        source = Source(options.input)
        results = read_input(source)
        write("datasheet_input.rst", input_table(results, source))
        if any(found is None for found in results.values()):
            raise BadInput(f"{options.input} lacks the input bench at some corner; run make input")

    # Tabulate the pin currents, static and converting
    def supply():
        source = Source(options.input)
        static = read_input(source)
        if options.power:
            power_source = Source(options.power)
        elif options.rows:
            power_source = collect_rows(options.rows[:1], options.rows_commit)[2][0]
        else:
            raise BadInput("no run of the power bench is given with --power or --rows")
        try:
            power = read_power(power_source)
        except BadInput:
            write("datasheet_supply.rst", supply_table(static, source, None, power_source))
            raise
        write("datasheet_supply.rst", supply_table(static, source, power, power_source))
        if any(found is None for found in static.values()):
            raise BadInput(f"{options.input} lacks the input bench at some corner; run make input")

    # Tabulate the SNDR without and with mismatch
    def sndr():
        if not options.rows:
            raise BadInput("no signoff run is given with --rows")
        values, _, sources = collect_rows(options.rows, options.rows_commit)
        write("datasheet_sndr.rst", sndr_table(spec_rows(), values, sources))

    attempt("linearity plots", linearity)
    attempt("settling plot", settling)
    attempt("window table", window)
    attempt("rows table", rows)
    attempt("spectrum plot", spectrum)
    attempt("input capacitance table", input_capacitance)
    attempt("supply table", supply)
    attempt("SNDR table", sndr)
    if failures:
        print(f"datasheet: FAILED: {', '.join(failures)}", file=sys.stderr)
        return 1
    print("datasheet: every plot and table is made")
    return 0


if __name__ == "__main__":
    sys.exit(main())
