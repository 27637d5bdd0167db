"""The model bench: block runs at the corner, the fit, and the model channel against the transistors."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from trim.ngspice import ERROR_MARKERS as SESSION_ERRORS, KIT_SETTINGS

from . import fit

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)

from netlist_text import NetlistError, printed_bias_code  # noqa: E402

MODEL_FOLDER = os.path.dirname(os.path.abspath(__file__))
MODULES = ("ref", "conveyor", "tia", "buf")
TEST_FREQUENCY = 1e6
BALANCE_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
BIAS_CODES = (0, 7, 15)
NOMINAL_BIAS = 7
NOMINAL_BALANCE = 16
GAIN_CODES = (0, 1, 2, 3)
NOMINAL_GAIN = 0
# settings besides the default (A - B at gain code 0) on which the model is held to the transistors
MODE_CHECKS = {"gain3": {"gain_code": 3}, "sense1": {"sense_code": 1}}
COMPRESSION_REACH = 3.0
RAMP_LEAD = 20e-6
RAMP_TIME = 100e-6
RAMP_STEP = 0.2e-6
NGSPICE_MINUTES = 10

# The Z copies peak by a few % near 12 MHz. Their pole pair is fitted up to just past the
# sideband band, where it holds to 0.01 dB.
COPY_BAND = 3e6

ERROR_MARKERS = SESSION_ERRORS + ("could not find", "unknown parameter")


class BenchError(Exception):
    pass


def start_up(folder, root):
    """The kit's ngspice settings, as the sign-off's own decks get them, and the project as a source path."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("".join(f"set {setting}\n" for setting in KIT_SETTINGS + ("numdgt=10",)))
        handle.write(f"setcs sourcepath = ( $sourcepath '{os.path.abspath(root)}' )\n")


