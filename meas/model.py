"""Parameters of the real-number model from block simulations, the model's conversion gain, and its difference from the transistors.

Each block is simulated at the corner on signoff's netlist: the LNA's Thevenin from its pin voltage
with the 50 ohm source connected, its output impedance at the LO taken as R parallel C, the pin's own
DC level, the switch resistance, the baseband capacitors, the amplifier's closed-loop gain, pole and
output swing, and the DAC's step in the calibration state. An operating point that falls back to a
transient one fails the bench. The model then runs its
calibration and the tone at the LO stepped as in cg, in Icarus, and with --transistors the cg deck
runs on rx_analog at the same corner.
"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from meas import spice
from meas.gain import step_figures, two_step_gain
from meas.nf import OPEN_DECK, deck
from meas.waves import MeasurementError, db, env_float, load, phasor, report

STEP_ENDS = (300e-9, 550e-9, 800e-9)
# the comparison with the transistors uses two steps, 0 and 180 degrees, each read settled from a fit
HALF_ENDS = (300e-9, 550e-9)
STEP_SPAN = 150e-9
TONE = 0.5e-3
LOAD_OHMS = 100.0
SMALL_TONE = 10e-3
LARGE_TONE = 100e-3
PROBE_HZ = 1e6
MID_CODE = 32
SWING_SPAN = 0.5
SATURATED_SLOPE = 0.1

LNA_TONE_DECK = """
VDD vdd 0 {vdd}
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias
Vsrc src 0 dc 0 sin(0 {amplitude} {flo})
Rsrc src blk 50
Cblock blk rfin 100p
xlna vdd 0 rfin lnaout vdd ib_lna lna
Rload lnaout load 1e9
Vload load 0 {vcm}
.control
set wr_singlescale
set wr_vecnames
op
let rfin_dc = v(rfin)
print rfin_dc
tran 2p {stop} 0 2p
let rfin = v(rfin)
let out = v(lnaout)
wrdata {record} rfin out
.endc
"""

# The baseband nodes that are not driven are held at the common mode through 1 Mohm, so that the
# operating point converges without falling back to a transient one.
SWITCH_DECK = """
VDD vdd 0 {vdd}
Vrf rf 0 {vcm}
Vcm cm 0 {vcm}
Vlo lo0 0 {vdd}
Itest bb0 0 100u
xmix 0 rf lo0 0 0 0 bb0 bb90 bb180 bb270 mixer
R90 bb90 cm 1meg
R180 bb180 cm 1meg
R270 bb270 cm 1meg
.control
op
let rsw_ohm = (v(rf) - v(bb0)) / 100u
print rsw_ohm
.endc
"""

CAPACITOR_DECK = """
Vrf rf 0 {vcm}
xmix 0 rf 0 0 0 0 bb0 bb90 bb180 bb270 mixer
Vb0 bb0 0 dc {vcm} ac 1
Vb180 bb180 0 dc {vcm}
Vb270 bb270 0 dc {vcm} ac 1
Vb90 bb90 0 dc {vcm}
.control
ac lin 1 {frequency} {frequency}
let floating_f = (mag(i(vb180)) + mag(i(vb90))) / (4 * pi * {frequency})
let node_f = (mag(i(vb0)) + mag(i(vb270))) / (4 * pi * {frequency})
print floating_f node_f
.endc
"""

AMPLIFIER_DECK = """
VDD vdd 0 {vdd}
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias
Vcm cmx 0 {cm}
Vinp inp cmx dc 0 ac 0.5
Vinn cmx inn dc 0 ac 0.5
xamp vdd 0 inp inn outp outn vcm ib_i trimp trimn bb_amp
xdac vdd 0 0 0 0 0 0 d5 trimp trimn ib_dac_i cal_dac
Vd5 d5 0 {vdd}
Cp outp 0 1p
Cn outn 0 1p
.control
set wr_singlescale
set wr_vecnames
op
let vcm_ratio = v(vcm) / {vdd}
print vcm_ratio
ac dec 40 1e3 1e9
let gain = mag(v(outp) - v(outn))
let input_ohm = mag(v(inp) - v(inn)) / mag(2 * i(vinp))
wrdata amplifier.dat gain input_ohm
.endc
"""

SWING_DECK = """
VDD vdd 0 {vdd}
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias
Vcm cmx 0 {cm}
Vin inp cmx dc 0
Einn inn cmx inp cmx -1
xamp vdd 0 inp inn outp outn vcm ib_i trimp trimn bb_amp
xdac vdd 0 0 0 0 0 0 d5 trimp trimn ib_dac_i cal_dac
Vd5 d5 0 {vdd}
.control
set wr_singlescale
set wr_vecnames
dc vin {low} {high} 5m
let outp = v(outp)
let outn = v(outn)
wrdata swing.dat outp outn
.endc
"""

HOLD_DECK = """
VDD vdd 0 {vdd}
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias
xmix 0 rfx vdd vdd vdd vdd bb0 bb90 bb180 bb270 mixer
xamp vdd 0 bb0 bb180 outp outn vcm ib_i trimp trimn bb_amp
xdac vdd 0 d0 d1 d2 d3 d4 d5 trimp trimn ib_dac_i cal_dac
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 {vdd}
.control
op
let out_mid = v(outp) - v(outn)
print out_mid
alter vd5 dc = 0
op
let out_low = v(outp) - v(outn)
print out_low
alter vd0 dc = {vdd}
alter vd1 dc = {vdd}
alter vd2 dc = {vdd}
alter vd3 dc = {vdd}
alter vd4 dc = {vdd}
alter vd5 dc = {vdd}
op
let out_high = v(outp) - v(outn)
print out_high
.endc
"""


# LNA
def thevenin(open_gain, loaded_gain, load_ohms):
    """Open-circuit gain and output impedance from the pin, given the output over the pin voltage open and into a load."""
    if loaded_gain == 0:
        raise MeasurementError("no LNA output into the load")
    return open_gain, load_ohms * (open_gain / loaded_gain - 1)


def output_network(open_gain, impedance, flo):
    """Source gain, resistance and shunt capacitance of a Thevenin whose R parallel C gives the impedance at flo.

    The open-circuit gain at flo is the source gain over |1 + j w R C|, so the source gain is
    taken back to below the output pole.
    """
    admittance = 1 / impedance
    if admittance.real <= 0 or admittance.imag < 0:
        raise MeasurementError(f"LNA output impedance {impedance:.4g} ohm is not a resistor and a shunt capacitor")
    resistance = 1 / admittance.real
    capacitance = admittance.imag / (2 * math.pi * flo)
    return abs(open_gain) * resistance * abs(admittance), resistance, capacitance


def third_order(small_pin, small_gain, large_pin, large_gain):
    """a3 of v + a3 v^3 from the fundamental gain at two pin amplitudes."""
    if not (0 < small_pin < large_pin) or small_gain <= 0 or large_gain <= 0:
        raise MeasurementError("tone amplitudes or gains out of order")
    ratio = large_gain / small_gain
    return (ratio - 1) / (0.75 * (large_pin ** 2 - ratio * small_pin ** 2))


def tone_gain(record, flo, periods=5):
    """Pin amplitude and output over pin at the fundamental, over the last whole LO periods."""
    time = record["time"]
    start = time[-1] - (periods + 0.5) / flo
    stop = start + periods / flo
    pin = abs(phasor(time, record["rfin"], flo, start, stop))
    out = abs(phasor(time, record["out"], flo, start, stop))
    if not pin > 0:
        raise MeasurementError("no tone at the LNA pin")
    return pin, out / pin


def pin_bias(level, vdd):
    """The LNA input's own DC level, which must lie inside the rails."""
    if not 0 < level < vdd:
        raise MeasurementError(f"LNA input bias {level:.4g} V is outside 0 to {vdd:.4g} V")
    return level


