"""Parallel-finger merge of an extracted netlist.

Joins the fingers of each transistor, which Magic extracts as separate devices,
into one device with m, and keeps every capacitor, resistor and parasitic as
extracted. Each merged device carries the mean junction area and perimeter of
its fingers, so the junction capacitance on every net stays what the layout has.
"""

import argparse
import sys

TRANSISTOR_MARK = "fet_"
JUNCTION_KEYS = ("ad", "pd", "as", "ps")


class NetlistError(RuntimeError):
    """A netlist line that the merge cannot read."""


def joined_lines(text):
    """Return the netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line):
    """Return (name, nets, model, parameters) of a transistor line, or None."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    models = [i for i, field in enumerate(fields) if TRANSISTOR_MARK in field and "=" not in field]
    if not models or models[0] != 5:
        return None
    model = models[0]
    parameters = {}
    for field in fields[model + 1:]:
        if "=" not in field:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in JUNCTION_KEYS + ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"already multiplied: {line}")
    return fields[0], fields[1:5], fields[model], parameters


def merge(text):
    """Return the merged netlist and the device counts before and after."""
    groups = {}
    order = []
    for index, line in enumerate(joined_lines(text)):
        device = parse_transistor(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = device
        key = (model, gate, body, frozenset((drain, source)), parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "sums": dict.fromkeys(JUNCTION_KEYS, 0.0)}
            order.append(key)
        group = groups[key]
        group["count"] += 1

        # Add the finger's junctions to the side of the group they sit on
        swapped = drain != group["drain"]
        sums = group["sums"]
        sums["ad"] += float(parameters["as" if swapped else "ad"])
        sums["pd"] += float(parameters["ps" if swapped else "pd"])
        sums["as"] += float(parameters["ad" if swapped else "as"])
        sums["ps"] += float(parameters["pd" if swapped else "ps"])

    # Write the devices where their first finger stood
    fingers = sum(group["count"] for group in groups.values())
    lines = []
    for item in order:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, gate, body, _, width, length = item
        group = groups[item]
        count = group["count"]
        junctions = " ".join(f"{key}={group['sums'][key] / count:.9g}" for key in JUNCTION_KEYS)
        multiplier = f" m={count}" if count > 1 else ""
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                     f"{junctions} w={width} l={length}{multiplier}")
    return "\n".join(sorted_capacitors(lines)) + "\n", fingers, len(groups)


def sorted_capacitors(lines):
    """Return the lines with the parasitic capacitors sorted by their nets and renamed in order.

    Magic writes the parasitic capacitors in an order that changes from run to run, and
    the element order steers ngspice's operating-point search, so a run could converge
    on one extraction and fail on the next. Sorted, the netlist is the same every time.
    """
    capacitors = []
    for line in lines:
        element, _, comment = line.partition("$")
        fields = element.split()
        if fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise NetlistError(f"unreadable capacitor: {line}")
            capacitors.append((tuple(sorted(fields[1:3])), fields[3], f" ${comment}" if comment else ""))
    if not capacitors:
        return lines
    first = next(i for i, line in enumerate(lines) if line.startswith(("C", "c")))
    kept = [line for line in lines if not line.startswith(("C", "c"))]
    block = [f"C{k} {a} {b} {value}{comment}" for k, ((a, b), value, comment) in enumerate(sorted(capacitors))]
    return kept[:first] + block + kept[first:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="netlist with one device a finger")
    parser.add_argument("output", help="netlist to write")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            text, fingers, devices = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_fingers: no transistors in {arguments.netlist}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {fingers} fingers into {devices} transistors, wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