def ngspice(folder, name, text):
    """Runs one batch deck in the folder, with the folder's start-up file, and returns its log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    if not os.path.isfile(os.path.join(folder, ".spiceinit")):
        raise BenchError(f"{folder}: no .spiceinit")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    for line in output.splitlines():
        lowered = line.lower()
        if any(marker in lowered for marker in ERROR_MARKERS) and "warning" not in lowered:
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    return output


def printed(output, name):
    """A value that a deck echoes as 'name = number'."""
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"expected one '{name} = ' line, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise BenchError(f"{name} = {matches[0]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {value}")
    return value


def bits(name, code, count):
    return "\n".join(f"v{name}{k} {name}{k} 0 {{vdd * {(code >> k) & 1}}}" for k in range(count))


# blocks on the reference, which biases them as in the channel, with the panel's electrode
# and sampler
REFERENCE = """.include {header}
.include {netlist}
.include {root}/benches/include/panel.spice
vsupply vdd 0 {{vdd}}
vrsupply rvdd 0 {{vdd}}
ven en 0 {{vdd}}
vmon mon 0 0.9
{bias_bits}
xref rvdd 0 en bt0 bt1 bt2 bt3 mon ib_core ib_tia ib_buf vref vcm ref
{holders}
"""

REF_DECK = """model bench: reference
""" + REFERENCE + """.control
{runs}
.endc
.end
"""

REF_RUN = """alter vbt0 dc = {bt0}
alter vbt1 dc = {bt1}
alter vbt2 dc = {bt2}
alter vbt3 dc = {bt3}
op
let mon_ua = -i(vmon) * 1e6
echo "mon_ua_{code} = $&mon_ua"
"""

REF_NOMINAL = """let vref_ratio = v(vref) / v(rvdd)
let vcm_ratio = v(vcm) / v(rvdd)
let idle_ua = -i(vrsupply) * 1e6
echo "vref_ratio = $&vref_ratio"
echo "vcm_ratio = $&vcm_ratio"
echo "idle_ua = $&idle_ua"
"""

TIA_DECK = """model bench: tia with the buffer
""" + REFERENCE + """vbsupply bvdd 0 {{vdd}}
vsettle settle 0 0
vg0 g0 0 0
vg1 g1 0 0
iin inn inp dc 0 ac 1
* the core's Z outputs as their admittance, and the wire loads of the top level
czp inp 0 {cz}
czn inn 0 {cz}
vzlevel zlevel 0 {vin}
rzp inp zlevel {rz}
rzn inn zlevel {rz}
cw_zp inp 0 15f
cw_zn inn 0 15f
cw_tiap outp 0 10f
cw_tian outn 0 10f
xtia vdd 0 inp inn outp outn vcm ib_tia settle g0 g1 tia
xbuf bvdd 0 outp outn bufp bufn ib_buf buf
xsamplep bufp 0 sampler
xsamplen bufn 0 sampler
.control
save all
op
let vin = (v(inp) + v(inn)) / 2
let offset = (v(outp) + v(outn)) / 2 - v(vcm)
let out_dc = (v(bufp) + v(bufn)) / 2
let tia_dc = (v(outp) + v(outn)) / 2
let tia_ua = -i(vsupply) * 1e6
let buf_ua = -i(vbsupply) * 1e6
echo "vin = $&vin"
echo "offset = $&offset"
echo "out_dc = $&out_dc"
echo "tia_dc = $&tia_dc"
echo "tia_ua = $&tia_ua"
echo "buf_ua = $&buf_ua"
{analysis}
.endc
.end
"""

CORE_DECK = """model bench: core
""" + REFERENCE + """{balance_bits}
vzp zp 0 {vin}
vzn zn 0 {vin}
vtxa txa 0 0 ac 0
vtxb txb 0 0 ac 0
vsa txa txas 0
vsb txb txbs 0
xela txas xa electrode
xelb txbs xb electrode
* slow ramps of current into each X in turn: the transient follows the static transfer,
* where a DC sweep falls back to gmin stepping at every point
iforce_a 0 xa pwl(0 0 {lead} {low} {a_end} {high} {b_start} 0)
iforce_b 0 xb pwl(0 0 {b_start} 0 {b_lead} {low} {b_end} {high})
vsense_a sa 0 {{vdd}}
vsense_b sb 0 {{vdd}}
xcore vdd 0 xa xb vref ib_core bl0 bl1 bl2 bl3 bl4 sa sb zp zn core
.control
save all
set wr_singlescale
op
let core_ua = -i(vsupply) * 1e6
let bias_ua = -i(vmon) * 1e6
echo "core_ua = $&core_ua"
echo "bias_ua = $&bias_ua"

* conveyor A, then B, from their electrodes
alter vtxa ac = 1
ac dec 40 10k 100Meg
let zx = v(xa) / i(vsa)
let plus = i(vzp) / i(vsa)
let minus = i(vzn) / i(vsa)
wrdata core_a.txt zx plus minus
alter vtxa ac = 0
alter vtxb ac = 1
ac dec 40 10k 100Meg
let zx = v(xb) / i(vsb)
let plus = i(vzn) / i(vsb)
let minus = i(vzp) / i(vsb)
wrdata core_b.txt zx plus minus
alter vtxb ac = 0

* Z output admittance, both electrodes quiet
alter vzp ac = 1
ac lin 1 1Meg 1Meg
let yz = i(vzp)
let cz = imag(yz) / (2 * pi * 1e6)
let gz = real(yz)
echo "cz = $&cz"
echo "gz = $&gz"
alter vzp ac = 0

* static transfer of each X current
tran {step} {b_end} 0 {step}
wrdata transfer.txt i(vzp) i(vzn)