# BASEBAND
def capacitors(floating_f, node_f):
    """Cbb and the shunt capacitance of a node, from the currents of one driven node with its partner held and driven."""
    shunt = node_f - floating_f
    if floating_f <= 0 or shunt <= 0:
        raise MeasurementError(f"capacitances out of range: floating {floating_f:.3g} F, node {node_f:.3g} F")
    return floating_f, shunt


def pole(frequency, gain):
    """Low-frequency gain and the -3 dB frequency, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or np.any(gain <= 0):
        raise MeasurementError("amplifier sweep is not a rising list of positive gains")
    low = gain[0]
    below = np.nonzero(gain < low / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasurementError("amplifier gain never falls 3 dB within the sweep")
    upper = below[0]
    if upper == 0:
        raise MeasurementError("amplifier gain is already 3 dB down at the first point")
    target = db(low / math.sqrt(2))
    f0, f1 = math.log10(frequency[upper - 1]), math.log10(frequency[upper])
    g0, g1 = db(gain[upper - 1]), db(gain[upper])
    return low, 10 ** (f0 + (target - g0) * (f1 - f0) / (g1 - g0))


def calibration_gain(amplifier_gain, r1, rsw):
    """Output over input offset with the switches closed, 1 + Rf / (R1 + Rsw), Rf taken as gain x R1."""
    return 1 + amplifier_gain * r1 / (r1 + rsw)


def dac_step(out_low, out_high, codes=63):
    return (out_high - out_low) / codes


def parameters(lna, rsw, cbb, cshunt, amplifier, vcm_ratio, swing_ratio, out_mid, out_low, out_high):
    """The model's parameters, input-referred where the model takes them so."""
    lna_gain, lna_rout, lna_cout, lna_a3, rfin_dc = lna
    amplifier_gain, amplifier_pole, r1 = amplifier
    held = calibration_gain(amplifier_gain, r1, rsw)
    lsb = dac_step(out_low, out_high) / held
    return dict(LNA_GAIN=lna_gain, LNA_A3=lna_a3, LNA_ROUT=lna_rout, LNA_COUT=lna_cout, RFIN_DC=rfin_dc, RSW=rsw, CBB=cbb,
                CSHUNT=cshunt, R1=r1, AMP_GAIN=amplifier_gain, AMP_POLE=amplifier_pole, VCM_RATIO=vcm_ratio,
                SWING_RATIO=swing_ratio, OFFSET_I=out_mid / held, OFFSET_Q=out_mid / held, DAC_LSB=lsb)


