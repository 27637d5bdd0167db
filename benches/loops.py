#!/usr/bin/env python3
"""Phase margins of the channel's feedback loops, by Tian's probe.

The probes go into a copy of the signed-off netlist, so the loops stay closed at DC and
every load stays in place: the TIA's differential, common-mode and servo loops, each
conveyor's X loop, and the flipped-follower loops of the Z-mirror inputs.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from netlist_text import NetlistError, gain_code, join_continuations, printed_bias_code, read_netlist

# Each cut moves one terminal of the selected devices onto a probe node, joined to the old
# node by a 0 V source (voltage injection) with a current source on the old, driving side.
# TIA devices are chosen by name. Core devices are chosen by their nets, because the extracted
# core renumbers its devices: a gate cut moves every gate on a net, and a diffusion cut moves
# the terminal on one net of every device with the given gate whose other diffusion is named.
CUTS = {
    "dm_p": ("tia", dict(names=("XMIP",))),
    "dm_n": ("tia", dict(names=("XMIN",))),
    "cm": ("tia", dict(names=("XMCP", "XMCN"))),
    "servo_p": ("tia", dict(names=("XMSIP",))),
    "servo_n": ("tia", dict(names=("XMSIN",))),
}
for _side in "ab":
    CUTS[f"x_{_side}"] = ("core", dict(gate=f"va_{_side}"))
    CUTS[f"fvfp_{_side}"] = ("core", dict(gate="vbp", moved=f"dn_{_side}", other=f"pl_{_side}"))
    CUTS[f"fvfn_{_side}"] = ("core", dict(gate="vbn", moved=f"dp_{_side}", other=f"ng_{_side}"))
    CUTS[f"zdiode_{_side}"] = ("core", dict(gate="vbp", moved=f"cpd_{_side}", other=f"ql_{_side}"))

INSTANCE = {"tia": "xdut.xtia", "core": "xdut.xcore"}

# loop: (cut read, {cut: drive}); the differential loops drive both halves in opposition
LOOPS = {
    "dm": ("dm_p", {"dm_p": 1, "dm_n": -1}),
    "servo": ("servo_p", {"servo_p": 1, "servo_n": -1}),
    "cm": ("cm", {"cm": 1}),
}
for _side in "ab":
    for _loop in ("x", "fvfp", "fvfn", "zdiode"):
        LOOPS[f"{_loop}_{_side}"] = (f"{_loop}_{_side}", {f"{_loop}_{_side}": 1})

# The base case runs at full panel load. Runs at a given panel load repeat only the loops
# that the panel bears on, so no run repeats another.
BASE_LOOPS = ("dm", "servo", "fvfp_a", "fvfp_b", "fvfn_a", "fvfn_b", "zdiode_a", "zdiode_b")
PANEL_LOOPS = ("cm", "x_a", "x_b")

DECK = """touchrx loops: Tian probes at panel = {panel}
.include {header}
.include {cells}
.include {root}/benches/include/channel.spice
.include {root}/benches/include/powered.spice
.param gain_code={gain_code}
{bias}
.options reltol=1e-4

vtxa txa 0 0
vtxb txb 0 0
{networks}
{nodesets}

