"""Unit tests of the mismatch bench's device classes and arguments"""

import pytest

from benches.mismatch import arguments, device_class, main, netlist_with_one_class, sample_seed, split_as_drawn
from measure.table import BadInput

SCHEMATIC = """* cells
.subckt trafold_core_pair VIN TAP DIN DTAP VBP VBPC VDDA
xsource mid VBP VDDA VDDA sg13_hv_pmos w=40u l=2u m=5
xin DIN VIN CS VDDA sg13_hv_pmos w=320u l=0.4u ng=16
xtap DTAP TAP CS VDDA sg13_hv_pmos w=320u l=0.4u ng=16
.ends trafold_core_pair
.subckt trafold_core VIN T0 VBP VBPC VBCAS VBN R0 R1 VDDA VSS
xcascode0 R0 VBCAS sum0 sum0 sg13_hv_pmos w=240u l=0.4u ng=12
xload0 R0 VSS VSS rppd w=6u l=115u b=0
xring0 R0 R1 VSS rppd w=2u l=36.7u b=0
.ends trafold_core
"""

EXTRACTED = """* trafold_core, extracted
.subckt trafold_core VIN T48 VBP VBPC VBCAS VBN R0 R1 VDDA VSS
X0 xfold0_t48_cs T48 sum16 VDDA sg13_hv_pmos w=320u l=0.4u ng=16 pre_layout=0
X1 VDDA VBP xfold3_t76_mid VDDA sg13_hv_pmos w=200u l=2u ng=10 pre_layout=0
X2 R0 VBN VSS VSS sg13_hv_nmos w=260u l=10u ng=13 pre_layout=0
X3 VSS VSS VSS rppd w=2u l=36.7u
X4 R0 R1 VSS rppd w=2u l=36.7u
Cw0 R0 VSS 1e-15
.ends trafold_core
"""


@pytest.mark.parametrize("cell, model, nodes, expected", [
    ("trafold_core_pair", "sg13_hv_pmos", ["DIN", "VIN", "CS", "VDDA"], "pairs"),
    ("trafold_core_pair", "sg13_hv_pmos", ["DTAP", "TAP", "CS", "VDDA"], "pairs"),
    ("trafold_core_pair", "sg13_hv_pmos", ["mid", "VBP", "VDDA", "VDDA"], "tails"),
    ("trafold_core", "sg13_hv_pmos", ["xfold0_t48_cs", "T48", "sum16", "VDDA"], "pairs"),
    ("trafold_core", "sg13_hv_pmos", ["R0", "VBCAS", "sum0", "sum0"], "sinks"),
    ("trafold_core", "sg13_hv_nmos", ["R0", "VBN", "VSS", "VSS"], "sinks"),
    ("trafold_core", "rppd", ["R0", "VSS", "VSS"], "loads"),
    ("trafold_core", "rppd", ["R0", "R1", "VSS"], "loads"),
    ("trafold_bias", "sg13_hv_pmos", ["source", "VBP", "VDDA", "VDDA"], "tails"),
    ("trafold_ladder", "rppd", ["A", "B", "VSS"], "ladder"),
    ("trafold_comparator", "sg13_lv_nmos", ["SP", "OUTN", "TAIL", "VSS"], "comparators"),
])
def test_device_class(cell, model, nodes, expected):
    print(f"{model} on {' '.join(nodes)} in {cell}")
    assert device_class(cell, model, nodes) == expected


def test_unknown_device_fails():
    print("a core device on no known net")
    with pytest.raises(BadInput):
        device_class("trafold_core", "sg13_hv_pmos", ["A", "B", "C", "VDDA"])


@pytest.mark.parametrize("netlist", [SCHEMATIC, EXTRACTED])
def test_only_one_class_keeps_mismatch(netlist):
    print("every device but the pairs gets mm_ok=0")
    lines = netlist_with_one_class(netlist, "pairs").splitlines()
    devices = [line for line in lines if line[:1].lower() == "x"]
    kept = [line for line in devices if not line.endswith("mm_ok=0")]
    assert kept and all("VIN" in line or " T" in line or "TAP" in line for line in kept)
    assert len(kept) < len(devices)
    assert not any(line.startswith("Cw") and "mm_ok" in line for line in lines)


def test_core_devices_split_as_drawn():
    print("a 16-finger pair device, an m=5 tail and a ladder switch")
    lines = split_as_drawn(SCHEMATIC + """.subckt trafold_ladder A B G VSS
xswitch A G B VSS sg13_hv_nmos w=1000u l=0.45u ng=50
.ends trafold_ladder
""").splitlines()
    pairs = [line for line in lines if line.startswith("xin_")]
    tails = [line for line in lines if line.startswith("xsource_")]
    assert len(pairs) == 8 and all("w=40u" in line or "w=4e-05" in line for line in pairs)
    assert all("ng=2" in line for line in pairs)
    assert len(tails) == 5 and all("w=40u" in line and "m=" not in line for line in tails)
    assert sum(line.startswith("xcascode0_") for line in lines) == 6
    assert any(line.startswith("xswitch ") and "ng=50" in line for line in lines)


def test_extracted_devices_split_as_drawn():
    print("merged extraction: 16 pair fingers, 10 tail fingers")
    lines = split_as_drawn(EXTRACTED).splitlines()
    assert sum(line.startswith("X0_") for line in lines) == 8
    assert sum(line.startswith("X1_") for line in lines) == 5
    widths = [line for line in lines if line.startswith("X1_")]
    assert all("w=4e-05" in line and "ng=2" in line for line in widths)


def test_odd_fingers_split_one_a_finger():
    print("a sink of 13 fingers")
    lines = split_as_drawn(EXTRACTED).splitlines()
    sinks = [line for line in lines if line.startswith("X2_")]
    assert len(sinks) == 13 and all("ng=1" in line for line in sinks)


def test_shares_only_when_asked():
    print("no flag, --shares, and a shortened flag")
    assert not arguments([]).shares
    assert arguments(["--shares"]).shares
    with pytest.raises(SystemExit) as stopped:
        arguments(["--share"])
    assert stopped.value.code != 0


@pytest.mark.parametrize("seed", ["", "0", "x", "-1"])
def test_shares_refuse_a_run_without_mismatch(seed, monkeypatch, tmp_path):
    print(f"SIGNOFF_SEED={seed!r}")
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BadInput):
        sample_seed()
    assert main(["--shares"]) == 1
    assert not list(tmp_path.iterdir())


def test_sample_seed(monkeypatch):
    print("SIGNOFF_SEED=3")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert sample_seed() == 3
