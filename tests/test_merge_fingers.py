"""Unit tests of the finger merge of an extraction"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import BadNetlist, merge, schematic_counts  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
EXTRACTED = """* cell, extracted by Magic
.subckt cell D G S B
X0 D G S B sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.4u pre_layout=0
X1 S G D B sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X2 D G S B sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
Cw0 D S 1.5e-15
.ends cell
"""


def test_parallel_fingers_become_one_device():
    print("two fingers in opposite orientation and one of another length")
    lines, devices = merge(EXTRACTED.splitlines())
    assert devices == 2
    merged = [line for line in lines if line.startswith("X0")][0]
    assert " D G S B " in merged
    assert "w=20u" in merged and "ng=2" in merged
    assert "as=6.8p" in merged and "ad=3.8p" in merged
    assert "ps=41.36u" in merged and "pd=20.76u" in merged
    assert any(line.startswith("X2") and "l=2u" in line and "w=10u" in line for line in lines)
    assert "Cw0 D S 1.5e-15" in lines


def test_source_and_drain_areas_follow_the_orientation():
    print("a source larger than the drain, given once each way")
    text = EXTRACTED.replace("X1 S G D B sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u",
                             "X1 S G D B sg13_hv_pmos ad=9p pd=20.68u as=1p ps=10.38u")
    lines, _ = merge(text.splitlines())
    merged = [line for line in lines if line.startswith("X0")][0]
    assert "as=12.4p" in merged and "ad=2.9p" in merged


SCHEMATIC = """* cell
.subckt half D G S B
xa D G S B sg13_hv_pmos w=20u l=0.4u ng=2
.ends half
.subckt cell D G S B
x1 D G S B half
x2 D G S B half
xlong D G S B sg13_hv_pmos w=10u l=2u
.ends cell
"""


def test_fingers_split_like_the_schematic():
    print("four fingers that the schematic draws as two devices of two")
    text = EXTRACTED.replace("X2 D G S B sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u",
                             "X2 D G S B sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.4u\n"
                             "X3 D G S B sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.4u\n"
                             "X4 D G S B sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u")
    counts = schematic_counts(SCHEMATIC, "cell")
    assert sorted(counts.values()) == [1, 2]
    lines, devices = merge(text.splitlines(), counts)
    halves = [line for line in lines if line.startswith("X0_")]
    assert devices == 3 and len(halves) == 2
    assert all("w=20u" in line and "ng=2" in line for line in halves)


def test_fingers_that_do_not_split_fail():
    print("two fingers against a schematic of three devices")
    counts = {key: 3 for key in schematic_counts(SCHEMATIC, "cell")}
    with pytest.raises(BadNetlist):
        merge(EXTRACTED.splitlines(), counts)


def test_a_line_without_sizes_fails():
    print("a MOS line with no w")
    with pytest.raises(BadNetlist):
        merge(EXTRACTED.replace(" w=10u l=0.4u", " l=0.4u", 1).splitlines())


def test_a_truncated_netlist_fails(tmp_path):
    print("an extraction cut off before .ends")
    source = tmp_path / "cut.spice"
    source.write_text("\n".join(EXTRACTED.splitlines()[:4]) + "\n")
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(schematic), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "truncated" in done.stderr
    assert not (tmp_path / "out.spice").exists()
