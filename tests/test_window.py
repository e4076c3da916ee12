"""Unit tests of the input window bench"""

from pathlib import Path

import pytest

from benches.window import decisions, decode, read_codes, window
from measure import FIRST_LEVEL, LSB
from measure.table import BadInput, read_table

CASES = Path(__file__).parent / "cases"
STEP_LSB = 0.1


def ideal_points(first=-30.0, last=100.0, step=STEP_LSB):
    """Sweep inputs in volts and the decisions of an ideal converter, with bit n of fine set
    where (x - n) mod 32 lies in (0, 16)."""
    count = int(round((last - first) / step)) + 1
    inputs, points = [], []
    for i in range(count):
        x = first + i * step
        fine = sum(1 << n for n in range(16) if 0 < (x - n) % 32 < 16)
        coarse = sum(1 << b for b, tap in enumerate((12, 32, 52)) if x > tap)
        inputs.append(FIRST_LEVEL + x * LSB)
        points.append((fine, coarse))
    return inputs, points


def lsb(volts):
    return (volts - FIRST_LEVEL) / LSB


def test_ideal_decisions_give_the_designed_window(tmp_path):
    print("ideal decisions through the encoder")
    inputs, points = ideal_points()
    codes = decode(points, tmp_path)
    low, high = window(inputs, codes)
    print(f"window {lsb(inputs[low]):.2f} to {lsb(inputs[high]):.2f} LSB")
    assert lsb(inputs[low]) == pytest.approx(-15.0, abs=STEP_LSB + 1e-6)
    assert lsb(inputs[high]) == pytest.approx(79.0, abs=STEP_LSB + 1e-6)
    assert codes[inputs.index(min(inputs, key=lambda v: abs(lsb(v) - 30.5)))] == 30


def test_encoder_codes_in_range(tmp_path):
    print("codes of ideal decisions from 0 to 63")
    inputs, points = ideal_points(first=0.5, last=63.5, step=1.0)
    assert decode(points, tmp_path) == list(range(64))


def test_decode_fails_without_points(tmp_path):
    with pytest.raises(BadInput, match="no points"):
        decode([], tmp_path)


def test_window_walks_out_from_the_middle():
    print("window of a known code list")
    inputs = [0.60 + 0.05 * i for i in range(19)]
    codes = [17, 9, 0, 0, 0, 3, 10, 20, 30, 40, 50, 60, 63, 63, 63, 63, 46, 63, 63]
    low, high = window(inputs, codes)
    assert (low, high) == (2, 15)


def test_window_stops_at_a_wrap_in_either_order():
    print("a wrapped point close to the transfer on either side")
    inputs = [0.60 + 0.05 * i for i in range(19)]
    codes = [0, 0, 0, 5, 0, 3, 10, 20, 30, 40, 50, 60, 63, 63, 63, 63, 63, 63, 1]
    assert window(inputs, codes) == (4, 17)
    codes = [1, 0, 0, 0, 0, 3, 10, 20, 30, 40, 50, 60, 63, 5, 63, 63, 63, 63, 63]
    assert window(inputs, codes) == (1, 12)


def test_window_fails_at_the_sweep_ends():
    inputs = [0.60 + 0.05 * i for i in range(19)]
    with pytest.raises(BadInput, match="start of the sweep"):
        window(inputs, [0, 0, 0, 0, 0, 3, 10, 20, 30, 40, 50, 60, 63, 63, 63, 63, 63, 63, 1])
    with pytest.raises(BadInput, match="end of the sweep"):
        window(inputs, [1, 0, 0, 0, 0, 3, 10, 20, 30, 40, 50, 60, 63, 63, 63, 63, 63, 63, 63])
    with pytest.raises(BadInput, match="not in the sweep"):
        window(inputs, [0] * 19)
    with pytest.raises(BadInput):
        window(inputs, [0] * 18)


def test_decisions_of_a_known_table():
    print("decisions of tests/cases/window_sweep.txt")
    inputs, points = decisions(read_table(CASES / "window_sweep.txt"))
    assert inputs == [0.7, 1.1, 1.4]
    assert points == [(0x0001, 0b000), (0x8000, 0b011), (0xfffe, 0b111)]


def test_decisions_need_every_column():
    data = read_table(CASES / "window_sweep.txt")
    del data["v(t32)"]
    with pytest.raises(BadInput, match="v\\(t32\\)"):
        decisions(data)


def test_bad_code_files(tmp_path):
    path = tmp_path / "codes.txt"
    with pytest.raises(BadInput, match="no such file"):
        read_codes(path, 3)
    path.write_text("1\n2\n")
    with pytest.raises(BadInput, match="2 codes for 3"):
        read_codes(path, 3)
    path.write_text("1\nx\n3\n")
    with pytest.raises(BadInput, match="not a code"):
        read_codes(path, 3)
    path.write_text("1\n64\n3\n")
    with pytest.raises(BadInput, match="not a code"):
        read_codes(path, 3)


def test_bench_fails_outside_signoff(tmp_path, monkeypatch, capsys):
    import benches.window as bench

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
