import math
import os
import shutil
import subprocess

import numpy as np
import pytest

import loops
from loops import LoopError, NetlistError
from netlist_text import read_netlist

CASES = os.path.join(os.path.dirname(__file__), "cases")


def single_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def test_phase_margin_of_known_loops():
    frequency = np.logspace(2, 10, 801)
    # one pole: 90 degrees at unity near gain x pole
    margin, unity = loops.phase_margin(frequency, single_pole(frequency, 1000, 1e4))
    assert margin == pytest.approx(90.0, abs=0.2)
    assert unity == pytest.approx(1e7, rel=0.01)
    # a second pole at the unity frequency of the first leaves 45 degrees less a little
    two = single_pole(frequency, 1000, 1e4) / (1 + 1j * frequency / 1e7)
    expected_unity = 1e7 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected_margin = 180 - 90 - math.degrees(math.atan(expected_unity / 1e7))
    margin, unity = loops.phase_margin(frequency, two)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_phase_margin_with_a_servo_inside_the_loop():
    # a double integrator dominates the lowest frequencies near 180 degrees, on either side
    frequency = np.logspace(2, 10, 801)
    main = single_pole(frequency, 1000, 1e4) / (1 + 1j * frequency / 1e7)
    expected = loops.phase_margin(frequency, main)[0]
    for offset in (0.01, -0.01):
        servo = (2e4 / frequency) ** 2 * np.exp(1j * math.pi * (1 + offset))
        margin, unity = loops.phase_margin(frequency, main + servo)
        assert margin == pytest.approx(expected, abs=0.5)
        assert unity > 1e6


def test_phase_margin_of_an_unstable_loop_is_negative():
    frequency = np.logspace(2, 10, 801)
    three_poles = single_pole(frequency, 1000, 1e4) / (1 + 1j * frequency / 1e6) ** 2
    assert loops.phase_margin(frequency, three_poles)[0] < 0


def test_phase_margin_fails_without_crossing():
    frequency = np.logspace(2, 6, 100)
    with pytest.raises(LoopError):
        loops.phase_margin(frequency, single_pole(frequency, 1000, 1e9))
    with pytest.raises(LoopError):
        loops.phase_margin(frequency, single_pole(frequency, 0.5, 1e3))


