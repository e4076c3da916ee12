#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class BadNetlist(Exception):
    """The extracted netlist cannot be read."""


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise BadNetlist(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def schematic_counts(text, top):
    """How many devices of the schematic stand in parallel, by (model, gate, body, {drain, source}, l).

    The top cell is flattened one level of subcircuits deep, and an inner net n of instance x
    is named x_n, as the extraction names it. Names are compared in lower case."""
    cells, cell = {}, None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = cells.setdefault(words[1].lower(), {"ports": [w.lower() for w in words[2:]], "items": []})
        elif words[0].lower() == ".ends":
            cell = None
        elif cell is not None and words[0][:1].lower() == "x":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            cell["items"].append((words[0].lower(), nodes[:-1], nodes[-1], params))
    if top not in cells:
        raise BadNetlist(f"the schematic has no cell {top}")
    counts = {}

    def add(nodes, model, params):
        drain, gate, source, body = nodes
        key = (model, gate, body, frozenset((drain, source)), length_key(params["l"]))
        counts[key] = counts.get(key, 0) + 1

    for name, nodes, model, params in cells[top]["items"]:
        if MOS.match(model):
            add(nodes, model, params)
        elif model in cells:
            child = cells[model]
            mapping = dict(zip(child["ports"], nodes))
            for _, inner, inner_model, inner_params in child["items"]:
                if MOS.match(inner_model):
                    add([mapping.get(node, f"{name}_{node}") for node in inner], inner_model, inner_params)
    return counts


def length_key(text):
    return f"{value(text) * 1e6:.6g}"


def merge(lines, counts=None):
    """Lines of a flat netlist with every set of parallel fingers written as one device, or as
    as many equal devices as the schematic has in parallel there."""
    merged, order, out = {}, [], []
    inside = False
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = True
        if inside and words and words[0][:1].upper() == "X" and any(MOS.match(word) for word in words):
            model_at = next(i for i, word in enumerate(words) if MOS.match(word))
            if model_at != 5:
                raise BadNetlist(f"a MOS line without four nodes: {line.strip()}")
            drain, gate, source, body = words[1:5]
            params = dict(word.split("=", 1) for word in words[6:])
            if any(name not in params for name in (*SUMMED, "l")):
                raise BadNetlist(f"a MOS line without its sizes: {line.strip()}")
            key = (words[5], gate, body, frozenset((drain, source)), length_key(params["l"]))
            if key not in merged:
                merged[key] = {"name": words[0], "drain": drain, "source": source, "params": params,
                               "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
                order.append(key)
                out.append(key)
            device = merged[key]
            swapped = drain != device["drain"]
            for name in SUMMED:
                source_name = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(name, name) if swapped else name
                device["sums"][name] += value(params[source_name])
            device["fingers"] += int(params.get("ng", "1"))
            continue
        if words[:1] == [".ends"]:
            inside = False
        out.append(line)
    if not order:
        raise BadNetlist("no MOS device found")
    text, written = [], 0
    for item in out:
        if isinstance(item, tuple):
            device = merged[item]
            model, gate, body = item[0], item[1], item[2]
            lower = (model, gate.lower(), body.lower(), frozenset(n.lower() for n in item[3]), item[4])
            parts = (counts or {}).get(lower, 1)
            if device["fingers"] % parts:
                raise BadNetlist(f"{device['fingers']} fingers of {device['name']} do not split into "
                                 f"the schematic's {parts} devices")
            sums = {name: total / parts for name, total in device["sums"].items()}
            extra = " ".join(f"{name}={text}" for name, text in device["params"].items()
                             if name not in (*SUMMED, "l", "ng"))
            for part in range(parts):
                name = device["name"] if parts == 1 else f"{device['name']}_{part}"
                text.append(f"{name} {device['drain']} {gate} {device['source']} {body} {model} "
                            f"w={sums['w'] * 1e6:.6g}u l={device['params']['l']} ng={device['fingers'] // parts} "
                            f"as={sums['as'] * 1e12:.6g}p ad={sums['ad'] * 1e12:.6g}p "
                            f"ps={sums['ps'] * 1e6:.6g}u pd={sums['pd'] * 1e6:.6g}u {extra}".rstrip())
                written += 1
        else:
            text.append(item)
    return text, written


def main():
    if len(sys.argv) != 4:
        print("usage: merge_fingers.py EXTRACTED SCHEMATIC MERGED", file=sys.stderr)
        return 2
    source, schematic, target = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    if not schematic.is_file():
        print(f"merge_fingers: {schematic}: no such schematic", file=sys.stderr)
        return 1
    if not source.is_file():
        print(f"merge_fingers: {source}: no such netlist", file=sys.stderr)
        return 1
    lines = source.read_text().splitlines()
    if not any(line.split()[:1] == [".ends"] for line in lines):
        print(f"merge_fingers: {source}: no .ends line, so the netlist is truncated", file=sys.stderr)
        return 1
    try:
        top = next(line.split()[1] for line in lines if line.split()[:1] == [".subckt"]).lower()
        merged, devices = merge(lines, schematic_counts(schematic.read_text(), top))
    except BadNetlist as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    header = [f"* Generated by layout/merge_fingers.py from {source.name}: parallel fingers merged into as many",
              f"* devices as {schematic.name} has in parallel, capacitance kept"]
    target.write_text("\n".join(header + merged) + "\n")
    print(f"merge_fingers: {devices} MOS devices written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