* B's gain against the balance code
alter vtxb ac = 1
{balance_runs}
.endc
.end
"""

TIA_AC = """alter vg0 dc = {g0}
alter vg1 dc = {g1}
set wr_singlescale
ac dec 40 100 100Meg
let zt = v(outp) - v(outn)
let zin = v(inp) - v(inn)
let buffer = (v(bufp) - v(bufn)) / (v(outp) - v(outn))
wrdata tia_ac_{code}.txt zt zin buffer"""

BALANCE_RUN = """{alters}
ac lin 1 1Meg 1Meg
let gain = (i(vzn) - i(vzp)) / i(vsb)
let gain_re = real(gain)
let gain_im = imag(gain)
echo "balance_re_{code} = $&gain_re"
echo "balance_im_{code} = $&gain_im"
"""

# the channel as the other channel benches see it, TX A driven
CHANNEL_DECK = """model bench: {what} channel
{includes}
.include {root}/benches/include/channel.spice
.include {root}/benches/include/powered.spice
.param bias_code={bias_code}
vtxa txa 0 dc 0 ac 1
vsense txa txa_sense 0
vtxb txb 0 0
xela txa_sense rxa electrode
xelb txb rxb electrode
.control
{preamble}
{settings}
save outp outn vsense#branch
set wr_singlescale
ac dec 40 1k 100Meg
let gain = v(outp) - v(outn)
wrdata {what}_channel.txt gain
ac lin 1 1Meg 1Meg
let gain = v(outp) - v(outn)
let gain_re = real(gain)
let gain_im = imag(gain)
let zt = mag(gain / i(vsense))
echo "gain_re = $&gain_re"
echo "gain_im = $&gain_im"
echo "zt = $&zt"
.endc
.end
"""

# the production bias search on the transistor channel, at 27 C and 1.8 V
SEARCH_DECK = """model bench: bias search
.include {header}
.include {netlist}
.include {root}/benches/include/channel.spice
.include {root}/benches/include/powered.spice
.include {root}/benches/include/bias.spice
vtxa txa 0 0
vtxb txb 0 0
xela txa rxa electrode
xelb txb rxb electrode
.end
"""


def trimmed_code(folder, header, netlist, root):
    output = ngspice(folder, "search", SEARCH_DECK.format(header=header, netlist=netlist, root=root))
    try:
        return printed_bias_code(output)
    except NetlistError as error:
        raise BenchError(f"bias search: {error}") from None


def peak_current(folder, root):
    """Largest electrode current of the full frame into a held X node, over its second and third envelope."""
    output = ngspice(folder, "peak", f"""model bench: peak electrode current at full TX amplitude
.include {root}/benches/include/panel.spice
xtx tx 0 txsource
vsense tx tx_sense 0
xel tx_sense x electrode
vx x 0 0
.control
save vsense#branch
tran 5n 60u 20u 5n
let magnitude = abs(i(vsense))
meas tran peak max magnitude
echo "peak_a = $&peak"
.endc
.end
""")
    return printed(output, "peak_a")


def holders(*pins):
    """Bias outputs that the block under test leaves open, held near a diode's level."""
    return "\n".join(f"vhold_{pin} {pin} 0 {{vdd - 0.5}}" for pin in pins)


def reference_block(folder, header, netlist, root, vdd):
    runs = []
    for code in BIAS_CODES:
        levels = {f"bt{k}": vdd * ((code >> k) & 1) for k in range(4)}
        runs.append(REF_RUN.format(code=code, **levels))
        if code == NOMINAL_BIAS:
            runs.append(REF_NOMINAL)
    output = ngspice(folder, "ref", REF_DECK.format(
        header=header, netlist=netlist, root=root, bias_bits=bits("bt", NOMINAL_BIAS, 4),
        holders=holders("ib_core", "ib_tia", "ib_buf"), runs="\n".join(runs)))
    currents = np.array([printed(output, f"mon_ua_{code}") for code in BIAS_CODES]) * 1e-6
    step, _ = np.polyfit(np.array(BIAS_CODES, dtype=float), currents, 1)
    if step <= 0:
        raise BenchError(f"reference current does not rise with bias_trim ({step:.3g} A a code)")
    return {
        "ref_ibias": currents[list(BIAS_CODES).index(NOMINAL_BIAS)],
        "ref_ibias_step": step,
        "ref_vref_ratio": printed(output, "vref_ratio"),
        "ref_vcm_ratio": printed(output, "vcm_ratio"),
        "ref_idle": printed(output, "idle_ua") * 1e-6,
    }