def test_tian_probe_gives_the_return_ratio(tmp_path):
    shutil.copy(os.path.join(CASES, "tian_loop.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, v1, i1 = loops.read_complex_columns(str(tmp_path / "loop_v.txt"))
    _, v2, i2 = loops.read_complex_columns(str(tmp_path / "loop_i.txt"))
    measured = loops.tian_loop_gain((v1, i1), (v2, i2))

    s = 2j * math.pi * frequency
    gm, ro, co, rf, rn, cx, cg = 1e-3, 100e3, 1e-12, 10e3, 10e3, 2e-12, 0.5e-12
    lower = 1 / (1 / rn + s * (cx + cg))
    output = 1 / (1 / ro + s * co + 1 / (rf + lower))
    expected = gm * output * lower / (rf + lower)
    assert np.max(np.abs(measured / expected - 1)) < 1e-3
    assert loops.phase_margin(frequency, measured)[0] == pytest.approx(
        loops.phase_margin(frequency, expected)[0], abs=0.05)


TIA_CUTS = {cut: loops.CUTS[cut] for cut in ("dm_p", "dm_n", "cm", "servo_p", "servo_n")}
CORE_CUTS = {cut: loops.CUTS[cut] for cut in ("x_a", "fvfp_a", "fvfp_b")}


def test_probe_insertion_moves_only_the_named_gates():
    text = read_netlist(os.path.join(CASES, "tia_probe.spice"))
    probed, driving = loops.insert_probes(text, TIA_CUTS)
    assert driving == {"dm_p": "inp", "dm_n": "inn", "cm": "cmfb", "servo_p": "sxp", "servo_n": "sxn"}
    lines = probed.splitlines()
    assert any(l.startswith("XMIP x1n probe_dm_p tail") and "nf=2" in l for l in lines)
    assert any(l.startswith("XMCN outn probe_cm vss") for l in lines)
    assert any(l.startswith("XMEB cmfb vcm") for l in lines)
    assert any(l.startswith("XMSIN s1n probe_servo_n tails") for l in lines)
    assert "vprobe_cm probe_cm cmfb dc 0 ac 0" in lines
    assert "iprobe_dm_n 0 inn dc 0 ac 0" in lines
    # gain switches on the cut nets stay on the driving side
    assert any(l.startswith("XMGFP[1] fbp1 son2 inp vss") for l in lines)
    assert any(l.startswith("XMGFN[1] fbn1 son2 inn vss") for l in lines)
    assert any(l.startswith("XMGSP[2] sip4 son2 sxp vss") for l in lines)


def test_core_cuts_follow_nets_in_either_diffusion_order():
    text = open(os.path.join(CASES, "core_probe.spice")).read()
    probed, driving = loops.insert_probes(text, CORE_CUTS)
    assert driving == {"x_a": "va_a", "fvfp_a": "dn_a", "fvfp_b": "dn_b"}
    lines = probed.splitlines()
    # every gate on va_a moves, split units included; the drain on va_a stays
    assert sum(l.startswith("X") and " probe_x_a " in l for l in lines) == 3
    assert any(l.startswith("X3 va_a xa et_a") for l in lines)
    # the follower's terminal on dn moves, whichever side the extraction put it on
    assert any(l.startswith("X4 pl_a vbp probe_fvfp_a vdd") for l in lines)
    assert any(l.startswith("X5 probe_fvfp_b vbp pl_b vdd") for l in lines)
    # a device on dn with another gate, and a vbp device on other nets, stay
    assert any(l.startswith("X7 dn_a pg_a vdd") for l in lines)
    assert any(l.startswith("X6 zp vbp cpp_a") for l in lines)


def test_probe_insertion_fails_on_a_missing_device():
    text = read_netlist(os.path.join(CASES, "tia_probe.spice")).replace("XMCN", "XMCX")
    with pytest.raises(LoopError, match="XMCN"):
        loops.insert_probes(text, TIA_CUTS)
    with pytest.raises(LoopError):
        loops.insert_probes(text.replace(".subckt tia", ".subckt other"), TIA_CUTS)
    split = read_netlist(os.path.join(CASES, "tia_probe.spice")).replace("XMCN outn cmfb", "XMCN outn cmx")
    with pytest.raises(LoopError, match="cmfb"):
        loops.insert_probes(split, TIA_CUTS)
    core = open(os.path.join(CASES, "core_probe.spice")).read()
    with pytest.raises(LoopError, match="x_a"):
        loops.insert_probes(core.replace("va_a", "vx_a"), CORE_CUTS)
    with pytest.raises(LoopError, match="fvfp_b"):
        loops.insert_probes(core.replace("X5 dn_b vbp pl_b", "X5 dn_b vbn pl_b"), CORE_CUTS)


def test_gain_code_from_the_environment():
    assert loops.gain_code({}) == 0
    assert loops.gain_code({"SIGNOFF_GAIN_CODE": "2"}) == 2
    assert loops.gain_code({"SIGNOFF_GAIN_CODE": "3.0"}) == 3
    for text in ("", "x", "1.5", "4", "-1"):
        with pytest.raises(NetlistError):
            loops.gain_code({"SIGNOFF_GAIN_CODE": text})


def test_missing_or_garbled_result_fails(tmp_path):
    with pytest.raises(LoopError):
        loops.read_complex_columns(str(tmp_path / "none.txt"))
    (tmp_path / "short.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(LoopError):
        loops.read_complex_columns(str(tmp_path / "short.txt"))
    (tmp_path / "bad.txt").write_text("1 2 x 4 5 6\n" * 20)
    with pytest.raises(LoopError):
        loops.read_complex_columns(str(tmp_path / "bad.txt"))


def test_nodesets_from_a_printed_operating_point():
    text = "xdut.vref = 1.0435839869e+00\nv.xdut.xtia.vprobe_dm_p#branch = 0.0e+00\n" \
           "m.xdut.xbuf.xm1.msky130_fd_pr__pfet_01v8_lvt#body = 1.2\nrxa = -2.5e-01\n"
    assert loops.nodesets(text).splitlines() == [".nodeset v(xdut.vref)=1.0435839869e+00",
                                                 ".nodeset v(rxa)=-2.5e-01"]
    with pytest.raises(LoopError):
        loops.nodesets("nothing here\n")
    with pytest.raises(LoopError):
        loops.nodesets("rxa = 1.0x\n")

