"""Tests of the model bench's fits and readers"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import benches.model as model  # noqa: E402
from benches.model import (TAPS, converter_deck, fit_folder, folder_taps, headers,  # noqa: E402
                           latch_offsets, model_transitions, one_printed, parameter_lines, ring_weights, runtime_sources,
                           sample_levels, sample_seed, searched_offsets, sweep_deck)
from measure import LSB  # noqa: E402
from measure.table import BadInput  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_ring_interpolates_between_folder_nodes():
    print("interpolated nodes lie on the line between folder nodes, the last against folder 0 inverted")
    weights = ring_weights(1.36)
    for j in range(4):
        for m in range(1, 4):
            for k in range(4):
                low = weights[4 * k][j]
                high = weights[4 * k + 4][j] if k < 3 else -weights[0][j]
                assert weights[4 * k + m][j] == pytest.approx(((4 - m) * low + m * high) / 4, abs=1e-12)


def test_ring_weights_known_values():
    print("a folder's own node keeps most of its signal, and more with longer segments")
    short, long = ring_weights(0.5), ring_weights(4.0)
    assert 0.5 < short[0][0] < long[0][0] < 1.0
    assert long[0][0] == pytest.approx(1 / (1 + 2 / (4 * 4.0)), abs=0.03)
    assert short[4][0] > 0 > short[12][0]
    for j in range(4):
        assert weights_symmetric(short, j)


def weights_symmetric(weights, j):
    """Folder j's neighbours on both sides see the same share."""
    after = weights[(4 * j + 4) % 16][j] * (-1 if j == 3 else 1)
    before = weights[(4 * j - 4) % 16][j] * (-1 if j == 0 else 1)
    return abs(after - before) < 1e-12


def synthetic_folder(j, gain, width, shifted, shift):
    levels = {tap: 0.80 + tap * LSB for tap in range(-40, 101, 4)}
    inputs = [0.68 + 0.002 * i for i in range(371)]
    target = [gain * sum(sign * math.tanh((v - levels[tap] - (shift if tap == shifted else 0.0)) / width)
                         for tap, sign in folder_taps(j)) for v in inputs]
    return inputs, target, levels


def test_fit_recovers_a_folder():
    print("fit of folder 1 with its pair at T36 shifted by 2 mV")
    inputs, target, levels = synthetic_folder(1, 0.3, 0.07, 36, 0.002)
    parameters, rms = fit_folder(inputs, target, folder_taps(1), levels)
    assert rms < 1e-5
    assert parameters[0] == pytest.approx(0.3, rel=1e-3)
    assert parameters[1] == pytest.approx(0.07, rel=1e-3)
    offsets = dict(zip([tap for tap, _ in folder_taps(1)], parameters[2:]))
    assert offsets[36] == pytest.approx(0.002, abs=2e-5)
    assert abs(offsets[20]) < 2e-5 and abs(offsets[52]) < 2e-5


def test_fit_sees_the_sign_of_a_shift():
    print("the same shift down is fitted down")
    inputs, target, levels = synthetic_folder(2, 0.3, 0.09, 40, -0.002)
    parameters, _ = fit_folder(inputs, target, folder_taps(2), levels)
    offsets = dict(zip([tap for tap, _ in folder_taps(2)], parameters[2:]))
    assert offsets[40] == pytest.approx(-0.002, abs=2e-5)


def test_folder_taps_alternate():
    print("folder 0 from TM32 and folder 2 from TM40, signs alternating")
    assert folder_taps(0)[:3] == [(-32, 1), (-16, -1), (0, 1)]
    assert folder_taps(2)[:3] == [(-40, -1), (-24, 1), (-8, -1)]
    assert [tap for tap, _ in folder_taps(3)][-1] == 92


def test_model_transitions():
    print("transitions half-way between the sweep points around each code step")
    levels, falls = model_transitions(CASES / "model_sweep_good.txt")
    assert levels == {1: pytest.approx(0.8085), 2: pytest.approx(0.8165), 3: pytest.approx(0.8165)}
    assert falls == 0


def test_falling_code_keeps_last_rise():
    print("a code that rises to 3, falls to 1 and rises to 2 again counts one fall")
    levels, falls = model_transitions(CASES / "model_sweep_falling.txt")
    assert levels == {1: pytest.approx(0.8085), 2: pytest.approx(0.8605), 3: pytest.approx(0.8085)}
    assert falls == 1


def test_bad_sweeps_fail():
    print("missing, short and garbled sweeps fail")
    for name in ("model_sweep_absent.txt", "model_sweep_short.txt", "model_sweep_garbled.txt"):
        with pytest.raises(BadInput):
            model_transitions(CASES / name)


