"""Tests of the layout's substrate-tie distance check (rule LU.b, part by part)"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pya
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import tie_distance  # noqa: E402

HEIGHT = 24.0


def cell_with(boxes):
    """A layout of one cell holding boxes (layer, x1, y1, x2, y2) in um."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(pya.DBox(*corners))
    return layout, cell


def tie(x):
    """A 1 um substrate tie at x, as tall as the active."""
    return [(tie_distance.ACTIV, x, 0, x + 1, HEIGHT), (tie_distance.PSD, x - 0.1, -0.1, x + 1.1, HEIGHT + 0.1)]


def test_active_within_reach_of_two_ties():
    print("N+ active from 2 to 38 um between ties at 0 and 39 um: its middle is 19 um from both")
    layout, cell = cell_with(tie(0) + [(tie_distance.ACTIV, 2, 0, 38, HEIGHT)] + tie(39))
    area, pieces, farthest = tie_distance.check(layout, cell)
    assert area == 0 and pieces == []
    assert 19.0 <= farthest <= 19.0 + 0.1


def test_middle_of_a_wide_active_out_of_reach():
    print("N+ active from 2 to 42 um between ties at 0 and 43 um: 2 um of its middle lie beyond 20 um")
    layout, cell = cell_with(tie(0) + [(tie_distance.ACTIV, 2, 0, 42, HEIGHT)] + tie(43))
    area, pieces, farthest = tie_distance.check(layout, cell)
    assert len(pieces) == 1
    assert pieces[0] == pytest.approx((22.0, HEIGHT / 2), abs=0.01)
    assert area == pytest.approx(2.0 * HEIGHT, rel=0.01)
    assert 21.0 <= farthest <= 21.0 + 0.1


def test_region_touching_a_tie_is_still_judged_part_by_part():
    print("one N+ region that reaches from 1 um to 30 um beside a single tie: its far end is out of reach")
    layout, cell = cell_with(tie(0) + [(tie_distance.ACTIV, 2, 0, 30, HEIGHT)])
    area, pieces, farthest = tie_distance.check(layout, cell)
    assert len(pieces) == 1
    assert area == pytest.approx(9.0 * HEIGHT, rel=0.01)
    assert 29.0 <= farthest <= 29.0 + 0.1


def test_well_and_implant_are_told_apart():
    print("active in NWell is no N+ to judge, and an NWell over a tie takes it away")
    far_in_well = [(tie_distance.ACTIV, 100, 0, 110, HEIGHT), (tie_distance.NWELL, 99, -1, 111, HEIGHT + 1)]
    layout, cell = cell_with(tie(0) + [(tie_distance.ACTIV, 2, 0, 10, HEIGHT)] + far_in_well)
    area, pieces, farthest = tie_distance.check(layout, cell)
    assert pieces == [] and farthest == pytest.approx(9.0, abs=0.1)

    layout, cell = cell_with(tie(0) + [(tie_distance.NWELL, -1, -1, 2, HEIGHT + 1),
                                      (tie_distance.ACTIV, 3, 0, 10, HEIGHT)] + tie(20))
    area, pieces, farthest = tie_distance.check(layout, cell)
    assert pieces == [] and farthest == pytest.approx(17.0, abs=0.1)


def test_nothing_to_judge_is_an_error():
    print("a cell with no N+ active, and one with no tie")
    layout, cell = cell_with(tie(0))
    with pytest.raises(ValueError, match="no N\\+ active"):
        tie_distance.check(layout, cell)
    layout, cell = cell_with([(tie_distance.ACTIV, 2, 0, 10, HEIGHT)])
    with pytest.raises(ValueError, match="no substrate tie"):
        tie_distance.check(layout, cell)


def draw_core(tmp_path, patch=None):
    """Draw the core from a copy of the layout script and the netlist, with an optional patch."""
    copy = tmp_path / "trafold"
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    if patch:
        subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-r", str(copy / "layout" / "trafold_core.py")],
                          cwd=copy, env=env, capture_output=True, text=True, timeout=300)


def test_core_ties_in_reach(tmp_path):
    print("the core as drawn: every part of its N+ active within 20 um of a substrate tie")
    run = draw_core(tmp_path)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert "rule LU.b: every part of N+ active outside NWell lies within" in run.stdout
    assert (tmp_path / "trafold" / "build" / "gds" / "trafold_core.gds").exists()


def test_sink_ties_every_second_refused(tmp_path):
    print("planted: a substrate tie beside every second sink device, as the kit's DRC deck lets pass")
    run = draw_core(tmp_path, "sink_ties_every_second.patch")
    print(run.stdout, run.stderr)
    assert run.returncode == 1
    assert "rule LU.b" in run.stderr and "in 48 pieces" in run.stderr
    assert not (tmp_path / "trafold" / "build" / "gds" / "trafold_core.gds").exists()
