"""Netlist text with its .include lines expanded, for benches that edit or read a copy, and the run's codes."""

import os
import re


class NetlistError(Exception):
    pass


def read_netlist(path, seen=None):
    """Text of a netlist with every .include expanded."""
    seen = seen or set()
    path = os.path.abspath(path)
    if path in seen:
        return ""
    seen.add(path)
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: missing")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
            if match:
                target = match.group(1)
                if not os.path.isabs(target):
                    target = os.path.join(os.path.dirname(path), target)
                lines.append(read_netlist(target, seen))
            else:
                lines.append(line)
    return "".join(lines)


def join_continuations(text):
    """Logical lines, with each + continuation joined to its line."""
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    return logical


def gain_code(environment):
    """The TIA gain code that the run asks for, 0 unless set."""
    text = environment.get("SIGNOFF_GAIN_CODE", "0")
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"gain code {text!r} is not a number") from None
    if value not in (0, 1, 2, 3):
        raise NetlistError(f"gain code {text!r} is not one of 0 to 3")
    return int(value)


def printed_bias_code(output):
    """The code that the bias search of benches/include/bias.spice printed."""
    found = re.findall(r"^bias_code = (\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise NetlistError(f"expected one 'bias_code = ' line, found {len(found)}")
    try:
        code = int(found[0])
    except ValueError:
        raise NetlistError(f"bias_code = {found[0]} is not a code") from None
    if not 0 <= code <= 15:
        raise NetlistError(f"bias_code = {code} is out of range")
    return code
