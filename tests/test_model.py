"""Tests of the model bench's fits and readers"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.model import (DELAY_FREQUENCY, converter_deck, fit_folder, folder_taps, model_transitions,  # noqa: E402
                           one_printed, phase_delay, ring_weights, runtime_sources, sweep_deck)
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


def test_phase_delay():
    print("3 ns of delay at 10 MHz, and a lead fails")
    lag = 2 * math.pi * DELAY_FREQUENCY * 3e-9
    assert phase_delay(-0.1 - lag, -0.1) == pytest.approx(3e-9, rel=1e-9)
    assert phase_delay(-0.1 - 2 * lag, -0.1) == pytest.approx(6e-9, rel=1e-9)
    with pytest.raises(BadInput):
        phase_delay(0.2, 0.1)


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


def test_converter_deck_keeps_klu_away_from_noise(signoff_files):
    print("both AC runs come first on KLU, then the deck goes back to Sparse for both noise runs")
    deck = converter_deck((8, 8))
    assert ".option reltol=1e-5 klu" in deck
    lines = control_lines(deck)
    sparse = lines.index("option sparse")
    analyses = [(i, line.split()[0]) for i, line in enumerate(lines) if line.split()[:1] in (["ac"], ["noise"], ["op"])]
    assert [kind for _, kind in analyses] == ["ac", "ac", "noise", "noise"]
    assert all(i < sparse for i, kind in analyses if kind == "ac")
    assert all(i > sparse for i, kind in analyses if kind == "noise")


def test_converter_deck_operating_points(signoff_files):
    print("signal 0 and the noise at transition 32, signals 1 to 3 halfway between transitions 33 and 34")
    levels = [float(line.split("=")[1]) for line in control_lines(converter_deck((8, 8))) if line.startswith("alter vinput")]
    assert levels == [pytest.approx(0.80 + 32 * LSB, abs=1e-6), pytest.approx(0.80 + 33.5 * LSB, abs=1e-6),
                      pytest.approx(0.80 + 32 * LSB, abs=1e-6)]


def test_runtime_sources():
    print("the runtime files come from both global lists of the class makefile; a list without the library fails")
    classes = ("VM_CLASSES_FAST += \\\n  Vtop \\\n\nVM_GLOBAL_FAST += \\\n  verilated \\\n  verilated_timing \\\n\n"
               "VM_GLOBAL_SLOW += \\\n  verilated_threads \\\n\n")
    assert runtime_sources(classes) == ["verilated", "verilated_timing", "verilated_threads"]
    with pytest.raises(BadInput):
        runtime_sources("VM_GLOBAL_FAST += \\\n\nVM_GLOBAL_SLOW += \\\n\n")
