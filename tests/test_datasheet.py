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


def test_spectrum_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", tmp_path)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    frequencies, levels = datasheet.read_spectrum(CASES / "datasheet_spectrum.txt")
    datasheet.plot_spectrum(datasheet.pyplot(), frequencies, levels, "spectrum.png")
    assert (tmp_path / "spectrum.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert (tmp_path / "spectrum.png").stat().st_size < 150_000