.control
{saves}
{runs}
.endc
.end
"""

NETWORKS = """xela txa rxa electrode
xelb txb rxb electrode"""

TERMINAL = {"drain": 1, "gate": 2, "source": 3}


class LoopError(Exception):
    pass


def is_mosfet(fields):
    return len(fields) > 5 and fields[0][0].upper() in "XM" and "fet" in fields[5].lower()


def subckt_span(lines, subckt):
    start = next((i for i, l in enumerate(lines) if re.match(rf"\s*\.subckt\s+{subckt}\s", l, re.IGNORECASE)), None)
    if start is None:
        raise LoopError(f"no .subckt {subckt} in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"\s*\.ends", lines[i], re.IGNORECASE)), None)
    if end is None:
        raise LoopError(f".subckt {subckt} has no .ends")
    return start, end


def cut_terminals(fields, names=(), gate=None, moved=None, other=None):
    """Terminal index of this device that the cut moves, or None."""
    if names:
        return TERMINAL["gate"] if fields[0].upper() in names else None
    if fields[TERMINAL["gate"]].lower() != gate:
        return None
    if moved is None:
        return TERMINAL["gate"]
    drain, source = fields[TERMINAL["drain"]].lower(), fields[TERMINAL["source"]].lower()
    if (drain, source) == (moved, other):
        return TERMINAL["drain"]
    if (drain, source) == (other, moved):
        return TERMINAL["source"]
    return None


def insert_probes(text, cuts=None):
    """The netlist with a probe at every cut, and the old (driving) node of each cut."""
    cuts = CUTS if cuts is None else cuts
    lines = join_continuations(text)
    driving = {}
    for cut, (subckt, selection) in cuts.items():
        start, end = subckt_span(lines, subckt)
        node = f"probe_{cut}"
        old_nets = set()
        names_found = set()
        for index in range(start + 1, end):
            fields = lines[index].split()
            if not is_mosfet(fields):
                continue
            terminal = cut_terminals(fields, **selection)
            if terminal is None:
                continue
            old_nets.add(fields[terminal].lower())
            names_found.add(fields[0].upper())
            fields[terminal] = node
            lines[index] = " ".join(fields)
        missing = set(selection.get("names", ())) - names_found
        if missing:
            raise LoopError(f"cut {cut}: devices not found in {subckt}: {', '.join(sorted(missing))}")
        if not old_nets:
            raise LoopError(f"cut {cut}: no device in {subckt} matches {selection}")
        if len(old_nets) > 1:
            raise LoopError(f"cut {cut}: the moved terminals sit on {', '.join(sorted(old_nets))}")
        old = old_nets.pop()
        lines.insert(end, f"vprobe_{cut} {node} {old} dc 0 ac 0")
        lines.insert(end, f"iprobe_{cut} 0 {old} dc 0 ac 0")
        driving[cut] = old
    return "\n".join(lines) + "\n", driving


def read_complex_columns(path):
    """wrdata of two complex vectors: frequency, re, im, frequency, re, im."""
    if not os.path.isfile(path):
        raise LoopError(f"{path}: no result")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise LoopError(f"{path}: unreadable ({error})")
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 10:
        raise LoopError(f"{path}: expected 6 columns of at least 10 rows")
    frequency = data[:, 0]
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def tian_loop_gain(voltage_run, current_run):
    """Return ratio from the voltage-injection and current-injection runs.

    Each run gives (voltage of the driving node, current through the 0 V probe from the
    load side into the driving node) for a unit injection. The two ratios are joined as
    T = (Tv Ti - 1) / (2 + Tv + Ti), which holds for a loop that also carries signal backwards.
    """
    driving_voltage, _ = voltage_run
    _, probe_current = current_run
    voltage_ratio = -driving_voltage / (driving_voltage + 1)
    current_ratio = -(1 + probe_current) / probe_current
    return (voltage_ratio * current_ratio - 1) / (2 + voltage_ratio + current_ratio)


def phase_margin(frequency, loop_gain):
    """180 degrees plus the phase lag of the loop gain where its magnitude last falls through 1.

    The lag is taken between 0 and 360 degrees at the crossing itself, because a DC servo
    inside the loop puts the lowest frequencies near 180 degrees and makes an unwrapped phase
    depend on which side of 180 it starts.
    """
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below 1 at the lowest frequency")
    crossing = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossing) == 0:
        raise LoopError("loop gain never falls through 1")
    k = crossing[-1]
    # interpolate on log frequency and log magnitude
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    phase = np.unwrap(np.angle(loop_gain[k:k + 2]))
    lag = -math.degrees(phase[0] + fraction * (phase[1] - phase[0])) % 360
    unity = math.exp(math.log(frequency[k]) + fraction * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    return 180 - lag, unity



def run_deck(folder, deck_text, name="loops"):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise LoopError(f"ngspice failed, see {log_path}")
    return result.stdout



NODE_VALUE = re.compile(r"^([A-Za-z0-9_.\[\]]+) = (\S+)$")


def nodesets(op_text):
    """.nodeset lines for every circuit node of a printed operating point.

    Each AC analysis solves its operating point again, and from dead this circuit needs gmin
    stepping (about 18 s with the extracted core). Seeded with the first solution it takes
    a few Newton steps and lands on the same point.
    """
    lines = []
    for line in op_text.splitlines():
        match = NODE_VALUE.match(line.strip())
        if match and not match.group(1).startswith(("m.", "v.", "i.")):
            try:
                float(match.group(2))
            except ValueError:
                raise LoopError(f"operating point line unreadable: {line.strip()}")
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise LoopError("the operating point printed no node")
    return "\n".join(lines)


def runs(loops):
    """Two AC runs a loop: voltage injection, then current injection, at the cut it reads."""
    probes = [(INSTANCE[subckt], cut) for cut, (subckt, _) in CUTS.items()]
    blocks = []
    for loop in loops:
        read, drive = LOOPS[loop]
        path = INSTANCE[CUTS[read][0]]
        for kind in "vi":
            for instance, cut in probes:
                for source in "vi":
                    value = drive.get(cut, 0) if source == kind else 0
                    blocks.append(f"alter @{source}.{instance}.{source}probe_{cut}[acmag] = {value}")
            blocks.append("ac dec 20 1k 1G")
            # a port has no inner name, so the probe side is saved and the injection taken off
            blocks.append(f"wrdata {loop}_{kind}.txt v({path}.probe_{read}) i(v.{path}.vprobe_{read})")
    return "\n".join(blocks)


def saves(loops):
    """Only the probe nodes and currents that the runs read."""
    vectors = []
    for loop in loops:
        read = LOOPS[loop][0]
        path = INSTANCE[CUTS[read][0]]
        vectors += [f"{path}.probe_{read}", f"v.{path}.vprobe_{read}#branch"]
    return "save " + " ".join(vectors)


def loop_margin(folder, loop):
    frequency, probe1, i1 = read_complex_columns(os.path.join(folder, f"{loop}_v.txt"))
    _, probe2, i2 = read_complex_columns(os.path.join(folder, f"{loop}_i.txt"))
    return phase_margin(frequency, tian_loop_gain((probe1 - 1, i1), (probe2, i2)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margins of the channel's feedback loops")
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"loops: {error.args[0]} is not set", file=sys.stderr)
        return 1
    panel_set = "SIGNOFF_PANEL" in os.environ
    panel = int(float(os.environ.get("SIGNOFF_PANEL", "1")))
    loops = PANEL_LOOPS if panel_set else BASE_LOOPS
    try:
        probed, _ = insert_probes(read_netlist(cells))
        probed_path = os.path.join(folder, "cells_probed.spice")
        with open(probed_path, "w") as handle:
            handle.write(probed)
        root = os.getcwd()
        code = gain_code(os.environ)
        common = dict(panel=panel, header=header, cells=probed_path, root=root,
                      networks=NETWORKS if panel else "", gain_code=code)

        # the bias search runs in the first deck, whose operating point then seeds the second
        op_path = os.path.join(folder, "op.txt")
        output = run_deck(folder, DECK.format(**common, bias=f".include {root}/benches/include/bias.spice",
                                              nodesets="", saves="", runs=f"op\nprint all > {op_path}"), "op")
        bias_code = printed_bias_code(output)
        if not os.path.isfile(op_path):
            raise LoopError(f"{op_path}: no operating point")
        with open(op_path) as handle:
            seeds = nodesets(handle.read())
        run_deck(folder, DECK.format(**common, bias=f".param bias_code={bias_code}", nodesets=seeds,
                                     saves=saves(loops), runs=runs(loops)))
        margins = {loop: loop_margin(folder, loop) for loop in loops}
    except (LoopError, NetlistError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1

    for loop in loops:
        print(f"# {loop}: {margins[loop][0]:.1f} deg at {margins[loop][1] / 1e6:.4g} MHz", file=sys.stderr)
    print(f"bias_code = {bias_code}")
    if panel_set:
        print(f"cmfb_pm_deg = {margins['cm'][0]:.4g}")
        print(f"cmfb_unity_mhz = {margins['cm'][1] / 1e6:.4g}")
        print(f"x_pm_deg = {min(margins['x_a'][0], margins['x_b'][0]):.4g}")
    else:
        print(f"dm_pm_deg = {margins['dm'][0]:.4g}")
        print(f"dm_unity_mhz = {margins['dm'][1] / 1e6:.4g}")
        print(f"servo_pm_deg = {margins['servo'][0]:.4g}")
        print(f"servo_unity_khz = {margins['servo'][1] / 1e3:.4g}")
        fvf = [margins[f"{loop}_{side}"][0] for loop in ("fvfp", "fvfn", "zdiode") for side in "ab"]
        print(f"mirror_pm_deg = {min(fvf):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
