#!/usr/bin/env python3
"""SPICE netlist from a Yosys JSON netlist on the sky130_fd_sc_hd cells."""

import argparse
import json
import re
import sys
from collections import OrderedDict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lasso_notch.netlist import spice_lines  # noqa: E402

PORT_ORDER = (
    "clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 "
    "p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b chop chop_b "
    "chop_straight chop_straight_b chop_cross chop_cross_b clear clear_b strobe "
    "code0 code1 code2 vdd vss"
).split()

CELL_PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Bus ports whose SPICE names differ from bus_index
BUS_NAMES = {
    "therm": "therm{}",
    "code": "code{}",
}


def log(message):
    print(f"spice_from_yosys: {message}", file=sys.stderr, flush=True)


def read_kit_cells(path):
    """Return each kit cell's pin list and body lines."""
    cells = {}
    name = None
    for line in spice_lines(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "body": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and not line.startswith("*"):
            cells[name]["body"].append(line)
    return cells


def parse_value(text):
    """Return a SPICE number such as 1e+06u or 420000u as a float."""
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    number = float(match.group(1))
    suffix = match.group(2).lower()
    return number * suffixes.get(suffix[:1], 1.0) if suffix else number


def rewrite_body(body, merge):
    """Add junction geometry to each transistor and merge parallel fingers."""
    groups = OrderedDict()
    for line in body:
        words = line.split()
        if len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
            sys.exit(f"spice_from_yosys: cannot read the kit line {line}")
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        width = parse_value(params["w"])
        length = parse_value(params["l"])

        # Place the junctions of a single finger, in micrometres under the models' scale
        geometry = {
            "w": f"{width:.4g}",
            "l": f"{length:.4g}",
            "ad": f"{0.29 * width:.4g}",
            "as": f"{0.29 * width:.4g}",
            "pd": f"{2 * (width + 0.29):.4g}",
            "ps": f"{2 * (width + 0.29):.4g}",
        }
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, tuple(geometry.items()))
        if not merge:
            key = key + (words[0],)
        groups.setdefault(key, []).append(words[0])

    lines = []
    for key, names in groups.items():
        (drain, source), gate, bulk, model, geometry = key[:5]
        text = " ".join(f"{name}={value}" for name, value in geometry)
        count = len(names)
        if count > 1:
            text += f" m={count} mult={count}"
        lines.append(f"{names[0]} {drain} {gate} {source} {bulk} {model} {text}")
    return lines


def net_names(module):
    """Name every net bit, preferring port names and then short public names."""
    names = {}
    ports = module["ports"]
    for port, info in ports.items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if len(bits) == 1:
                names[bit] = port
            else:
                names[bit] = BUS_NAMES.get(port, port + "_{}").format(index)
    candidates = sorted(
        module["netnames"].items(),
        key=lambda item: (item[1].get("hide_name", 0), item[0].startswith("$"), len(item[0])),
    )
    used = set(names.values())
    for netname, info in candidates:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if bit in names or isinstance(bit, str):
                continue
            base = re.sub(r"[^A-Za-z0-9_]", "_", netname).strip("_")
            if not base[:1].isalpha():
                base = "net_" + base
            name = base if len(bits) == 1 else f"{base}_{index}"
            while name in used:
                name += "_"
            names[bit] = name
            used.add(name)
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="phase_gen")
    parser.add_argument("--no-merge", action="store_true", help="keep every finger as its own device")
    arguments = parser.parse_args()

    # Read both netlists
    log(f"reading {arguments.netlist}")
    module = json.loads(Path(arguments.netlist).read_text())["modules"][arguments.top]
    log(f"reading {arguments.kit}")
    kit = read_kit_cells(arguments.kit)

    # Check the ports
    names = net_names(module)
    ports = [names[bit] for info in module["ports"].values() for bit in info["bits"]]
    missing = set(PORT_ORDER) - set(ports) - {"vdd", "vss"}
    extra = set(ports) - set(PORT_ORDER)
    if missing or extra:
        sys.exit(f"spice_from_yosys: port mismatch, missing {sorted(missing)}, extra {sorted(extra)}")

    # Connect the instances by pin name
    instances = []
    used_cells = []
    for index, (instance, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"spice_from_yosys: {instance} is a {kind}, which is not a kit cell")
        if kind not in used_cells:
            used_cells.append(kind)
        nodes = []
        for pin in kit[kind]["pins"]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                sys.exit(f"spice_from_yosys: {instance} pin {pin} is not connected")
            bit = bits[0]
            if bit in ("0", "1"):
                nodes.append("vss" if bit == "0" else "vdd")
            elif bit in names:
                nodes.append(names[bit])
            else:
                sys.exit(f"spice_from_yosys: {instance} pin {pin} drives an unknown net")
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance).strip("_")
        if instance.startswith("$"):
            label = f"cell{index}"
        instances.append(f"X{label} {' '.join(nodes)} {kind}")
    log(f"{len(instances)} instances of {len(used_cells)} kit cells")

    # Write the netlist and the cells it uses
    lines = [
        f"* {arguments.top}, generated by scripts/spice_from_yosys.py from {arguments.netlist}",
        f"* and the cells of {arguments.kit}.",
        "* Junction areas and perimeters are added to the kit's transistors for a single finger.",
    ]
    if not arguments.no_merge:
        lines.append("* Parallel fingers of a cell are merged into one device with m and mult set.")
    lines += ["", f".subckt {arguments.top} {' '.join(PORT_ORDER)}"]
    lines += instances
    lines += [f".ends {arguments.top}", ""]
    devices = 0
    fingers = 0
    counts = {kind: 0 for kind in used_cells}
    for line in instances:
        counts[line.split()[-1]] += 1
    for kind in used_cells:
        body = rewrite_body(kit[kind]["body"], not arguments.no_merge)
        lines.append(f".subckt {kind} {' '.join(kit[kind]['pins'])}")
        lines += body
        lines += [f".ends {kind}", ""]
        for line in body:
            match = re.search(r"\bm=(\d+)", line)
            devices += counts[kind]
            fingers += counts[kind] * (int(match.group(1)) if match else 1)
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text("\n".join(lines))
    log(f"wrote {arguments.output} with {devices} MOSFET instances for {fingers} kit fingers")


if __name__ == "__main__":
    main()