def test_printed_values():
    print("a value printed once is read, a missing or repeated one fails")
    log = "mag(fold) = 2.25e+00\nph(fold) = -2.9e-01\nph(fold) = -3.0e-01\n"
    assert one_printed(log, "mag(fold)") == [2.25]
    assert one_printed(log, "ph(fold)", 2) == [-0.29, -0.30]
    with pytest.raises(BadInput):
        one_printed(log, "ph(fold)")
    with pytest.raises(BadInput):
        one_printed(log, "onoise_total")
    with pytest.raises(BadInput):
        one_printed("onoise_total = nan\n", "onoise_total")


@pytest.fixture
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")


def control_lines(deck):
    return deck.split(".control\n")[1].splitlines()


def test_sweep_deck_leaves_the_comparators_out(signoff_files):
    print("the DC sweep runs the front end alone and writes the ring, the taps and the sample currents")
    deck = sweep_deck((8, 8))
    assert "trafold_comparator" not in deck and "trafold_analog" not in deck
    assert "xcore VIN " in deck and "xladder VREFP VREFN " in deck
    assert "dc vinput 0.68 1.42 0.002" in deck
    table = next(line for line in control_lines(deck) if line.startswith("wrdata"))
    assert "v(r0)" in table and "v(r31)" in table and "v(tm40)" in table and "v(t100)" in table
    assert table.endswith("i(vload_top) i(vsegment_top)")


def test_converter_deck_order(signoff_files):
    print("the sine transient first with the clock held low, then the AC on KLU at reltol 1e-5, then both noise runs on Sparse")
    deck = converter_deck((8, 8))
    assert ".option klu" in deck and "sin(1.05 0.25 5.004882812e+06 0 0 0)" in deck
    lines = control_lines(deck)
    sparse = lines.index("option sparse")
    analyses = [(i, line.split()[0]) for i, line in enumerate(lines) if line.split()[:1] in (["ac"], ["noise"], ["op"], ["tran"])]
    assert [kind for _, kind in analyses] == ["tran", "ac", "noise", "noise"]
    assert lines.index("alter @vclock[pulse] = [ 0 0 4.95n 100p 100p 4.9n 10n ]") < analyses[0][0]
    assert analyses[0][0] < lines.index("option reltol=1e-5") < analyses[1][0] < sparse < analyses[2][0]
    table = lines[analyses[0][0] + 1]
    assert table.startswith("wrdata converter_lags.txt") and table.count(".outp)") == 19


def test_converter_deck_kicks_every_latch(signoff_files):
    print("each of the 19 set-reset latch outputs is pulled low once, early in the lead-in, before the control block")
    deck = converter_deck((8, 8))
    netlist = deck.split(".control\n")[0].splitlines()
    kicks = [line.split() for line in netlist if line.startswith("ikick_")]
    outputs = [f"FINE{n}" for n in range(16)] + [f"COARSE{n}" for n in range(3)]
    assert sorted(kick[1] for kick in kicks) == sorted(outputs)
    assert all(kick[2] == "0" and " ".join(kick[3:]) == "pulse(0 50u 0.1n 50p 50p 0.5n 1)" for kick in kicks)


def test_converter_deck_operating_point(signoff_files):
    print("the AC and the noise at transition 32, where fine comparator 0 and coarse comparator 1 balance")
    levels = [float(line.split("=")[1]) for line in control_lines(converter_deck((8, 8))) if line.startswith("alter vinput")]
    assert levels == [pytest.approx(0.80 + 32 * LSB, abs=1e-6)]


def test_runtime_sources():
    print("the runtime files come from both global lists of the class makefile; a list without the library fails")
    classes = ("VM_CLASSES_FAST += \\\n  Vtop \\\n\nVM_GLOBAL_FAST += \\\n  verilated \\\n  verilated_timing \\\n\n"
               "VM_GLOBAL_SLOW += \\\n  verilated_threads \\\n\n")
    assert runtime_sources(classes) == ["verilated", "verilated_timing", "verilated_threads"]
    with pytest.raises(BadInput):
        runtime_sources("VM_GLOBAL_FAST += \\\n\nVM_GLOBAL_SLOW += \\\n\n")


# 16 fine and 3 coarse offsets, all different, in mV
FINE = [0.5 * n - 3.1 for n in range(16)]
COARSE = [-2.25, 0.75, 1.5]


def offsets_log(fine, coarse, names=None):
    names = names or [str(n) for n in range(16)] + [f"coarse{i}" for i in range(3)]
    values = [value * 1e-3 for value in [*fine, *coarse]]
    return "".join(f"offset_{name}         =  {value:.6e}\n" for name, value in zip(names, values))


