"""Input bench on known networks"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "input.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(tmp_path, network):
    """The input bench's deck with the converter swapped for a known network, run in ngspice."""
    lines = DECK.read_text().splitlines()
    kept = []
    skipping = False
    for line in lines:
        if line.startswith("xconverter"):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if line.startswith(".include ../"):
            continue
        if line.startswith(".include trafold_sources.spice"):
            line = f".include {ROOT / 'benches' / 'trafold_sources.spice'}"
        kept.append(line)
    assert any("trafold_sources.spice" in line for line in kept), "the deck no longer includes the bench sources"
    body = "\n".join(kept[1:])
    deck = "\n".join([kept[0], ".param vdd=3.3 vddd=1.2 trim_offset_word=8 trim_gain_word=8",
                      (CASES / network).read_text(), body]) + "\n"
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def test_known_network(tmp_path):
    print("input bench on 20 pF plus 10 pF behind 1 kohm, with known supply loads")
    done, found = run_bench(tmp_path, "input_network.sp")
    assert done.returncode == 0, done.stdout[-2000:]
    assert "trafold bench done" in done.stdout
    series = {f: 10 / (1 + (2 * math.pi * f * 1e3 * 10e-12) ** 2) for f in (10e6, 100e6)}
    for tag in ("0v80", "1v05", "1v30"):
        assert found[f"cin_{tag}_10mhz_pf"] == pytest.approx(20 + series[10e6], rel=1e-3)
        assert found[f"cin_{tag}_100mhz_pf"] == pytest.approx(20 + series[100e6], rel=1e-3)
    assert found["cin_max_pf"] == pytest.approx(20 + series[10e6], rel=1e-3)
    assert found["input_tau_ns"] == pytest.approx(50 * (20 + series[10e6]) * 1e-3, rel=1e-3)
    assert found["input_pole_mhz"] == pytest.approx(1e6 / (2 * math.pi * 50 * (20 + series[10e6])), rel=1e-3)
    assert found["vdda_ma"] == pytest.approx(3.3 + 0.02, rel=1e-3)
    assert found["vddd_ua"] == pytest.approx(100, rel=1e-3)
    assert found["vrefp_ua"] == pytest.approx((1.6127 - 0.3857) / 2e3 * 1e6, rel=1e-3)
    assert found["vrefn_ua"] == pytest.approx(-(1.6127 - 0.3857) / 2e3 * 1e6, rel=1e-3)
    assert found["ibias_v"] == pytest.approx(3.1, rel=1e-3)


def test_latch_between_states_fails(tmp_path):
    print("input bench with one latch output held at VDDD/2")
    done, found = run_bench(tmp_path, "input_network_metastable.sp")
    assert done.returncode != 0
    assert "latch output fine3 sits at 0.6" in done.stdout
    assert "trafold bench done" not in done.stdout
    assert "cin_max_pf" not in found


def test_failed_operating_point_fails(tmp_path):
    print("input bench on a network whose node equation v + 1 + v^2 = 0 has no real solution")
    network = (CASES / "input_network.sp").read_text() + "bnone nosolution 0 i = 1 + v(nosolution)*v(nosolution)\n"
    (tmp_path / "nosolution.sp").write_text(network + "rnone nosolution 0 1\n")
    done, found = run_bench(tmp_path, tmp_path / "nosolution.sp")
    assert done.returncode != 0
    assert "did not converge" in done.stdout
    assert "Transient op" not in done.stdout + done.stderr
    assert "vdda_ma" not in found