def core_block(folder, header, netlist, root, vdd, vin, reach, bias_code):
    runs = []
    for code in BALANCE_CODES:
        alters = "\n".join(f"alter vbl{k} dc = {vdd * ((code >> k) & 1)}" for k in range(5))
        runs.append(BALANCE_RUN.format(code=code, alters=alters))
    a_end = RAMP_LEAD + RAMP_TIME
    b_start = a_end + RAMP_LEAD
    b_end = b_start + RAMP_LEAD + RAMP_TIME
    output = ngspice(folder, "core", CORE_DECK.format(
        header=header, netlist=netlist, root=root, bias_bits=bits("bt", bias_code, 4),
        holders=holders("ib_tia", "ib_buf"), balance_bits=bits("bl", NOMINAL_BALANCE, 5), vin=vin,
        low=-reach, high=reach, lead=RAMP_LEAD, a_end=a_end, b_start=b_start, b_lead=b_start + RAMP_LEAD,
        b_end=b_end, step=RAMP_STEP, balance_runs="\n".join(runs)))
    transfer = fit.load_sweep(os.path.join(folder, "transfer.txt"), 3)

    parameters = {}
    for side in ("a", "b"):
        data = fit.load_sweep(os.path.join(folder, f"core_{side}.txt"), 7)
        frequency = data[:, 0]
        impedance = data[:, 1] + 1j * data[:, 2]
        plus = data[:, 3] + 1j * data[:, 4]
        minus = data[:, 5] + 1j * data[:, 6]
        rx, lx, tx = fit.port_impedance(frequency, impedance)
        gain_plus, natural_plus, quality_plus = fit.pole_pair(frequency, plus, high=COPY_BAND)
        gain_minus, natural_minus, quality_minus = fit.pole_pair(frequency, minus, high=COPY_BAND)

        # B's Z+ is zn
        start = RAMP_LEAD if side == "a" else b_start + RAMP_LEAD
        ramp = (transfer[:, 0] >= start) & (transfer[:, 0] <= start + RAMP_TIME)
        forced = -reach + 2 * reach * (transfer[ramp, 0] - start) / RAMP_TIME
        plus_column, minus_column = (1, 2) if side == "a" else (2, 1)
        _, a2_plus, a3_plus = fit.compression(forced, transfer[ramp, plus_column])
        _, a2_minus, a3_minus = fit.compression(forced, transfer[ramp, minus_column])

        parameters.update({
            f"{side}_rx": rx, f"{side}_lx": lx, f"{side}_tx": tx,
            f"{side}_gain_plus": gain_plus, f"{side}_gain_minus": gain_minus,
            f"{side}_fn_plus": natural_plus, f"{side}_q_plus": quality_plus,
            f"{side}_fn_minus": natural_minus, f"{side}_q_minus": quality_minus,
            f"{side}_a2_plus": a2_plus, f"{side}_a3_plus": a3_plus,
            f"{side}_a2_minus": a2_minus, f"{side}_a3_minus": a3_minus,
        })

    gains = [complex(printed(output, f"balance_re_{code}"), printed(output, f"balance_im_{code}"))
             for code in BALANCE_CODES]
    linear, square = fit.balance(BALANCE_CODES, gains, NOMINAL_BALANCE)
    parameters["b_balance_linear"] = linear
    parameters["b_balance_square"] = square

    bias = printed(output, "bias_ua") * 1e-6
    parameters["core_idle"] = printed(output, "core_ua") * 1e-6 - bias
    admittance = (printed(output, "cz"), printed(output, "gz"))
    return parameters, admittance


