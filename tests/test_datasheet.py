"""Unit tests of the datasheet generator"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from measure import LSB  # noqa: E402
from measure.linearity import ideal  # noqa: E402
from measure.table import BadInput  # noqa: E402
from test_measure import folding_signals  # noqa: E402

CASES = Path(__file__).parent / "cases"

ROWS = [
    {"name": "dnl", "figure": "linearity.dnl_max_lsb", "max": 0.5, "unit": "LSB", "about": "largest |DNL| after trim"},
    {"name": "offset_error", "figure": "linearity.offset_error_lsb", "min": -1, "max": 1, "unit": "LSB",
     "about": "offset error after trim"},
    {"name": "transition_sigma", "figure": "mismatch.transition_error_rms_lsb", "max": 0.2, "samples": 30,
     "unit": "LSB", "about": "RMS transition error, untrimmed"},
    {"name": "sndr_5mhz", "figure": "model.sndr_5mhz_db", "min": 35, "unit": "dB", "about": "SNDR at 5 MHz"},
    {"name": "power", "figure": "power.total_mw", "max": 20, "unit": "mW", "corners": ["tt"], "about": "total power"},
]


def ring_table(path, levels, **options):
    """A linearity table of the 32 ring nodes whose folding signals cross at the given levels."""
    inputs, signals = folding_signals(levels, **options)
    names = ["v-sweep"] + [f"v(R{n})" for n in range(32)]
    lines = [" ".join(names)]
    for i, level in enumerate(inputs):
        upper = [0.95 + signals[n][i] / 2 for n in range(16)]
        lower = [0.95 - signals[n][i] / 2 for n in range(16)]
        lines.append(" ".join(f"{value:.9e}" for value in [level, *upper, *lower]))
    path.write_text("\n".join(lines) + "\n")
    return path


def table_lines(text, name):
    """The lines of one row of a generated list-table, from its first cell on."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("   * - ") and f"``{name}``" in line)
    return [line.strip().removeprefix("* ").removeprefix("-").strip() for line in lines[start:start + 7]]


