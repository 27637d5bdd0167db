"""The channel as a trim backend: one ngspice session over the signed-off netlist."""

import os

from .ngspice import Session, SimulationError, nodesets, node_voltages
from .search import search_bias

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
TEST_FREQUENCY = 1e6
SEED_TOLERANCE = 1e-4

# Trim pins, their inverters and the gates they switch go from rail to rail with a code.
# Seeded at the first code's levels, an op at another code fails its direct Newton
# iterations and falls back to gmin stepping, so these nodes are left to the solver.
TRIM_LOGIC = r"(^|\.)(b[lt]\d(_drive)?|bt[bi]\d|b[bt]\d_[ab]|[pn]gt\d_[ab]|g\d(_drive)?|g\d[bi]|son\d|gn(and|or))$"

DECK = """touchrx trim session
.include {header}
.include {netlist}
.include {root}/benches/include/channel.spice
.include {root}/benches/include/powered.spice
.options reltol=1e-4

vtxa txa 0 dc 0 ac 1
vtxb txb 0 dc 0 ac 0
xela txa rxa electrode
xelb txb rxb electrode
{extra}
.end
"""


class Channel:
    def __init__(self, header, netlist, folder, root, extra=""):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"{path}: missing")
        self.folder = folder
        deck = os.path.join(folder, "trim.sp")
        with open(deck, "w") as handle:
            handle.write(DECK.format(header=header, netlist=netlist, root=root, extra=extra))
        self.session = Session(os.path.join(folder, "ngspice.log"))
        self.session.command(f"setcs sourcepath = ( {root} )")
        self.session.load(deck)

        # Every op from nothing goes through gmin stepping, several times slower, so the
        # deck is loaded again with the first solution as its nodesets.
        first = self._operating_point("operating_point.txt")
        seeds = os.path.join(folder, "nodeset.spice")
        with open(seeds, "w") as handle:
            handle.write(nodesets(first, skip=TRIM_LOGIC))
        seeded = os.path.join(folder, "trim_seeded.sp")
        with open(seeded, "w") as handle:
            handle.write(DECK.format(header=header, netlist=netlist, root=root, extra=f"{extra}\n.include {seeds}"))
        self.session.load(seeded)
        again = self._operating_point("operating_point_seeded.txt")

        # the same draw and the same solution, or the seed is wrong
        before, after = node_voltages(first), node_voltages(again)
        if before.keys() != after.keys():
            raise SimulationError("the seeded deck has other nodes")
        worst = max(abs(before[node] - after[node]) for node in before)
        if worst > SEED_TOLERANCE:
            raise SimulationError(f"the seeded deck moved a node by {worst:.3g} V")
        self.level = TRIM_VDD
        self.bias_code = 7
        self.bal_code = 16
        self.sense_code = 3
        self.gain_code = 0

    def _operating_point(self, name):
        path = os.path.join(self.folder, name)
        self.session.command("op")
        self.session.command(f"wrnodev {path}")
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: not written")
        with open(path) as handle:
            return handle.read()

    def _pins(self):
        for bit in range(4):
            high = (self.bias_code >> bit) & 1
            self.session.command(f"alter vbt{bit} dc = {self.level * high}")
        for bit in range(5):
            high = (self.bal_code >> bit) & 1
            self.session.command(f"alter vbl{bit} dc = {self.level * high}")
        for name, code, bit in (("vsa", self.sense_code, 0), ("vsb", self.sense_code, 1),
                                ("vg0", self.gain_code, 0), ("vg1", self.gain_code, 1)):
            self.session.command(f"alter {name} dc = {self.level * ((code >> bit) & 1)}")

    def conditions(self, vdd, temp):
        self.level = vdd
        self.session.command(f"alter vsupply dc = {vdd}")
        self.session.command(f"alter ven dc = {vdd}")
        self.session.command(f"option temp = {temp}")
        self._pins()

    def codes(self, bias=None, balance=None):
        if bias is not None:
            self.bias_code = bias
        if balance is not None:
            self.bal_code = balance
        self._pins()

    def bias_current(self):
        self.session.command("op")
        return -self.session.vector("vmon#branch")[0]

    def response(self, drive_a, drive_b):
        self.session.command(f"alter @vtxa[acmag] = {drive_a}")
        self.session.command(f"alter @vtxb[acmag] = {drive_b}")
        self.session.command(f"ac lin 1 {TEST_FREQUENCY} {TEST_FREQUENCY}")
        outp = self.session.vector("v(outp)")[0]
        outn = self.session.vector("v(outn)")[0]
        return complex(outp) - complex(outn)


def trim_bias(channel):
    channel.conditions(TRIM_VDD, TRIM_TEMP)

    def measure(code):
        channel.codes(bias=code)
        return channel.bias_current()

    code, current, _ = search_bias(measure)
    channel.codes(bias=code)
    return code, current
