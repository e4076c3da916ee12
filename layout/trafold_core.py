# trafold_core layout

import re
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tie_distance  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "trafold_core.spice"
OUTPUT = ROOT / "build" / "gds" / "trafold_core.gds"

UM = 1000
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_text": (8, 25),
    "psd": (14, 0), "via1": (19, 0), "metal2": (10, 0), "metal2_text": (10, 25), "via2": (29, 0),
    "metal3": (30, 0), "metal3_text": (30, 25), "via3": (49, 0), "metal4": (50, 0), "metal4_text": (50, 25),
    "nwell": (31, 0), "extblock": (111, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}

BUS_WIDTH = 0.4
BUS_PITCH = 1.0
TRACK_WIDTH = 0.3
TRACK_PITCH = 1.0
VIA = 0.19
VIA_PAD = 0.29
TIE_WIDTH = 1.0
MIM_ENCLOSURE = 0.6


def micrometres(text):
    """A SPICE size such as 320u or 0.4u, in micrometres."""
    match = re.fullmatch(r"([-+0-9.eE]+)([unp]?)", text)
    if not match:
        raise SystemExit(f"layout: unreadable size {text!r} in {NETLIST}")
    return float(match.group(1)) * {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}[match.group(2)]


def read_netlist(path):
    """Ports and items of every subcircuit of the core's netlist."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    cells, cell = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            cell = cells.setdefault(words[1], {"ports": words[2:], "items": {}})
        elif words[0].lower() == ".ends":
            cell = None
        elif cell is not None and words[0][0].lower() == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            cell["items"][words[0]] = {"model": nodes[-1], "nodes": nodes[:-1], "params": params}
    return cells


def size(item):
    """Width, length, fingers and multiplier of a device line."""
    params = item["params"]
    return (micrometres(params["w"]), micrometres(params["l"]), int(params.get("ng", 1)), int(params.get("m", 1)))


class Drawing:
    """Shapes of the layout's top cell, in micrometres."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise SystemExit("layout: the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(pya.Box(
            round(min(x1, x2) * UM), round(min(y1, y2) * UM), round(max(x1, x2) * UM), round(max(y1, y2) * UM)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer + "_text"]).insert(pya.Text(text, pya.Trans(round(x * UM), round(y * UM))))

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.add_pcell_variant(self.library, self.library.layout().pcell_id(name), params)
        self.cell.insert(pya.CellInstArray(self.variants[key], pya.Trans(round(x * UM), round(y * UM))))

    def via(self, lower, x, y):
        """A via from metal lower to the metal above it, centred at (x, y)."""
        half, pad = VIA / 2, VIA_PAD / 2
        self.box(f"via{lower}", x - half, y - half, x + half, y + half)
        self.box(f"metal{lower}", x - pad, y - pad, x + pad, y + pad)
        self.box(f"metal{lower + 1}", x - pad, y - pad, x + pad, y + pad)

    def cuts(self, layer, x1, y1, x2, y2, size=VIA, space=0.22):
        """As many square cuts as fit in the box, centred in it."""
        pitch = size + space
        columns, rows = int((x2 - x1 + space) / pitch + 1e-6), int((y2 - y1 + space) / pitch + 1e-6)
        left = (x1 + x2 - columns * pitch + space) / 2
        bottom = (y1 + y2 - rows * pitch + space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def mim(self, width, length, right, sum_y, spine_x):
        """A cmim with its bottom plate ending at right and its top plate just under sum_y; the top
        plate goes up to a metal4 line at sum_y, the bottom plate across to a metal3 spine at spine_x."""
        x0, y0 = right - MIM_ENCLOSURE - width, sum_y - 1.8 - length
        self.pcell("cmim", x0, y0, w=f"{width:g}u", l=f"{length:g}u")
        corner = x0 + width

        # lift the top plate to a metal5 island above the bottom plate
        self.box("metal5", corner - 2.8, sum_y - 0.6, corner + 1.4, sum_y + 0.6)
        self.cuts("topvia1", corner - 2.45, sum_y - 0.21, corner - 1.15, sum_y + 0.21, size=0.42, space=0.42)
        self.box("topmetal1", corner - 2.9, y0 + length - 1.0, corner - 0.5, sum_y + 0.7)

        # drop the island to the summing line
        self.cuts("via4", corner - 0.4, sum_y - 0.45, corner + 1.3, sum_y + 0.45)
        self.box("metal4", corner - 0.4, sum_y - 0.4, corner + 1.3, sum_y + 0.4)
        self.hline(4, corner, 0.0, sum_y)

        # run the bottom plate across the spines and down to its own
        middle = y0 + length / 2
        self.box("metal5", right - 0.5, middle - 1.0, spine_x + 0.35, middle + 1.0)
        self.cuts("via4", spine_x - 0.1, middle - 0.75, spine_x + 0.1, middle + 0.75)
        self.box("metal4", spine_x - 0.2, middle - 0.85, spine_x + 0.2, middle + 0.85)
        self.cuts("via3", spine_x - 0.1, middle - 0.75, spine_x + 0.1, middle + 0.75)

    def stack(self, lower, upper, x, y):
        for level in range(lower, upper):
            self.via(level, x, y)
        for level in range(lower + 1, upper):
            self.box(f"metal{level}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def hline(self, level, x1, x2, y, width=BUS_WIDTH):
        self.box(f"metal{level}", x1, y - width / 2, x2, y + width / 2)

    def vline(self, level, x, y1, y2, width=TRACK_WIDTH):
        self.box(f"metal{level}", x - width / 2, y1, x + width / 2, y2)

    def tie(self, kind, x, y1, y2, net_y):
        """A well (n) or substrate (p) tie column from y1 to y2 at x, strapped in metal1 to a metal2 bus at net_y."""
        self.pcell("ntap1" if kind == "n" else "ptap1", x, y1, w=f"{TIE_WIDTH:g}u", l=f"{y2 - y1:g}u")
        centre = x + TIE_WIDTH / 2
        self.vline(1, centre, min(net_y, y1 + 0.2), max(net_y, y2 - 0.2), width=0.84)
        self.via(1, centre, net_y)


class Row:
    """Instances of one hv MOS type side by side, gates up to metal2 buses, strips down to others.

    Strip i of an instance is its source for even i and its drain for odd i."""

    GAP = 0.40

    def __init__(self, drawing, kind, finger, length, y, gate_nets, strip_nets):
        self.d, self.kind, self.finger, self.length, self.y = drawing, kind, finger, length, y
        self.pitch = length + 0.38
        self.gate_y = {net: y + finger + 1.2 + i * BUS_PITCH for i, net in enumerate(gate_nets)}
        self.strip_y = {net: y - 1.2 - i * BUS_PITCH for i, net in enumerate(strip_nets)}
        self.top = y + finger + 1.2 + (len(gate_nets) - 0.5) * BUS_PITCH
        self.bottom = y - 1.2 - (len(strip_nets) - 0.5) * BUS_PITCH
        self.left = self.right = None

    def width(self, fingers):
        return fingers * self.pitch + 0.30

    def place(self, x, fingers, gate, drain, source):
        """Draw one instance with its active area from x; return where the next may start."""
        model = "pmosHV" if self.kind == "p" else "nmosHV"
        self.d.pcell(model, x, self.y, w=f"{fingers * self.finger:g}u", l=f"{self.length:g}u", ng=f"{fingers}")
        top = self.y + self.finger

        # gate strap over every finger, one contact
        first, last = x + 0.34, x + 0.34 + (fingers - 1) * self.pitch + self.length
        middle = (first + last) / 2
        self.d.box("gatpoly", first, top + 0.10, last, top + 0.50)
        self.d.box("cont", middle - 0.08, top + 0.25, middle + 0.08, top + 0.41)
        self.d.box("metal1", middle - 0.145, top + 0.20, middle + 0.145, self.gate_y[gate])
        self.d.via(1, middle, self.gate_y[gate])

        # strips down to their buses
        for index in range(fingers + 1):
            centre = x + 0.15 + index * self.pitch
            bus = self.strip_y[drain if index % 2 else source]
            self.d.box("metal1", centre - 0.08, bus, centre + 0.08, self.y)
            self.d.via(1, centre, bus)
        self.left = x if self.left is None else self.left
        self.right = x + self.width(fingers)
        return self.right + self.GAP

    def implant(self):
        """One pSD region over the instances placed since the last call, so no gap is left between theirs."""
        if self.kind == "p" and self.left is not None:
            self.d.box("psd", self.left - 0.18, self.y - 0.40, self.right + 0.18, self.y + self.finger + 0.40)
        self.left = self.right = None

    def bus(self, net, x1, x2):
        y = self.gate_y.get(net, self.strip_y.get(net))
        self.d.hline(2, x1, x2, y)
        return y


def cascode_items_by_source(items, net):
    """The output cascode whose source is the summing node net."""
    for item in items.values():
        if item["nodes"][2] == net:
            return item
    raise SystemExit(f"layout: no output cascode on {net}")


def interleave(first, second, count):
    """ABBA order of count instances of each of two devices."""
    order = []
    while len(order) < 2 * count:
        order += [first, second, second, first]
    return order[:2 * count]


def main():
    cells = read_netlist(NETLIST)
    pair_cell, core = cells["trafold_core_pair"]["items"], cells["trafold_core"]
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("trafold_core")
    d = Drawing(layout, top)

    # device sizes, from the pair cell's devices by the port on their gates
    ports = cells["trafold_core_pair"]["ports"]
    by_gate = {}
    for item in pair_cell.values():
        by_gate.setdefault(item["nodes"][1], []).append(item)
    if set(by_gate) != {ports[0], ports[1], "VBP", "VBPC"}:
        raise SystemExit(f"layout: the pair cell has gates on {sorted(by_gate)}, not on VIN, TAP, VBP and VBPC")
    pair_sizes = {size(item) for item in by_gate[ports[0]] + by_gate[ports[1]]}
    if len(pair_sizes) != 1:
        raise SystemExit("layout: the pair devices must all have one size")
    pair_w, pair_l, pair_ng, pair_m = pair_sizes.pop()
    if pair_ng % 2 or pair_m != 1:
        raise SystemExit("layout: a pair device needs an even number of fingers and no multiplier")
    finger = pair_w / pair_ng
    pair_instances = len(by_gate[ports[0]]) * pair_ng // 2
    if len(by_gate[ports[1]]) != len(by_gate[ports[0]]):
        raise SystemExit("layout: the two sides of a pair need the same number of devices")
    tail_sizes = {net: {size(item) for item in by_gate[net]} for net in ("VBP", "VBPC")}
    if any(len(sizes) != 1 for sizes in tail_sizes.values()):
        raise SystemExit("layout: the tail units must all have one size")
    source_w, source_l, source_ng, _ = next(iter(tail_sizes["VBP"]))
    cascode_w, cascode_l, cascode_ng, _ = next(iter(tail_sizes["VBPC"]))
    source_units = sum(size(item)[3] for item in by_gate["VBP"])
    if abs(cascode_w - source_w) > 1e-6 or cascode_ng != source_ng or sum(size(item)[3] for item in by_gate["VBPC"]) != source_units:
        raise SystemExit("layout: the tail cascode units must have the width and count of the source units")
    unit_fingers = max(1, round(source_w / source_ng / finger)) * source_ng
    unit_finger = source_w / unit_fingers

    folders = {}
    for name, item in core["items"].items():
        match = re.fullmatch(r"xfold(\d)_t(m?)(\d+)", name)
        if match:
            tap = (-1 if match.group(2) else 1) * int(match.group(3))
            _, tap_net, din, dtap = item["nodes"][:4]
            folders.setdefault(int(match.group(1)), []).append((tap, tap_net, din, dtap))

    sink_items = {item["nodes"][0]: item for name, item in core["items"].items() if re.fullmatch(r"xsink\d+", name)}
    cascode_items = {item["nodes"][0]: item for name, item in core["items"].items() if re.fullmatch(r"xcascode\d+", name)}
    load_items = {item["nodes"][0]: item for name, item in core["items"].items() if re.fullmatch(r"xload\d+", name)}
    ring_items = {int(name[5:]): item for name, item in core["items"].items() if re.fullmatch(r"xring\d+", name)}
    sink_w, sink_l, sink_ng, _ = size(next(iter(sink_items.values())))
    sink_finger = sink_w / sink_ng
    cascode_item = next(iter(cascode_items.values()))
    out_w, out_l, out_ng, _ = size(cascode_item)
    if out_ng % 2:
        raise SystemExit("layout: an output cascode needs an even number of fingers")

    # folder bands, bottom to top: sinks, tail sources, tail cascodes, pairs, summing lines
    spines = {net: -3.0 - i * TRACK_PITCH for i, net in enumerate(["VIN", "VBP", "VBPC", "VDDA", "VBN", "VSS"])}
    band_bottom = 8.0
    bands = []
    for folder in sorted(folders):
        pairs = sorted(folders[folder])
        nets = sorted({din for _, _, din, _ in pairs}, key=lambda net: int(net[3:]))
        outputs = [cascode_items_by_source(cascode_items, net) for net in nets]
        sink_y = band_bottom + 1.2 + 2.5 * BUS_PITCH
        source_y = sink_y + sink_finger + 1.2 + BUS_PITCH + 6.0 + 1.2 + 2 * BUS_PITCH
        cascode_y = source_y + unit_finger + 1.2 + BUS_PITCH + 1.2 + 2 * BUS_PITCH + 1.0
        pair_y = cascode_y + unit_finger + 1.2 + BUS_PITCH + 1.2 + 3 * BUS_PITCH + 1.0

        sink_row = Row(d, "n", sink_finger, sink_l, sink_y, ["VBN"], ["VSS", "RA", "RB"])
        source_row = Row(d, "p", unit_finger, source_l, source_y, ["VBP"], ["MID", "VDDA"])
        cascode_row = Row(d, "p", unit_finger, cascode_l, cascode_y, ["VBPC"], ["CS", "MID"])
        pair_row = Row(d, "p", finger, pair_l, pair_y, ["VIN", "TAP", "VDDA"], ["CS", "DA", "DB"])
        sum_y = {nets[0]: pair_row.top + 1.5, nets[1]: pair_row.top + 2.5}

        x = 0.0
        slot_edges = []
        for tap, tap_net, din, dtap in pairs:
            slot_edges.append(x)
            start = x + TIE_WIDTH + 1.0
            inner = start
            for index, side in enumerate(interleave("A", "B", pair_instances)):
                # well tie every twelve instances, strapped up to the row's own VDDA line
                if index and index % 12 == 0:
                    pair_row.implant()
                    d.tie("n", inner + 0.6, pair_row.y, pair_row.y + finger, pair_row.gate_y["VDDA"])
                    inner += 0.6 + TIE_WIDTH + 1.0
                gate, drain = ("VIN", "DA") if side == "A" else ("TAP", "DB")
                inner = pair_row.place(inner, 2, gate, drain, "CS")
            pair_end = inner - Row.GAP

            # tail units centred under their pair, with a well tie on either side
            group = []
            for row, gate, drain, source in ((source_row, "VBP", "MID", "VDDA"), (cascode_row, "VBPC", "CS", "MID")):
                width = row.width(unit_fingers)
                span = source_units * width + (source_units - 1) * Row.GAP
                cursor = (start + pair_end) / 2 - span / 2
                group += [cursor, cursor + span]
                for unit in range(source_units):
                    cursor = row.place(cursor, unit_fingers, gate, drain, source)
            for x_tie in (min(group) - 1.0 - TIE_WIDTH, max(group) + 1.0):
                d.tie("n", x_tie, source_row.y, cascode_row.y + unit_finger, source_row.strip_y["VDDA"])
            slot_end = pair_end + 1.0

            # local buses and their links in metal3
            for net in ("TAP", "DA", "DB"):
                pair_row.bus(net, start - 0.3, pair_end + 0.3)
            y_cs_pair = pair_row.bus("CS", start - 0.3, pair_end + 0.3)
            y_cs_tail = cascode_row.bus("CS", start - 0.3, pair_end + 0.3)
            y_mid_top = cascode_row.bus("MID", start - 0.3, pair_end + 0.3)
            y_mid_bottom = source_row.bus("MID", start - 0.3, pair_end + 0.3)
            tracks = [start + 0.5 + i * TRACK_PITCH for i in range(4)]
            d.vline(3, tracks[0], y_cs_tail, y_cs_pair)
            d.via(2, tracks[0], y_cs_tail)
            d.via(2, tracks[0], y_cs_pair)
            d.vline(3, tracks[1], y_mid_bottom, y_mid_top)
            d.via(2, tracks[1], y_mid_bottom)
            d.via(2, tracks[1], y_mid_top)
            for track, net, local_net in ((tracks[2], din, "DA"), (tracks[3], dtap, "DB")):
                bus_y = pair_row.strip_y[local_net]
                d.vline(3, track, bus_y, sum_y[net])
                d.via(2, track, bus_y)
                d.via(3, track, sum_y[net])
            d.label("metal2", tap_net, start, pair_row.gate_y["TAP"])
            for row in (source_row, cascode_row, pair_row):
                row.implant()
            x = slot_end
        slot_edges.append(x)
        band_right = x + TIE_WIDTH

        # well ties between the slots, strapped to VDDA
        for edge in slot_edges:
            d.tie("n", edge, source_row.y, pair_row.y + finger, source_row.strip_y["VDDA"])
        d.box("nwell", -1.0, source_row.bottom - 0.5, band_right + 1.0, pair_row.top + 0.5)

        # sinks of the folder's two outputs in ABBA order, a substrate tie beside every one, so
        # that no part of their N+ active lies beyond the 20 um of rule LU.b from a tie
        order = interleave("A", "B", sink_ng)
        cursor = 0.0
        for side in order:
            d.tie("p", cursor, sink_row.y, sink_row.y + sink_finger, sink_row.strip_y["VSS"])
            cursor += TIE_WIDTH + 1.0
            cursor = sink_row.place(cursor, 1, "VBN", "RA" if side == "A" else "RB", "VSS") + 0.6
        d.tie("p", cursor, sink_row.y, sink_row.y + sink_finger, sink_row.strip_y["VSS"])
        sink_right = cursor + TIE_WIDTH
        for net, y in sink_row.strip_y.items():
            d.hline(2, spines["VSS"] - 0.5 if net == "VSS" else -0.5, sink_right + 0.5, y)
        d.via(2, spines["VSS"], sink_row.strip_y["VSS"])
        y = sink_row.bus("VBN", spines["VBN"] - 0.5, sink_right)
        d.via(2, spines["VBN"], y)

        # global buses and the summing lines
        for row, net in ((pair_row, "VIN"), (pair_row, "VDDA"), (cascode_row, "VBPC"), (source_row, "VBP"), (source_row, "VDDA")):
            y = row.bus(net, spines[net] - 0.5, band_right)
            d.via(2, spines[net], y)
        for net, y in sum_y.items():
            d.hline(4, 0.0, band_right, y)
        bands.append({"nets": nets, "sum_y": sum_y, "pair_row": pair_row, "sink_row": sink_row,
                      "band_right": band_right, "outputs": outputs})
        band_bottom = sum_y[nets[1]] + 3.0

    top_y = band_bottom
    right = max(band["band_right"] for band in bands)

    # output cascodes at the right end of each band, each in its own well tied to its source
    cascode_left = right + 4.0
    r_lines = {}
    for band in bands:
        pair_row = band["pair_row"]
        x = cascode_left
        for net, item in zip(band["nets"], band["outputs"]):
            drain, gate, source, bulk = item["nodes"][:4]
            row = Row(d, "p", out_w / out_ng, out_l, pair_row.y, ["VBCAS"], ["SUM", "ROUT"])
            well_left = x
            d.tie("n", x + 1.0, row.y, row.y + row.finger, row.strip_y["SUM"])
            if bulk != source:
                raise SystemExit(f"layout: output cascode on {source} must have its well on its source")
            cursor = x + 1.0 + TIE_WIDTH + 1.0
            for unit in range(out_ng // 2):
                cursor = row.place(cursor, 2, "VBCAS", "ROUT", "SUM")
            row.implant()
            end = cursor - Row.GAP
            d.box("nwell", well_left, row.bottom - 0.5, end + 1.0, row.top + 0.5)
            for bus in ("SUM", "ROUT", "VBCAS"):
                row.bus(bus, well_left + 1.0, end + 0.5)
            # summing line down to the cascode's source bus
            sum_track = end - 0.2
            d.hline(4, right, sum_track + 0.5, band["sum_y"][net])
            d.vline(3, sum_track, row.strip_y["SUM"], band["sum_y"][net])
            d.via(2, sum_track, row.strip_y["SUM"])
            d.via(3, sum_track, band["sum_y"][net])
            r_lines[drain] = (end + 0.6, row.strip_y["ROUT"])
            band.setdefault("gate_y", row.gate_y["VBCAS"])
            x = end + 4.0
        band["cascode_right"] = x
    cascode_right = max(band["cascode_right"] for band in bands)

    # cascode gate spine
    vbcas_x = cascode_right + 1.0
    for band in bands:
        d.hline(2, cascode_left + 1.0, vbcas_x + 0.5, band["gate_y"])
        d.via(2, vbcas_x, band["gate_y"])
    d.vline(3, vbcas_x, bands[0]["gate_y"] - 0.5, bands[-1]["gate_y"] + 0.5)
    d.label("metal3", "VBCAS", vbcas_x, bands[0]["gate_y"])

    # loads in a column of bars
    folder_nodes = sorted(load_items, key=lambda net: int(net[1:]))
    load_w, load_l, _, _ = size(next(iter(load_items.values())))
    load_left = vbcas_x + 4.0
    load_bottom = 8.0
    track_left = load_left + len(folder_nodes) * (load_w + 3.0) + 3.0
    tracks = {net: track_left + i * 1.5 for i, net in enumerate(folder_nodes)}
    vss_y = 4.0
    for i, net in enumerate(folder_nodes):
        x = load_left + i * (load_w + 3.0)
        d.pcell("rppd", x, load_bottom, w=f"{load_w:g}u", l=f"{load_l:g}u", b="0")
        top_head = load_bottom + load_l + 0.28
        bottom_head = load_bottom - 0.28
        d.via(1, x + load_w / 2, bottom_head)
        d.vline(2, x + load_w / 2, vss_y, bottom_head, width=0.4)
        d.via(1, x + load_w / 2, top_head)
        height = top_head + 1.0 + (len(folder_nodes) - 1 - i) * 1.0
        d.hline(2, x + load_w / 2 - 0.15, tracks[net] + 0.3, height)
        d.vline(2, x + load_w / 2, top_head, height, width=0.3)
        d.via(2, tracks[net], height)

    # ring rows beside the tracks, one row of eight segments a band, a dummy at each end
    ring_w, ring_l, _, _ = size(ring_items[0])
    ring_left = track_left + len(folder_nodes) * 1.5 + 4.0
    ring_pitch = ring_w + 2.5
    vss_track = ring_left - 2.0
    vss_right = ring_left + 9 * ring_pitch + ring_w + 3.0
    spans = {net: [] for net in tracks}
    for r, band in enumerate(bands):
        y0 = band["pair_row"].y - 10.0
        for position in range(10):
            x = ring_left + position * ring_pitch
            d.pcell("rppd", x, y0, w=f"{ring_w:g}u", l=f"{ring_l:g}u", b="0")
        heads = {"bottom": y0 - 0.28, "top": y0 + ring_l + 0.28}
        # dummies, both heads on VSS
        for position in (0, 9):
            x = ring_left + position * ring_pitch
            side = x - 0.9 if position == 0 else x + ring_w + 0.9
            d.hline(1, min(side, x + ring_w / 2), max(side, x + ring_w / 2), heads["top"], width=0.3)
            d.hline(1, min(side, x + ring_w / 2), max(side, x + ring_w / 2), heads["bottom"], width=0.3)
            d.vline(1, side, heads["bottom"] - 0.15, heads["top"] + 0.15, width=0.3)
        d.via(1, ring_left - 0.9, heads["bottom"])
        d.hline(2, vss_track - 0.3, ring_left - 0.9 + 0.15, heads["bottom"])
        d.via(2, vss_track, heads["bottom"])
        d.via(1, ring_left + 9 * ring_pitch + ring_w + 0.9, heads["bottom"])
        d.hline(2, ring_left + 9 * ring_pitch + ring_w + 0.75, vss_right + 0.3, heads["bottom"])
        d.via(2, vss_right, heads["bottom"])
        # segments 8r .. 8r + 7 in a serpentine, node k of the row between segments k - 1 and k
        segments = [ring_items[8 * r + i]["nodes"][:2] for i in range(8)]
        names = [segments[0][0]] + [second for _, second in segments]
        if any(segments[i][0] != names[i] for i in range(8)):
            raise SystemExit(f"layout: ring segments {8 * r} to {8 * r + 7} do not form a chain")
        spots = {k: [] for k in range(9)}
        for i in range(8):
            centre = ring_left + (i + 1) * ring_pitch + ring_w / 2
            spots[i].append((centre, "bottom" if i % 2 == 0 else "top"))
            spots[i + 1].append((centre, "top" if i % 2 == 0 else "bottom"))
        for k, places in spots.items():
            net = names[k]
            y = heads[places[0][1]]
            xs = [x for x, _ in places]
            d.hline(1, min(xs) - 0.3, max(xs) + 0.3, y, width=0.46)
            d.label("metal1", net, (min(xs) + max(xs)) / 2, y)
            if net in tracks:
                if y != heads["bottom"]:
                    raise SystemExit(f"layout: folder node {net} is not at the bottom of its ring row")
                outward = y - 1.2 * (1 + k // 4)
                d.vline(1, xs[0], outward, y, width=0.3)
                d.via(1, xs[0], outward)
                d.hline(2, tracks[net] - 0.3, xs[0] + 0.3, outward)
                d.via(2, tracks[net], outward)
                spans[net].append(outward)

    # folder-node tracks: cascode drain, sink drains, load and ring nodes of each net
    for band in bands:
        sink_row = band["sink_row"]
        for index, item in enumerate(band["outputs"]):
            drain = item["nodes"][0]
            line_y = sink_row.strip_y["RA" if index == 0 else "RB"]
            d.hline(4, 0.0, tracks[drain] + 0.3, line_y)
            d.stack(2, 4, 0.5, line_y)
            d.via(3, tracks[drain], line_y)
            x, y = r_lines[drain]
            d.vline(3, x, line_y, y)
            d.via(2, x, y)
            d.via(3, x, line_y)
            spans[drain].append(line_y)
    for net, x in tracks.items():
        span = spans[net]
        low = min(span + [8.0 + load_l + 0.28 + 1.0])
        high = max(span + [8.0 + load_l + 0.28 + 1.0 + 1.0 * len(tracks)])
        d.vline(3, x, low - 0.3, high + 0.3)

    # ground
    d.hline(2, spines["VSS"] - 0.5, vss_track + 0.5, vss_y)
    d.via(2, spines["VSS"], vss_y)
    d.via(2, vss_track, vss_y)
    d.vline(3, vss_track, vss_y - 0.3, top_y)
    d.hline(2, vss_track, vss_right + 0.3, vss_y)
    d.via(2, vss_right, vss_y)
    d.vline(3, vss_right, vss_y - 0.3, top_y)

    # place the input-slope capacitors left of the spines, each beside its own band
    band_of = {net: band for band in bands for net in band["nets"]}
    for name, item in core["items"].items():
        if item["model"] != "cap_cmim":
            continue
        if len(item["nodes"]) != 2 or item["nodes"][0] not in band_of or item["nodes"][1] != "VIN":
            raise SystemExit(f"layout: {name} is on {' '.join(item['nodes'])}; a cap_cmim must have its top plate "
                             "on a summing net and its bottom plate on VIN")
        band = band_of[item["nodes"][0]]
        if "mim" in band:
            raise SystemExit(f"layout: {name} and {band['mim']} both sit on the band of {' and '.join(band['nets'])}")
        band["mim"] = name
        width, length, _, multiplier = size(item)
        if multiplier != 1:
            raise SystemExit(f"layout: {name} has m={multiplier}; draw one capacitor a line")
        d.mim(width, length, min(spines.values()) - 2.0, band["sum_y"][item["nodes"][0]], spines["VIN"])

    # global spines
    for net, x in spines.items():
        d.vline(3, x, vss_y - 0.5, top_y)
        d.label("metal3", net, x, top_y - 1.0)

    # rule LU.b part by part, which the kit's DRC deck does not judge
    area, pieces, farthest = tie_distance.check(layout, top)
    if pieces:
        where = ", ".join(f"({x:.2f}, {y:.2f})" for x, y in pieces[:4])
        raise SystemExit(f"layout: rule LU.b: {area:.1f} um2 of N+ active in {len(pieces)} pieces lies farther than "
                         f"{tie_distance.LU_B:g} um from every substrate tie, at {where}"
                         + (f" and {len(pieces) - 4} more" if len(pieces) > 4 else ""))
    print(f"layout: rule LU.b: every part of N+ active outside NWell lies within {farthest:.2f} um of a substrate tie "
          f"(limit {tie_distance.LU_B:g} um)")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"layout: wrote {OUTPUT}")


if __name__ == "__main__":
    # KLayout's -r drops a SystemExit's message and returns 0, which make takes for success, so
    # print the message and exit with 1
    try:
        main()
    except SystemExit as error:
        if isinstance(error.code, str):
            print(error.code, file=sys.stderr)
            raise SystemExit(1) from None
        raise
