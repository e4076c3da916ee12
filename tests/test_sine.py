"""Tests of the sine record bench's deck and its reading of the codes"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import benches.sine as sine  # noqa: E402
from measure.table import BadInput  # noqa: E402


@pytest.fixture
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")


def test_encoder_is_named_inside_the_run_folder(tmp_path, monkeypatch, signoff_files):
    print("ngspice lowercases the co-simulation path, so a run folder with capitals must not appear in it")
    encoder = tmp_path / "Build" / "trafold_encoder.vvp"
    encoder.parent.mkdir()
    encoder.write_bytes(b"#! vvp\n")
    monkeypatch.setattr(sine, "ENCODER", encoder)
    folder = tmp_path / "RunFolder"
    folder.mkdir()
    deck = sine.record_deck((8, 8), 5e6, folder)
    line = next(line for line in deck.splitlines() if line.startswith(".model encoder d_cosim"))
    assert 'sim_args=["./encoder.vvp"]' in line
    assert line == line.lower()
    assert (folder / "encoder.vvp").read_bytes() == b"#! vvp\n"


def test_deck_without_the_encoder_fails(tmp_path, monkeypatch, signoff_files):
    print("a record deck with no built encoder stops with a clear error")
    monkeypatch.setattr(sine, "ENCODER", tmp_path / "absent.vvp")
    with pytest.raises(BadInput, match="run make first"):
        sine.record_deck((8, 8), 5e6, tmp_path)


def test_ideal_codes_span_the_range():
    print("the ideal quantizer of the full-scale record reads codes 0 to 63 and stays inside them")
    frequency, cycles = sine.record_frequency()
    codes = sine.ideal_codes(frequency)
    assert len(codes) == sine.SAMPLES
    assert min(codes) == 0 and max(codes) == 63
    assert cycles % 2 == 1