def converter_stub():
    levels = {tap: 0.80 + tap * LSB for tap in range(-40, 101, 4)}
    return {"levels": levels, "fits": [[0.3 + j, 0.07, *[1e-4 * i for i in range(9)]] for j in range(4)],
            "weights": ring_weights(1.36), "delays": {k: 5e-9 + 1e-12 * k for k in range(1, 64)},
            "shifts": {k: 1e-5 * (k - 32) for k in range(1, 64)}, "coarse_delays": [3e-9, 3.1e-9, 3.2e-9],
            "coarse_shifts": [-1e-4, 0.0, 1e-4],
            "noise_fine": 1e-4, "noise_coarse": 2e-4, "ring_mode": 0.95, "tap_32": levels[32]}


def parameter_values(lines, name):
    rows = [line.split() for line in lines if line.split()[:1] == [name]]
    return {int(index): float(value) for _, index, value in rows}


def test_sample_offsets_reach_every_comparator(signoff_files, monkeypatch):
    print("a sample searches 19 comparators, coarse ones at their own taps, and each offset lands on its own line")
    decks = []

    def fake_run(deck, name, folder):
        decks.append(deck)
        return offsets_log(FINE, COARSE)

    monkeypatch.setattr(model, "run", fake_run)
    converter = converter_stub()
    offsets = latch_offsets(Path("."), converter, 3)
    deck = decks[0]
    assert deck.count("trafold_comparator") == 19
    assert ".option method=trap reltol=1e-4" in deck and "tran 200p " in deck
    assert "bplus_coarse0 drivep_coarse0 0 v=0.8938+" in deck and "bplus_coarse2 drivep_coarse2 0 v=1.2063+" in deck
    assert "bplus_15 drivep_15 0 v=0.9500+" in deck

    lines = parameter_lines(converter, offsets, "tt", 3)
    assert parameter_values(lines, "latch_offset_fine") == {n: pytest.approx(FINE[n] * 1e-3, abs=1e-12) for n in range(16)}
    assert parameter_values(lines, "latch_offset_coarse") == {i: pytest.approx(COARSE[i] * 1e-3, abs=1e-12)
                                                               for i in range(3)}
    assert "mismatch sample 3" in lines[0]


def test_sample_offsets_in_the_other_order(signoff_files, monkeypatch):
    print("the same offsets reversed are written reversed, so no index is taken from a sort")
    monkeypatch.setattr(model, "run", lambda deck, name, folder: offsets_log(FINE[::-1], COARSE[::-1]))
    lines = parameter_lines(converter_stub(), latch_offsets(Path("."), converter_stub(), 1), "tt", 1)
    assert parameter_values(lines, "latch_offset_fine")[0] == pytest.approx(FINE[15] * 1e-3, abs=1e-12)
    assert parameter_values(lines, "latch_offset_coarse")[0] == pytest.approx(COARSE[2] * 1e-3, abs=1e-12)


def test_nominal_offsets_are_shared(signoff_files, monkeypatch):
    print("a nominal run searches one fine and one coarse comparator over 256 mV and gives each copy its offset")
    decks = []

    def fake_run(deck, name, folder):
        decks.append(deck)
        return "offset_fine = 2.5e-04\noffset_coarse = -1.25e-03\n"

    monkeypatch.setattr(model, "run", fake_run)
    lines = parameter_lines(converter_stub(), latch_offsets(Path("."), converter_stub(), None), "tt", None)
    assert decks[0].count("trafold_comparator") == 2
    assert "i=128000000.0*pow(2" in decks[0]
    assert set(parameter_values(lines, "latch_offset_fine").values()) == {2.5e-4}
    assert set(parameter_values(lines, "latch_offset_coarse").values()) == {-1.25e-3}
    assert len(parameter_values(lines, "latch_offset_fine")) == 16
    assert len(lines) == 4 + len(TAPS) * 2 + 4 + 4 + 64 + 63 + 63 + 3 + 3 + 16 + 3 + 3
    assert parameter_values(lines, "transition_delay") == {k: pytest.approx(5e-9 + 1e-12 * k, rel=1e-6) for k in range(1, 64)}
    assert parameter_values(lines, "transition_shift")[1] == pytest.approx(-3.1e-4, rel=1e-6)
    assert parameter_values(lines, "coarse_delay") == {i: pytest.approx(3e-9 + 1e-10 * i, rel=1e-6) for i in range(3)}


def test_wrong_offset_count_fails():
    print("15 fine offsets or 4 coarse ones give no parameter file")
    with pytest.raises(BadInput):
        parameter_lines(converter_stub(), {"fine": [0.0] * 15, "coarse": [0.0] * 3}, "tt", 1)
    with pytest.raises(BadInput):
        parameter_lines(converter_stub(), {"fine": [0.0] * 16, "coarse": [0.0] * 4}, "tt", 1)