def tia_block(folder, header, netlist, root, vdd, vin, cz, gz, bias_code):
    # a negative or zero conductance would make the load an amplifier, so it is left out
    rz = 1 / gz if gz > 0 else 1e15
    analysis = "\n".join(TIA_AC.format(code=code, g0=vdd * (code & 1), g1=vdd * ((code >> 1) & 1))
                          for code in GAIN_CODES)
    output = ngspice(folder, "tia", TIA_DECK.format(
        header=header, netlist=netlist, root=root, bias_bits=bits("bt", bias_code, 4),
        holders=holders("ib_core"), cz=max(cz, 0.0), rz=rz, vin=vin, analysis=analysis))
    data = fit.load_sweep(os.path.join(folder, f"tia_ac_{NOMINAL_GAIN}.txt"), 7)
    frequency = data[:, 0]
    transimpedance = data[:, 1] + 1j * data[:, 2]
    input_impedance = data[:, 3] + 1j * data[:, 4]
    follower = data[:, 5] + 1j * data[:, 6]

    gain, pole = fit.single_pole(frequency, follower, high=5e6)
    at_test = np.argmin(np.abs(frequency - TEST_FREQUENCY))
    vin_tia = printed(output, "vin")
    tia_dc = printed(output, "tia_dc")
    parameters = {}
    for code in GAIN_CODES:
        data = fit.load_sweep(os.path.join(folder, f"tia_ac_{code}.txt"), 7)
        rt, f0, q, fp = fit.highpass(data[:, 0], data[:, 1] + 1j * data[:, 2])
        parameters.update({f"tia_rt_{code}": rt, f"tia_f0_{code}": f0, f"tia_q_{code}": q, f"tia_fp_{code}": fp})
    return {
        **parameters,
        "tia_rin": abs(input_impedance[at_test]) / 2,
        "tia_vin": vin_tia,
        "tia_offset": printed(output, "offset"),
        "tia_idle": printed(output, "tia_ua") * 1e-6,
        "buf_gain": gain, "buf_pole_hz": pole,
        "buf_shift": printed(output, "out_dc") - gain * tia_dc,
        "buf_idle": printed(output, "buf_ua") * 1e-6,
    }


def tia_level(folder, header, netlist, root, bias_code):
    """The TIA's input level, which the core's Z outputs sit at."""
    output = ngspice(folder, "tia_level", TIA_DECK.format(
        header=header, netlist=netlist, root=root, bias_bits=bits("bt", bias_code, 4),
        holders=holders("ib_core"), cz=0, rz=1e15, vin=0, analysis=""))
    return printed(output, "vin")


def model_lines(folder):
    """What puts the model of a run folder under a deck: its includes, and the pre_osdi commands for .control."""
    folder = os.path.abspath(folder)
    includes = f".include {os.path.join(folder, 'parameters.spice')}\n.include {os.path.join(MODEL_FOLDER, 'cells.spice')}"
    preamble = "\n".join(f"pre_osdi {os.path.join(folder, module)}.osdi" for module in MODULES)
    return includes, preamble


