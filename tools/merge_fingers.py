"""Merge the parallel fingers of an extracted netlist into one instance each."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from netlist_text import NetlistError, join_continuations  # noqa: E402

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("ad", "pd", "as", "ps")


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parse_transistor(line):
    """Name, (d, g, s, b), model and parameters of a MOS subcircuit call, or None."""
    fields = line.split()
    if not fields[0][0] in "Xx" or len(fields) < 6 or "fet" not in fields[5]:
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"unparsed field {field!r} in: {line}")
        parameters[key.lower()] = number(value)
    for key in ("w", "l") + JUNCTION:
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    if "mult" in parameters:
        raise NetlistError(f"mult already set in: {line}")
    return fields[0], tuple(fields[1:5]), fields[5], parameters


def merge(text):
    """The netlist with parallel fingers as one instance and shorted dummies dropped."""
    lines = join_continuations(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt")
    output = []
    groups = {}
    dropped = 0
    for line in lines:
        device = parse_transistor(line) if line.strip() else None
        if device is None:
            output.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if drain == gate == source == bulk:
            dropped += 1
            continue

        # a finger drawn with drain and source swapped is the same device
        shape = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTION + ("m",)))
        key = (model, gate, bulk, frozenset((drain, source)), shape)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0.0,
                           "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0},
                           "parameters": dict(shape)}
            output.append(key)
        group = groups[key]
        count = parameters.get("m", 1.0)
        group["count"] += count
        group["area"][drain] += parameters["ad"] * count
        group["perimeter"][drain] += parameters["pd"] * count
        group["area"][source] += parameters["as"] * count
        group["perimeter"][source] += parameters["ps"] * count

    merged = []
    for entry in output:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        model, gate, bulk = entry[0], entry[1], entry[2]
        drain, source, count = group["drain"], group["source"], group["count"]
        values = dict(group["parameters"])
        values["ad"] = group["area"][drain] / count
        values["pd"] = group["perimeter"][drain] / count
        values["as"] = group["area"][source] / count
        values["ps"] = group["perimeter"][source] / count
        # m multiplies the device, and the kit's mismatch divides by sqrt(l w mult), so
        # mult keeps the spread of the average of count independent fingers
        values["m"] = count
        values["mult"] = count
        # a device from drain to itself carries both areas on one node
        if drain == source:
            values["ad"] = values["as"] = group["area"][drain] / count / 2
            values["pd"] = values["ps"] = group["perimeter"][drain] / count / 2
        fields = " ".join(f"{key}={values[key]:.8g}" for key in ("w", "l", "ad", "pd", "as", "ps", "m", "mult"))
        extra = " ".join(f"{key}={value:.8g}" for key, value in sorted(values.items())
                         if key not in ("w", "l", "m", "mult") + JUNCTION)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {fields} {extra}".rstrip())
    return "\n".join(merged) + "\n", len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text, count, dropped = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* merged by tools/merge_fingers.py from {args.netlist}: {count} devices, {dropped} shorted dummies dropped\n")
        handle.write(text)
    print(f"{args.output}: {count} devices, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
