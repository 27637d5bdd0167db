import os

import pytest

import headroom
from headroom import HeadroomError, NetlistError

CASES = os.path.join(os.path.dirname(__file__), "cases")

SCHEMATIC = """.subckt core vdd vss xa xb y ib zp zn
XMPCFA pl_a vbp dn_a vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=1
XMPFA vss va_a gn_a gn_a sky130_fd_pr__pfet_01v8_lvt L=1 W=26
+ nf=2
XMPZPA cpp_a pg_a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.25 W=200 nf=8
.ends
"""


def extracted():
    with open(os.path.join(CASES, "core_probe.spice")) as handle:
        return handle.read()


def test_extracted_devices_found_by_their_nets():
    # drain and source swapped by the extraction
    found = headroom.core_matches(extracted(), SCHEMATIC, "MPCF", "a")
    assert [device[0] for device in found] == ["x4"]
    # units that the layout splits a device into are all found
    found = headroom.core_matches(extracted(), SCHEMATIC, "MPF", "a")
    assert [device[0] for device in found] == ["x0", "x1"]
    # the schematic finds itself
    assert [d[0] for d in headroom.core_matches(SCHEMATIC, SCHEMATIC, "MPF", "a")] == ["xmpfa"]


def test_a_device_missing_on_either_side_fails():
    with pytest.raises(HeadroomError, match="xmpzpa"):
        headroom.core_matches(extracted(), SCHEMATIC, "MPZP", "a")
    with pytest.raises(HeadroomError, match="xmnoa"):
        headroom.core_matches(extracted(), SCHEMATIC, "MNO", "a")
    with pytest.raises(HeadroomError, match="no .subckt core"):
        headroom.core_matches(extracted().replace(".subckt core", ".subckt other"), SCHEMATIC, "MPF", "a")


def test_gain_code_from_the_environment():
    assert headroom.gain_code({}) == 0
    assert headroom.gain_code({"SIGNOFF_GAIN_CODE": "3"}) == 3
    assert headroom.gain_code({"SIGNOFF_GAIN_CODE": "1.0"}) == 1
    for text in ("", "three", "2.5", "8"):
        with pytest.raises(NetlistError):
            headroom.gain_code({"SIGNOFF_GAIN_CODE": text})


def test_switches_and_logic_are_not_signal_path():
    for name in ("XMW1P", "XMGFP[7]", "XMGSN[0]", "XMGA1N"):
        assert headroom.NOT_SIGNAL.match(name)
    for name in ("XMIP", "XMSOP", "XMOP", "XMCN"):
        assert not headroom.NOT_SIGNAL.match(name)