def compile_model(folder):
    for module in MODULES:
        source = os.path.join(MODEL_FOLDER, f"{module}.va")
        target = os.path.join(folder, f"{module}.osdi")
        result = subprocess.run(["openvaf", source, "-o", target], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.isfile(target):
            raise BenchError(f"openvaf {source}: {result.stdout}{result.stderr}".strip())


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        handle.write("* model parameters fitted by the model bench (model/bench.py)\n")
        for name in sorted(parameters):
            value = float(parameters[name])
            if not math.isfinite(value):
                raise BenchError(f"parameter {name} is {value}")
            handle.write(f".param {name} = {value:.10g}\n")


def channel(folder, what, includes, preamble, root, bias_code, settings=None):
    alters = "".join(f"alterparam {name} = {value}\n" for name, value in (settings or {}).items())
    output = ngspice(folder, f"{what}_channel", CHANNEL_DECK.format(
        what=what, includes=includes, preamble=preamble, root=root, bias_code=bias_code,
        settings=alters + "reset" if alters else ""))
    data = fit.load_sweep(os.path.join(folder, f"{what}_channel.txt"), 3)
    at_test = complex(printed(output, "gain_re"), printed(output, "gain_im"))
    return data[:, 0], data[:, 1] + 1j * data[:, 2], at_test, printed(output, "zt")


def run(header, netlist, folder, root, vdd):
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing")
    netlist = os.path.abspath(netlist)
    header = os.path.abspath(header)
    start_up(folder, root)

    # The blocks are fitted at the trimmed code. The reference's own fit stays at codes 0, 7
    # and 15, because its model counts the code from 7.
    bias_code = trimmed_code(folder, header, netlist, root)
    reach = COMPRESSION_REACH * peak_current(folder, root)
    parameters = reference_block(folder, header, netlist, root, vdd)
    vin = tia_level(folder, header, netlist, root, bias_code)
    core, (cz, gz) = core_block(folder, header, netlist, root, vdd, vin, reach, bias_code)
    parameters.update(core)
    parameters.update(tia_block(folder, header, netlist, root, vdd, vin, cz, gz, bias_code))
    parameters["vdd"] = vdd
    write_parameters(os.path.join(folder, "parameters.spice"), parameters)

    # the two channels
    compile_model(folder)
    model_includes, preamble = model_lines(folder)
    frequency, model_sweep, model_gain, model_zt = channel(folder, "model", model_includes, preamble, root, bias_code)
    transistor_includes = f".include {header}\n.include {netlist}"
    check, transistor_sweep, transistor_gain, _ = channel(folder, "transistor", transistor_includes, "", root,
                                                          bias_code)
    if len(check) != len(frequency) or np.any(np.abs(check / frequency - 1) > 1e-9):
        raise BenchError("the model and transistor sweeps have other frequencies")

    with open(os.path.join(folder, "model_response.csv"), "w") as handle:
        handle.write("frequency_hz,model_re,model_im,transistor_re,transistor_im\n")
        for point, model_value, transistor_value in zip(frequency, model_sweep, transistor_sweep):
            handle.write(f"{point:.8g},{model_value.real:.8g},{model_value.imag:.8g},"
                         f"{transistor_value.real:.8g},{transistor_value.imag:.8g}\n")

    if transistor_gain == 0 or model_gain == 0:
        raise BenchError("a channel gain at 1 MHz is zero")

    # the modes, at 1 MHz only
    modes = {}
    for name, settings in MODE_CHECKS.items():
        _, _, model_mode, _ = channel(folder, f"model_{name}", model_includes, preamble, root, bias_code, settings)
        _, _, transistor_mode, _ = channel(folder, f"transistor_{name}", transistor_includes, "", root, bias_code,
                                              settings)
        if transistor_mode == 0 or model_mode == 0:
            raise BenchError(f"a channel gain at 1 MHz is zero with {settings}")
        modes[f"{name}_error_db"] = abs(20 * math.log10(abs(model_mode) / abs(transistor_mode)))

    return {
        **modes,
        "mode_error_db": max(modes.values()),
        "bias_code": bias_code,
        "error_db": abs(20 * math.log10(abs(model_gain) / abs(transistor_gain))),
        "phase_error_deg": abs(math.degrees(math.remainder(
            math.atan2(model_gain.imag, model_gain.real) - math.atan2(transistor_gain.imag, transistor_gain.real),
            2 * math.pi))),
        "zt_ohm": model_zt,
        "gain_db": 20 * math.log10(abs(model_gain)),
        "transistor_gain_db": 20 * math.log10(abs(transistor_gain)),
    }, parameters
