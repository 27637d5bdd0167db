#!/usr/bin/env python3
"""Least Vds - Vdsat over the signal path at 1, 1.7 and 3 times the conveyors' idle current.

The bias is trimmed first at 27 C and 1.8 V, as in production, and the operating points are
then taken at the corner's own supply and temperature. The same DC current is forced out of
(or into) both X pins, which the cross-wired Z outputs cancel at the TIA, so the TIA and
buffer stay at their idle point while each output device runs at k times idle (the other at
idle / k, by the translinear loop).
"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from netlist_text import NetlistError, gain_code, join_continuations, read_netlist  # noqa: E402
from trim.channel import Channel, trim_bias  # noqa: E402
from trim.ngspice import SimulationError  # noqa: E402

RATIOS = (1.0, 1.7, 3.0)

# signal-path devices of each conveyor (suffix A or B): output pair, level-shift followers,
# error amplifier, low-voltage mirror inputs with their gate shifts, and the Z mirrors with
# their cascodes
CORE_DEVICES = (
    "MNO", "MPO", "MPF", "MPS", "MNF", "MNS", "MEY", "MEX", "MELD", "MELO", "MET",
    "MPMI", "MPCF", "MNCS", "MNMI", "MNCF", "MPCS",
    "MPZP", "MPKP", "MPZM", "MPKM", "MNZP", "MNKP", "MNZM", "MNKM",
    "MNDI", "MNZI", "MPDI", "MPKD", "MPZI", "MPKI",
    "MPSH", "MPSD", "MNSD",
)
# The sense steering switches (MRP, MRN) carry the Z currents but sit in deep triode, where
# Vds - Vdsat is negative by design. They are left out; their drop shows on the cascodes above.

# every transistor of the TIA and buffer except the TIA's settle and gain switches and
# their logic (XMW..., XMG...), which work in triode or at the rails
OTHER_CELLS = {"tia": "xtia", "buf": "xbuf"}
NOT_SIGNAL = re.compile(r"^XM[WG]", re.IGNORECASE)

FORCING = """iforce_a rxa 0 dc 0
iforce_b rxb 0 dc 0"""


# the schematic names the signal-path devices; the netlist under test may be extracted
SCHEMATIC_CORE = "build/netlist/core.spice"


class HeadroomError(Exception):
    pass


def subckt_devices(netlist_text, cell):
    """(instance, model, drain, gate, source) of every MOSFET in a subcircuit."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise HeadroomError(f"no .subckt {cell}")
    devices = []
    for line in join_continuations(match.group(0)):
        fields = line.lower().split()
        if len(fields) > 5 and fields[0][0] in "xm" and "fet" in fields[5]:
            devices.append((fields[0], fields[5], fields[1], fields[2], fields[3]))
    return devices


def terminals(device):
    """Gate and the unordered diffusion pair, which an extraction keeps while renaming devices."""
    _, _, drain, gate, source = device
    return gate, frozenset((drain, source))


def core_matches(netlist_text, schematic_text, base, side):
    """Devices of the core under test that stand for one schematic device."""
    name = f"x{base.lower()}{side}"
    reference = [device for device in subckt_devices(schematic_text, "core") if device[0] == name]
    if not reference:
        raise HeadroomError(f"core schematic has no {name}")
    wanted = terminals(reference[0])
    found = [device for device in subckt_devices(netlist_text, "core") if terminals(device) == wanted]
    if not found:
        raise HeadroomError(f"no device of the core under test stands for {name}")
    return found


def signal_path(netlist_text, schematic_text):
    probes = []
    for base in CORE_DEVICES:
        for side in ("a", "b"):
            for name, model, *_ in core_matches(netlist_text, schematic_text, base, side):
                probes.append((f"xcore.{name}", model))
    for cell, instance in OTHER_CELLS.items():
        for name, model, *_ in subckt_devices(netlist_text, cell):
            if not NOT_SIGNAL.match(name):
                probes.append((f"{instance}.{name}", model))
    return probes


def idle_current(session, devices, label):
    """Drain current of the output NMOS, summed over the units an extraction splits it into."""
    terms = [f"@m.xdut.xcore.{name}.m{model}[id]" for name, model, *_ in devices]
    session.command(f"let hr_idle_{label} = {' + '.join(terms)}")
    return session.vector(f"hr_idle_{label}")[0]


def margin(session, path, model, index):
    device = f"@m.xdut.{path}.m{model}"
    session.command(f"let hr_vds_{index} = abs({device}[vds])")
    session.command(f"let hr_vdsat_{index} = abs({device}[vdsat])")
    return session.vector(f"hr_vds_{index}")[0] - session.vector(f"hr_vdsat_{index}")[0]



def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"headroom: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        netlist_text = read_netlist(netlist)
        schematic_text = read_netlist(SCHEMATIC_CORE)
        probes = signal_path(netlist_text, schematic_text)
        output_nmos = {side: core_matches(netlist_text, schematic_text, "MNO", side) for side in "ab"}
        code = gain_code(os.environ)
        channel = Channel(header, netlist, folder, os.getcwd(), extra=FORCING)
        bias_code, _ = trim_bias(channel)
        channel.gain_code = code
        channel.conditions(vdd, temp)
        session = channel.session

        session.command("op")
        idle_b = idle_current(session, output_nmos["b"], "b")
        idle = idle_current(session, output_nmos["a"], "a")
        for value in (idle, idle_b):
            if not value > 1e-6:
                raise HeadroomError(f"conveyor idle current is {value:.3g} A")

        worst = {}
        for ratio in RATIOS:
            for sign in ((1,) if ratio == 1.0 else (1, -1)):
                forced = sign * idle * (ratio - 1 / ratio)
                session.command(f"alter iforce_a dc = {forced}")
                session.command(f"alter iforce_b dc = {forced}")
                session.command("op")
                for index, (path, model) in enumerate(probes):
                    value = margin(session, path, model, index)
                    if ratio not in worst or value < worst[ratio][0]:
                        worst[ratio] = (value, path, sign)
    except (SimulationError, HeadroomError, NetlistError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    for ratio in RATIOS:
        value, path, sign = worst[ratio]
        print(f"# {ratio} x idle: least margin {value * 1e3:.1f} mV at {path}"
              f"{'' if ratio == 1.0 else (' sourcing' if sign > 0 else ' sinking')}", file=sys.stderr)
    print(f"bias_code = {bias_code}")
    print(f"idle_a_ua = {idle * 1e6:.4g}")
    print(f"idle_b_ua = {idle_b * 1e6:.4g}")
    print(f"idle_margin_mv = {worst[1.0][0] * 1e3:.4g}")
    print(f"margin_1p7_mv = {worst[1.7][0] * 1e3:.4g}")
    print(f"margin_3x_mv = {worst[3.0][0] * 1e3:.4g}")
    print(f"least_mv = {min(w[0] for w in worst.values()) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