def swing(differential_in, positive, negative, vdd):
    """Largest differential output over VDD, the smaller of its two peaks over a sweep of the input.

    Each pin must stay within the rails, and at each end of the sweep the output must grow outward
    by less than SATURATED_SLOPE of its slope about zero. Driven hard at its inputs the amplifier
    folds back beyond its peak, so the output may also fall there.
    """
    vin = np.asarray(differential_in, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if vin.size < 21 or vin.size != positive.size or vin.size != negative.size or np.any(np.diff(vin) <= 0):
        raise MeasurementError("swing sweep is not a rising list of inputs with both outputs")
    if vin[0] >= 0 or vin[-1] <= 0:
        raise MeasurementError("swing sweep does not cross zero")
    if min(positive.min(), negative.min()) < -0.01 or max(positive.max(), negative.max()) > vdd + 0.01:
        raise MeasurementError("an amplifier output lies beyond the rails")
    out = positive - negative
    middle = int(np.argmin(abs(vin)))
    reach = max(1, vin.size // 20)
    centre = abs(out[middle + reach] - out[middle - reach]) / (vin[middle + reach] - vin[middle - reach])
    edge = max(1, vin.size // 10)
    outward = [(abs(out[0]) - abs(out[edge])) / (vin[edge] - vin[0]),
               (abs(out[-1]) - abs(out[-1 - edge])) / (vin[-1] - vin[-1 - edge])]
    if not centre > 0 or max(outward) > SATURATED_SLOPE * centre:
        raise MeasurementError("amplifier output does not saturate at both ends of the sweep")
    high, low = out.max(), out.min()
    if not (high > 0 > low):
        raise MeasurementError("amplifier output does not swing both ways")
    return min(high, -low) / vdd


def parameter_file(values, flo, vdd):
    if "RFIN_DC" not in values:
        raise MeasurementError("no RFIN_DC among the parameters")
    listed = ", ".join(f".{name}({value:.9g})" for name, value in values.items())
    return (f"`define FLO {flo:.9g}\n`define SUPPLY {vdd:.9g}\n`define RFIN_DC {values['RFIN_DC']:.9g}\n"
            f"`define MODEL_PARAMETERS {listed}\n")


# Wording of ngspice 45 when an operating point does not converge and it goes on from a transient one
FAILED_OPERATING_POINT = re.compile(r"source stepping failed|Transient op started", re.I)


def simulate(name, body, extra_includes=()):
    """spice.run, failing also when an operating point of the run did not converge."""
    figures, folder = spice.run(name, body, extra_includes)
    with open(os.path.join(folder, f"{name}.log")) as handle:
        if FAILED_OPERATING_POINT.search(handle.read()):
            raise MeasurementError(f"an operating point of {name} did not converge, see {folder}/{name}.log")
    return figures, folder


# BLOCK SIMULATIONS
def measure_lna(flo, vdd):
    vcm = 0.3 * vdd
    gains = []
    for name, resistance in (("model_lna_open", "1e9"), ("model_lna_loaded", repr(LOAD_OHMS))):
        figures, _ = simulate(name, deck(OPEN_DECK, vdd=vdd, flo=flo, load=resistance, vcm=vcm))
        gains.append(complex(*spice.need(figures, "pin_gain_re", "pin_gain_im")))
    gain, impedance = thevenin(gains[0], gains[1], LOAD_OHMS)

    tones, levels = [], []
    for name, amplitude in (("model_lna_small", SMALL_TONE), ("model_lna_large", LARGE_TONE)):
        record_name = f"{name}.dat"
        figures, folder = simulate(name, deck(LNA_TONE_DECK, vdd=vdd, flo=flo, vcm=vcm, amplitude=amplitude,
                                              stop=20 / flo, record=record_name))
        levels.append(spice.need(figures, "rfin_dc")[0])
        tones.append(tone_gain(load(os.path.join(folder, record_name), ["time", "rfin", "out"]), flo))
    a3 = third_order(tones[0][0], tones[0][1], tones[1][0], tones[1][1])
    return output_network(gain, impedance, flo) + (a3, pin_bias(levels[0], vdd))


def measure_blocks(flo, vdd):
    lna = measure_lna(flo, vdd)

    switch, _ = simulate("model_switch", deck(SWITCH_DECK, vdd=vdd, vcm=0.3 * vdd))
    rsw = spice.need(switch, "rsw_ohm")[0]

    caps, _ = simulate("model_capacitors", deck(CAPACITOR_DECK, vcm=0.3 * vdd, frequency=PROBE_HZ))
    cbb, cshunt = capacitors(*spice.need(caps, "floating_f", "node_f"))

    amp, folder = simulate("model_amplifier", deck(AMPLIFIER_DECK, vdd=vdd, cm=0.3 * vdd))
    vcm_ratio = spice.need(amp, "vcm_ratio")[0]
    sweep = load(os.path.join(folder, "amplifier.dat"), ["frequency", "gain", "input_ohm"])
    amplifier_gain, amplifier_pole = pole(sweep["frequency"], sweep["gain"])
    r1 = float(sweep["input_ohm"][0])

    _, folder = simulate("model_swing", deck(SWING_DECK, vdd=vdd, cm=0.3 * vdd, low=-SWING_SPAN, high=SWING_SPAN))
    outputs = load(os.path.join(folder, "swing.dat"), ["v-sweep", "outp", "outn"])
    swing_ratio = swing(outputs["v-sweep"], outputs["outp"], outputs["outn"], vdd)

    hold, _ = simulate("model_hold", deck(HOLD_DECK, vdd=vdd))
    out_mid, out_low, out_high = spice.need(hold, "out_mid", "out_low", "out_high")
    return parameters(lna, rsw, cbb, cshunt, (amplifier_gain, amplifier_pole, r1), vcm_ratio, swing_ratio,
                      out_mid, out_low, out_high)


# MODEL
TONE_SOURCES = ("rtl/cal_sar.sv", "model/leemix_model.sv", "model/model_tone_tb.sv")


def compile_tone(root, folder, parameter_text):
    """The model's tone testbench, compiled in folder with its parameters."""
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        handle.write(parameter_text)
    image = os.path.join(folder, "model_tone.vvp")
    command = ["iverilog", "-g2012", "-I", folder, "-o", image] + [os.path.join(root, path) for path in TONE_SOURCES]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stdout[-300:]}{result.stderr[-300:]}")
    return image


def run_tone(folder, image, amplitude, offset, start, stop, every=1, stepped=False, half=False):
    """One run of the tone testbench, and its record from start to stop after DONE (ns)."""
    command = ["vvp", "-n", image, f"+amplitude={amplitude:.9g}", f"+offset={offset:.9g}", f"+from={start:.9g}",
               f"+stop={stop:.9g}", f"+every={every}"] + (["+stepped"] if stepped else []) + (["+half"] if half else [])
    with open(os.path.join(folder, "model_tone.log"), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"vvp failed, see {folder}/model_tone.log")
    return load(os.path.join(folder, "model_tone.dat"), ["time", "rfin", "outi", "outq"])


def run_model(root, folder, values, flo, vdd):
    """The model's gain and sideband ratio from three steps, and its gain from the two steps of the
    transistor run."""
    image = compile_tone(root, folder, parameter_file(values, flo, vdd))
    record = run_tone(folder, image, TONE, 0.0, 0.0, 1e9 * STEP_ENDS[-1], stepped=True)
    gain, sideband, _, _ = step_figures(record, flo, STEP_ENDS, STEP_SPAN, fit=True)
    record = run_tone(folder, image, TONE, 0.0, 0.0, 1e9 * HALF_ENDS[-1], stepped=True, half=True)
    half_gain, _, _ = two_step_gain(record, flo, HALF_ENDS, STEP_SPAN, fit=True)
    return gain, sideband, half_gain


# TRANSISTORS
# cg's three steps become two, 0 and 180 degrees. The second runs 300 ns, 50 ns longer than the
# model's, because at ss_1v08_m40C its fit over 400 to 550 ns moved by just over 1% in the later window.
TRANSISTOR_ENDS = (300e-9, 600e-9)
CG_EDITS = (("(time < 300n ? 0 : (time < 550n ? pi/2 : pi))", "(time < 300n ? 0 : pi)"),
            ("tran 100p 800n 0 100p", "tran 100p 600n 0 100p"))


def cg_deck(root, flo):
    """The cg bench over rx_analog with two phase steps, as one body for a command run."""
    lines = [f".param flo={flo:.9g}"]
    for path in ("benches/reception.inc", "benches/cg.sp"):
        for line in open(os.path.join(root, path)).read().splitlines():
            if line.lower().startswith(".include") or line.strip().lower() == ".end":
                continue
            lines.append(line)
    body = "\n".join(lines)
    for old, new in CG_EDITS:
        if body.count(old) != 1:
            raise MeasurementError(f"benches/cg.sp no longer holds {old!r} once")
        body = body.replace(old, new)
    return body


def run_transistors(root, flo):
    _, folder = simulate("model_cg", cg_deck(root, flo), [os.path.join(root, "spice", "rx_analog.spice")])
    record = load(os.path.join(folder, "cg.dat"), ["time", "rfin", "outi", "outq"])
    gain, _, _ = two_step_gain(record, flo, TRANSISTOR_ENDS, STEP_SPAN, fit=True)
    return gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--transistors", action="store_true", help="also run cg on the transistors and print delta_db")
    args = parser.parse_args(argv)
    try:
        flo = env_float("SIGNOFF_FLO")
        vdd = env_float("SIGNOFF_VDD")
        root = os.getcwd()
        folder = spice.workdir()

        values = measure_blocks(flo, vdd)
        model_gain, model_sideband, model_half_gain = run_model(root, folder, values, flo, vdd)
        figures = dict(gain_db=db(model_gain), sideband_db=db(model_sideband),
                       lna_gain_db=db(values["LNA_GAIN"]), lna_rout_ohm=values["LNA_ROUT"],
                       lna_cout_pf=1e12 * values["LNA_COUT"], rfin_dc_v=values["RFIN_DC"], rsw_ohm=values["RSW"],
                       cbb_pf=1e12 * values["CBB"], cshunt_pf=1e12 * values["CSHUNT"], r1_ohm=values["R1"],
                       amp_gain_db=db(values["AMP_GAIN"]), amp_pole_mhz=1e-6 * values["AMP_POLE"],
                       swing_v=vdd * values["SWING_RATIO"],
                       dac_lsb_mv=1e3 * values["DAC_LSB"])
        if args.transistors:
            transistor_gain = run_transistors(root, flo)
            figures.update(transistor_gain_db=db(transistor_gain), delta_db=db(model_half_gain) - db(transistor_gain))
        report(**figures)
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