def test_transfer_of_a_known_table(tmp_path):
    print("transition 10 moved up by 0.3 LSB")
    path = ring_table(tmp_path / "trimmed.txt", {10: ideal(10) + 0.3 * LSB}, step=0.0005)
    levels, found, inputs, signals = datasheet.transfer(path)
    dnl, inl = datasheet.dnl_inl(levels)
    assert found["dnl_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert inl[10] == pytest.approx(0.3, abs=0.01)
    assert dnl[9] == pytest.approx(0.3, abs=0.01)
    assert dnl[10] == pytest.approx(-0.3, abs=0.01)
    assert abs(inl[30]) < 0.01
    assert len(signals) == 16 and len(inputs) == len(signals[0])


def test_transfer_fails_on_missing_transitions(tmp_path):
    path = ring_table(tmp_path / "trimmed.txt", {}, start=0.90, step=0.0005)
    with pytest.raises(BadInput, match="missing"):
        datasheet.transfer(path)
    with pytest.raises(BadInput, match="no such file"):
        datasheet.transfer(tmp_path / "absent.txt")
    path = ring_table(tmp_path / "short.txt", {}, stop=1.30, step=0.0005)
    with pytest.raises(BadInput, match="cut short"):
        datasheet.transfer(path)


def test_values_grouped_by_corner():
    print("values.csv of a known run")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values[("dnl", "tt")] == [0.04]
    assert values[("dnl", "slow")] == [0.61]
    assert values[("transition_sigma", "tt")] == [0.13, 0.265, 0.19]
    assert ("offset_error", "tt") not in values


def test_bad_values_fail(tmp_path):
    with pytest.raises(BadInput, match="not a finite value"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")
    with pytest.raises(BadInput, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "header.csv").write_text("row,value\ndnl,0.1\n")
    with pytest.raises(BadInput, match="header"):
        datasheet.read_values(tmp_path / "header.csv")
    (tmp_path / "short.csv").write_text("row,where,value,unit,netlist\ndnl,tt,0.1\n")
    with pytest.raises(BadInput, match="3 fields"):
        datasheet.read_values(tmp_path / "short.csv")
    (tmp_path / "empty.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(BadInput, match="no values"):
        datasheet.read_values(tmp_path / "empty.csv")


def test_statuses_of_a_known_table(tmp_path):
    statuses = datasheet.read_statuses(CASES / "datasheet_table.md")
    assert statuses["largest |DNL| after trim"] == "missed on the schematic"
    assert statuses["offset error after trim"] == "met on the schematic"
    (tmp_path / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| a | b | c |\n")
    with pytest.raises(BadInput, match="3 fields"):
        datasheet.read_statuses(tmp_path / "table.md")
    (tmp_path / "other.md").write_text("# not a signoff table\n")
    with pytest.raises(BadInput, match="header"):
        datasheet.read_statuses(tmp_path / "other.md")


def test_rows_table_of_a_known_run():
    print("rows table of a known run")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    statuses = datasheet.read_statuses(CASES / "datasheet_table.md")
    views = {"linearity": "extracted core, other blocks schematic", "mismatch": "extracted core, other blocks schematic",
             "model": "model"}
    text = datasheet.rows_table(ROWS, values, statuses, views, [datasheet.Source("build/run", "signoff run", "abc123")])
    assert text.startswith(".. Generated by doc/datasheet.py")
    assert text.splitlines()[4] == "- ``signoff run`` (commit abc123)"
    dnl = table_lines(text, "dnl")
    assert dnl[0].startswith(r"largest \|DNL\| after trim")
    assert dnl[1:] == ["at most 0.5 LSB", "0.04", "0.61", "not yet run", "not yet run", "missed (tt, slow only)"]
    assert table_lines(text, "offset_error")[1:] == ["-1 to 1 LSB", "not yet run", "not yet run", "not yet run", "-0.045",
                                                    "met (fast only)"]
    sigma = table_lines(text, "transition_sigma")
    assert sigma[2] == "0.13 to 0.265 (3 samples, 1 outside)"
    assert sigma[3:] == ["", "", "", "missed"]
    assert table_lines(text, "sndr_5mhz")[2:] == ["not yet run"] * 5
    assert "model" in table_lines(text, "sndr_5mhz")[0]
    assert table_lines(text, "power")[2:] == ["not yet run", "", "", "", "not yet run"]
    assert "bench not built" in table_lines(text, "power")[0]


def run_folder(folder, values, table, record=None):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(table)
    if record:
        (folder / "datasheet_run.txt").write_text(record)
    return folder


def test_rows_of_two_runs(tmp_path):
    print("rows of two runs, one with its own record")
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    table = (CASES / "datasheet_table.md").read_text()
    first = run_folder(tmp_path / "first", "\n".join(lines[:4]) + "\n", table, "signoff sim linearity\nabc123\n")
    second = run_folder(tmp_path / "second", "\n".join(lines[:1] + lines[4:]) + "\n", table)
    values, statuses, sources = datasheet.collect_rows([first, second])
    assert values[("dnl", "slow")] == [0.61]
    assert values[("transition_sigma", "tt")] == [0.13, 0.265, 0.19]
    assert [source.text() for source in sources] == [
        "``signoff sim linearity`` (commit abc123)",
        f"``signoff run signoff/trafold.toml, folder {second}`` (commit not recorded)"]
    with pytest.raises(BadInput, match="row dnl of an earlier run"):
        datasheet.collect_rows([first, first])
    with pytest.raises(BadInput, match="no such file"):
        datasheet.collect_rows([first, tmp_path / "absent"])


def test_samples_outside_counted_in_either_order():
    row = {"name": "sndr", "min": 35}
    assert datasheet.cell_text(row, [34.0, 36.0]) == "34 to 36 (2 samples, 1 outside)"
    assert datasheet.cell_text(row, [36.0, 34.0]) == "34 to 36 (2 samples, 1 outside)"
    row = {"name": "sigma", "max": 0.2}
    assert datasheet.cell_text(row, [0.25, 0.1, 0.3]) == "0.1 to 0.3 (3 samples, 2 outside)"


def test_row_with_values_needs_its_status():
    with pytest.raises(BadInput, match="no status"):
        datasheet.row_status(ROWS[0], {"tt": [0.04]}, {})
    assert datasheet.row_status(ROWS[0], {}, {}) == datasheet.NOT_RUN


def test_spectrum_of_a_known_file():
    frequencies, levels = datasheet.read_spectrum(CASES / "datasheet_spectrum.txt")
    assert len(frequencies) == 9
    assert frequencies[4] == pytest.approx(48828.125)
    assert max(levels) == pytest.approx(-0.2)
    assert levels.index(max(levels)) == 4


def test_bad_spectrum_fails(tmp_path):
    with pytest.raises(BadInput, match="not two finite numbers"):
        datasheet.read_spectrum(CASES / "datasheet_spectrum_garbled.txt")
    with pytest.raises(BadInput, match="no such file"):
        datasheet.read_spectrum(tmp_path / "spectrum_5mhz.txt")
    (tmp_path / "header.txt").write_text("frequency dbfs\n" + "1 2\n" * 10)
    with pytest.raises(BadInput, match="first line"):
        datasheet.read_spectrum(tmp_path / "header.txt")
    (tmp_path / "short.txt").write_text("# frequency_hz dbfs\n1 -3\n2 -4\n")
    with pytest.raises(BadInput, match="too few"):
        datasheet.read_spectrum(tmp_path / "short.txt")


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("window: sweeping\nwindow_low_v = 0.6906\nwindow_high_v = 1.4094\n")
    assert datasheet.read_figures(log, ["window_low_v", "window_high_v"]) == {"window_low_v": 0.6906, "window_high_v": 1.4094}
    with pytest.raises(BadInput, match="window_low_lsb"):
        datasheet.read_figures(log, ["window_low_v", "window_low_lsb"])
    log.write_text("window_low_v = nan\n")
    with pytest.raises(BadInput, match="not a number"):
        datasheet.read_figures(log, ["window_low_v"])
    with pytest.raises(BadInput, match="no such file"):
        datasheet.read_figures(tmp_path / "absent.log", ["window_low_v"])


def test_window_table():
    found = {"window_low_v": 0.6906, "window_high_v": 1.4094, "window_low_lsb": -14.0, "window_high_lsb": 78.0}
    text = datasheet.window_table({"tt": found, "slow": None}, datasheet.Source("build/window", "make window", "abc123"))
    assert "0.6906 V (-14.00 LSB)" in text
    assert "1.4094 V (+78.00 LSB)" in text
    assert "commit abc123" in text
    assert text.count("not yet run") == 2


def test_views_of_the_benches():
    views = datasheet.bench_views()
    assert views["linearity"] == "extracted core, other blocks schematic"
    assert views["ramp"] == "extracted core, other blocks schematic, encoder in co-simulation"
    assert views["power"] == "extracted core, other blocks schematic, encoder as gates"
    assert views["comparator"] == "schematic"
    assert views["sine"] == "extracted core, other blocks schematic, encoder in co-simulation"


def test_spectrum_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", tmp_path)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    frequencies, levels = datasheet.read_spectrum(CASES / "datasheet_spectrum.txt")
    datasheet.plot_spectrum(datasheet.pyplot(), frequencies, levels, "spectrum.png")
    assert (tmp_path / "spectrum.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert (tmp_path / "spectrum.png").stat().st_size < 150_000


SNDR_ROWS = [
    {"name": "sndr_5mhz", "figure": "model.sndr_5mhz_db", "min": 35, "unit": "dB", "about": "SNDR at 5 MHz"},
    {"name": "sndr_5mhz_mismatch", "figure": "model.sndr_5mhz_db", "min": 35, "unit": "dB", "samples": 5,
     "about": "SNDR at 5 MHz with mismatch"},
    {"name": "sndr_5mhz_transistors", "figure": "sine.sndr_db", "min": 35, "unit": "dB", "corners": ["tt"],
     "about": "SNDR of the transistor sine record"},
    {"name": "sndr_model_agreement", "figure": "sine.model_difference_db", "max": 1, "unit": "dB", "corners": ["tt"],
     "about": "model against the transistor sine record"},
]


def input_folder(folder, logs):
    """A run folder of the input bench holding the given log at each named corner."""
    for corner, log in logs.items():
        (folder / "spec" / "input" / corner).mkdir(parents=True)
        (folder / "spec" / "input" / corner / "run.log").write_text((CASES / log).read_text())
    return datasheet.Source(folder, "make input", "abc123")


def test_input_of_a_known_run(tmp_path):
    print("input capacitance of a known log at tt, slow not run")
    results = datasheet.read_input(input_folder(tmp_path, {"tt": "datasheet_input_run.log"}))
    assert results["slow"] is None
    found = results["tt"]
    assert found["cin_0v80_10mhz_pf"] == 22.5
    assert found["cin_1v30_100mhz_pf"] == 23.75
    assert found["input_pole_mhz"] == pytest.approx(132.629)
    assert found["vrefn_ua"] == -120.25


def test_bad_input_runs_fail(tmp_path):
    with pytest.raises(BadInput, match="1/\\(2 pi 50 ohm C\\)"):
        datasheet.read_input(input_folder(tmp_path / "pole", {"tt": "datasheet_input_wrong_pole.log"}))
    with pytest.raises(BadInput, match="truncated"):
        datasheet.read_input(input_folder(tmp_path / "short", {"slow": "datasheet_input_truncated.log"}))
    source = input_folder(tmp_path / "fallback", {"tt": "datasheet_input_run.log"})
    log = source.run("input", "tt") / "run.log"
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\n" + log.read_text())
    with pytest.raises(BadInput, match="transient fallback"):
        datasheet.read_input(source)
    source = input_folder(tmp_path / "largest", {"fast": "datasheet_input_run.log"})
    log = source.run("input", "fast") / "run.log"
    log.write_text(log.read_text().replace("cin_1v30_10mhz_pf = 24", "cin_1v30_10mhz_pf = 48"))
    with pytest.raises(BadInput, match="not the largest"):
        datasheet.read_input(source)
    log.write_text(log.read_text().replace("cin_1v30_10mhz_pf = 48\n", ""))
    with pytest.raises(BadInput, match="cin_1v30_10mhz_pf"):
        datasheet.read_input(source)


def test_input_table():
    source = datasheet.Source("build/input/run", "make input", "abc123")
    found = datasheet.read_figures(CASES / "datasheet_input_run.log", datasheet.INPUT_FIGURES)
    text = datasheet.input_table({"tt": found, "slow": None}, source)
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index("* - tt")
    assert lines[start:start + 4] == ["* - tt", "- 0.80", "- 22.50", "- 22.75"]
    assert lines[start + 8:start + 12] == ["* - tt", "- 1.30", "- 24.00", "- 23.75"]
    pole = lines.index("- 24.00", start + 12)
    assert lines[pole - 1:pole + 3] == ["* - tt", "- 24.00", "- 132.6", "- 1.200"]
    assert text.count(datasheet.NOT_RUN) == 3 * 2 + 3
    assert "``make input`` (commit abc123), whole converter, extracted core, other blocks schematic" in text


def test_supply_table():
    print("static currents at tt, converting currents of a known power log")
    found = datasheet.read_figures(CASES / "datasheet_input_run.log", datasheet.INPUT_FIGURES)
    power = datasheet.read_figures(CASES / "datasheet_power_run.log", datasheet.POWER_FIGURES)
    text = datasheet.supply_table({"tt": found, "slow": None}, datasheet.Source("build/input/run", "make input", "abc123"),
                                  power, datasheet.Source("build/signoff/trafold", "signoff run", "def456"))
    lines = [line.strip() for line in text.splitlines()]

    def row(name):
        start = lines.index(f"* - {name}")
        return lines[start + 1:start + 4]

    assert row("VDDA current") == ["- 4.500 mA", f"- {datasheet.NOT_RUN}", "- 4.515 mA"]
    assert row("VDDD current") == ["- 250.000 uA", f"- {datasheet.NOT_RUN}", "- 819.3 uA"]
    assert row("VREFP current") == ["- 120.5 uA", f"- {datasheet.NOT_RUN}", "- 120.5 uA"]
    assert row("VREFN current") == ["- -120.2 uA", f"- {datasheet.NOT_RUN}", "- -120.2 uA"]
    assert row("IBIAS current") == ["-", "-", "- -20.0 uA"]
    assert row("IBIAS voltage") == ["- 2.250 V", f"- {datasheet.NOT_RUN}", "-"]
    assert "total power 15.88 mW" in text
    assert "``signoff run`` (commit def456)" in text


def test_power_log(tmp_path):
    folder = tmp_path / "spec" / "power" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / "datasheet_power_run.log").read_text())
    found = datasheet.read_power(datasheet.Source(tmp_path))
    assert found["total_mw"] == pytest.approx(15.8832)
    assert found["ibias_ua"] == -20
    (folder / "run.log").write_text("Error: no such vector vrefp_a\n" + (CASES / "datasheet_power_run.log").read_text())
    with pytest.raises(BadInput, match="ngspice reported"):
        datasheet.read_power(datasheet.Source(tmp_path))
    (folder / "run.log").write_text("total_mw = 1.588320e+01\n")
    with pytest.raises(BadInput, match="vdda_ma"):
        datasheet.read_power(datasheet.Source(tmp_path))
    with pytest.raises(BadInput, match="no such file"):
        datasheet.read_power(datasheet.Source(tmp_path / "absent"))


def test_worst_in_either_order():
    low = {"name": "sndr", "min": 35}
    assert datasheet.worst(low, [36.0, 34.5, 35.2]) == 34.5
    assert datasheet.worst(low, [35.2, 34.5, 36.0]) == 34.5
    high = {"name": "sigma", "max": 0.2}
    assert datasheet.worst(high, [0.1, 0.3, 0.25]) == 0.3
    assert datasheet.worst(high, [0.25, 0.3, 0.1]) == 0.3
    both = {"name": "offset", "min": -1, "max": 1}
    assert datasheet.worst(both, [0.5, -0.8]) == -0.8
    assert datasheet.worst(both, [-0.8, 0.5]) == -0.8


def test_sndr_table_of_a_known_run():
    print("SNDR of the model without mismatch at four corners, with mismatch over five samples, and of the transistor record")
    values = datasheet.read_values(CASES / "datasheet_sndr_values.csv")
    text = datasheet.sndr_table(SNDR_ROWS, values, [datasheet.Source("build/signoff/trafold", "signoff run", "abc123")])
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index("* - Model without mismatch (``sndr_5mhz``)")
    assert lines[start + 1:start + 6] == ["- at least 35 dB", "- 36.4", "- 36.1", "- 36.2", "- 36.5"]
    start = lines.index("* - Model with mismatch, worst of 5 samples (``sndr_5mhz_mismatch``)")
    assert lines[start + 1:start + 3] == ["- at least 35 dB", "- 34.6 (samples 34.6 to 36.0 dB, 1 outside)"]
    assert lines[start + 3:start + 6] == ["-"] * 3
    start = lines.index("* - Whole converter on transistors, sine record (``sndr_5mhz_transistors``)")
    assert lines[start + 1:start + 6] == ["- at least 35 dB", "- 37.5", "-", "-", "-"]
    start = lines.index("* - Model on the record's instants, difference from the transistors (``sndr_model_agreement``)")
    assert lines[start + 1:] == ["- at most 1 dB", "- 0.66", "-", "-", "-"]
    assert "- ``signoff run`` (commit abc123)" in lines


def test_sndr_table_without_the_mismatch_row_fails():
    source = [datasheet.Source("build/signoff/trafold", "signoff run", "abc123")]
    values = datasheet.read_values(CASES / "datasheet_sndr_values_no_mismatch.csv")
    with pytest.raises(BadInput, match="lack the row sndr_5mhz_mismatch"):
        datasheet.sndr_table(SNDR_ROWS, values, source)
    values = datasheet.read_values(CASES / "datasheet_sndr_values.csv")
    with pytest.raises(BadInput, match="4 values, not its 5 samples"):
        datasheet.sndr_table(SNDR_ROWS, {**values, ("sndr_5mhz_mismatch", "tt"): values[("sndr_5mhz_mismatch", "tt")][:4]},
                             source)
    del values[("sndr_5mhz", "slow")]
    with pytest.raises(BadInput, match="lack the row sndr_5mhz at slow"):
        datasheet.sndr_table(SNDR_ROWS, values, source)
    with pytest.raises(BadInput, match="row sndr_5mhz_mismatch is not in the configuration"):
        datasheet.sndr_table(SNDR_ROWS[:1], values, source)


def test_sndr_table_without_the_transistor_record_fails():
    print("SNDR table of a run whose values lack the transistor sine record")
    source = [datasheet.Source("build/signoff/trafold", "signoff run", "abc123")]
    values = datasheet.read_values(CASES / "datasheet_sndr_values.csv")
    del values[("sndr_5mhz_transistors", "tt")]
    with pytest.raises(BadInput, match="lack the row sndr_5mhz_transistors at tt"):
        datasheet.sndr_table(SNDR_ROWS, values, source)
    values = datasheet.read_values(CASES / "datasheet_sndr_values.csv")
    del values[("sndr_model_agreement", "tt")]
    with pytest.raises(BadInput, match="lack the row sndr_model_agreement at tt"):
        datasheet.sndr_table(SNDR_ROWS, values, source)
    with pytest.raises(BadInput, match="row sndr_5mhz_transistors is not in the configuration"):
        datasheet.sndr_table(SNDR_ROWS[:2], values, source)


def test_generator_fails_on_a_run_without_the_mismatch_row(tmp_path, capsys, monkeypatch):
    print("whole generator on a run whose values lack sndr_5mhz_mismatch")
    monkeypatch.setattr(datasheet, "pyplot", lambda: None)
    monkeypatch.setattr(datasheet, "spec_rows", lambda: SNDR_ROWS)
    rows = run_folder(tmp_path / "rows", (CASES / "datasheet_sndr_values_no_mismatch.csv").read_text(),
                      (CASES / "datasheet_sndr_table.md").read_text())
    input_folder(tmp_path / "input", {corner: "datasheet_input_run.log" for corner in datasheet.CORNERS})
    status = datasheet.main(["--rows", str(rows), "--input", str(tmp_path / "input"), "--power", str(tmp_path / "absent"),
                             "--doc", str(tmp_path / "doc"), "--window", str(tmp_path / "absent"),
                             "--linearity", str(tmp_path / "absent"), "--settling", str(tmp_path / "absent"),
                             "--model", str(tmp_path / "absent")])
    error = capsys.readouterr().err
    assert status == 1
    assert "SNDR table: the values of" in error and "lack the row sndr_5mhz_mismatch" in error
    assert not (tmp_path / "doc" / "datasheet_sndr.rst").exists()
    assert (tmp_path / "doc" / "datasheet_input.rst").read_text().count("- 132.6") == 4
