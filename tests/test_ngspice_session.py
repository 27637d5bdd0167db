import pytest

from trim.ngspice import Session, SimulationError, node_voltages, nodesets

DIVIDER = """divider
vin in 0 dc 1 ac 1
r1 in out 3k
r2 out 0 1k
.end
"""


def divider(folder):
    deck = folder / "divider.sp"
    deck.write_text(DIVIDER)
    session = Session(str(folder / "ngspice.log"))
    session.load(str(deck))
    return session


def test_operating_point_and_ac_vectors(tmp_path):
    session = divider(tmp_path)
    session.command("op")
    assert session.vector("v(out)")[0] == pytest.approx(0.25)
    session.command("alter r2 = 3k")
    session.command("ac lin 1 1k 1k")
    assert session.vector("v(out)")[0] == pytest.approx(0.5 + 0j)
    with pytest.raises(SimulationError):
        session.vector("v(nowhere)")


def test_errors_are_raised(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nx1 a b nosuchcell\n.end\n")
    session = Session()
    with pytest.raises(SimulationError):
        session.load(str(deck))
    with pytest.raises(SimulationError):
        session.command("alter nosuchdevice = 1")


def test_session_reads_decks_as_the_sign_off_does(tmp_path):
    # The sign-off's decks run in the kit's hsa compatibility mode; a session without it
    # gave the reference 11% more current at code 7 (11.09 against 9.98 uA at tt).
    session = divider(tmp_path)
    assert any("compatibility modes selected: hs a" in line.lower() for line in session.lines)


def test_operating_point_written_and_read_back_as_nodesets(tmp_path):
    session = divider(tmp_path)
    session.command("op")
    session.command(f"wrnodev {tmp_path / 'op.txt'}")
    voltages = node_voltages((tmp_path / "op.txt").read_text())
    assert voltages == {"in": pytest.approx(1), "out": pytest.approx(0.25)}
    assert nodesets("* header\n.ic v(out) = 0.25\n.ic v(in) = 1\n") == ".nodeset v(out)=0.25\n.nodeset v(in)=1.0\n"
    assert nodesets(".ic v(out) = 0.25\n.ic v(x1.bt2) = 1.8\n", skip=r"\.bt\d$") == ".nodeset v(out)=0.25\n"


def test_garbled_or_empty_operating_points_fail():
    with pytest.raises(SimulationError, match="no node voltages"):
        node_voltages("* nothing\n")
    with pytest.raises(SimulationError, match="unparsed"):
        node_voltages(".ic v(out) = 0.2x\n")
    with pytest.raises(SimulationError, match="unparsed"):
        node_voltages(".ic i(vin) = 1\n")