NAMES = [str(n) for n in range(16)] + [f"coarse{i}" for i in range(3)]


def test_searched_offsets_read():
    print("19 offsets read by name, in volts")
    found = searched_offsets((CASES / "model_offsets_sample.log").read_text(), NAMES, 8e-3)
    assert found["0"] == pytest.approx(-3.1e-3) and found["15"] == pytest.approx(4.4e-3)
    assert found["coarse0"] == pytest.approx(-2.25e-3)


@pytest.mark.parametrize("log, problem", [
    (offsets_log(FINE, COARSE).replace("offset_coarse1", "xoffset_coarse1"), "a missing coarse offset"),
    (offsets_log(FINE, COARSE).replace("-3.100000e-03", "-3.1e-0x3"), "a garbled value"),
    (offsets_log(FINE, COARSE).replace("-3.100000e-03", "nan"), "a value that is not a number"),
    (offsets_log(FINE, COARSE).replace("-3.100000e-03", "-7.950000e-03"), "a value at the range's edge"),
    (offsets_log(FINE, COARSE) + "offset_7 = 1e-3\n", "a comparator printed twice"),
    (offsets_log(FINE, COARSE) + "offset_fine = 1e-3\n", "an unknown comparator"),
    ("", "an empty log"),
])
def test_bad_offset_logs_fail(log, problem):
    print(f"an offset log with {problem} fails")
    with pytest.raises(BadInput):
        searched_offsets(log, NAMES, 8e-3)


def test_truncated_offset_log_fails():
    print("the offset log cut after comparator 9 fails")
    text = (CASES / "model_offsets_truncated.log").read_text()
    with pytest.raises(BadInput):
        searched_offsets(text, NAMES, 8e-3)


def test_sample_seed(monkeypatch):
    print("no seed or seed 0 is a nominal run, 1 and up a sample, anything else fails")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert sample_seed() is None
    for text, expected in (("0", None), ("", None), ("4", 4), ("12", 12)):
        monkeypatch.setenv("SIGNOFF_SEED", text)
        assert sample_seed() == expected
    for text in ("-1", "two", "1.5"):
        monkeypatch.setenv("SIGNOFF_SEED", text)
        with pytest.raises(BadInput):
            sample_seed()


def test_sample_levels():
    print("an offset moves a rising transition up and a falling one down, by offset over slope")
    transistor = {1: 0.80 + LSB, 17: 0.80 + 17 * LSB, 33: 0.80 + 33 * LSB}
    slopes = {1: 2.0, 17: -2.0, 33: 4.0}
    offsets = [0.0] * 16
    offsets[1] = 2e-3
    levels = sample_levels(transistor, slopes, offsets)
    assert levels[1] - transistor[1] == pytest.approx(1e-3, abs=1e-15)
    assert levels[17] - transistor[17] == pytest.approx(-1e-3, abs=1e-15)
    assert levels[33] - transistor[33] == pytest.approx(0.5e-3, abs=1e-15)


CELLS = """* cells
.subckt trafold_core VIN T0 VBP VBPC VBCAS VBN R0 R1 VDDA VSS
xin R0 VIN CS VDDA sg13_hv_pmos w=320u l=0.4u ng=16
xtap R1 T0 CS VDDA sg13_hv_pmos w=320u l=0.4u ng=16
xload0 R0 VSS VSS rppd w=6u l=115u b=0
.ends trafold_core
.subckt trafold_comparator INP INN CLK Q VBP VBPC VDDA VDDD VSS
xinput OUT INP TAIL VDDA sg13_hv_pmos w=8u l=1u
.ends trafold_comparator
"""


def test_sample_headers(tmp_path, monkeypatch):
    print("a sample sweeps the core split as drawn and runs its converter deck with every device's mismatch off")
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    assert headers(tmp_path, None) == (None, None)
    sweep, converter = headers(tmp_path, 2)
    assert sweep[1] == f'.include "{tmp_path / "cells_drawn.spice"}"'
    assert converter[1] == f'.include "{tmp_path / "cells_no_mismatch.spice"}"'
    drawn = (tmp_path / "cells_drawn.spice").read_text()
    assert drawn.count("sg13_hv_pmos") == 17 and "xin_7 " in drawn and "xinput OUT INP" in drawn
    quiet = [line for line in (tmp_path / "cells_no_mismatch.spice").read_text().splitlines() if line.startswith("x")]
    assert len(quiet) == 4 and all(line.endswith(" mm_ok=0") for line in quiet)
    assert converter_deck((8, 8), converter).count("cells_no_mismatch.spice") == 1
