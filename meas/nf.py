"""Double-sideband noise figure, estimated from .noise of the LNA and of the baseband amplifier.

ngspice has no periodic noise analysis, so the switching mixer is replaced by its
linear picture: the LNA's noise factor at the LO with one switch path on, times the
25% folding factor pi^2/8, plus the baseband amplifier's noise over the source's
noise translated to the baseband node through the LNA and the 2 x 0.90 mixer gain.
The 50 ohm source is referred to 290 K at every corner.
"""
import argparse
import math
import os
import sys

import numpy as np

from meas import spice
from meas.waves import MeasurementError, env_float, load, report

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
FOLDING = math.pi ** 2 / 8
MIXER_GAIN = 2 * math.sqrt(2) / math.pi


def source_density_at_baseband(lna_gain, pin_ratio):
    """Source noise, V^2/Hz, at the differential baseband Thevenin node."""
    translated = 2 * MIXER_GAIN * lna_gain * pin_ratio
    return 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * translated ** 2


def lna_noise_factor(output_density, source_to_output):
    return 1 + output_density / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * source_to_output ** 2)


def noise_factor(lna_factor, source_density, frequencies, output_density, gain, band):
    """Channel-average noise factor: LNA times folding plus the amplifier's share over the band."""
    return channel_factors(lna_factor, source_density, frequencies, output_density, gain, band)[0]


def spot_factors(lna_factor, source_density, frequencies, output_density, gain, band):
    """Frequencies in the band and the noise factor at each."""
    low, high = band
    inside = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two noise points in the channel")
    if np.any(gain[inside] <= 0) or np.any(output_density[inside] < 0):
        raise MeasurementError("gain or noise density out of range")
    referred = output_density[inside] / (gain[inside] ** 2 * source_density)
    return frequencies[inside], FOLDING * lna_factor + referred


def channel_factors(lna_factor, source_density, frequencies, output_density, gain, band):
    """Noise factor averaged over the band, and at its low edge."""
    inside, spot = spot_factors(lna_factor, source_density, frequencies, output_density, gain, band)
    average = np.trapezoid(spot, inside) / (inside[-1] - inside[0])
    return average, spot[0]


RF_DECK = """
VDD vdd 0 {vdd}
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias
Vsrc src 0 dc 0 ac 1
Rsrc src blk 50 noisy=0
Cblock blk rfin 100p
xlna vdd 0 rfin lnaout vdd ib_lna lna
xmix 0 lnaout lo0 0 0 0 bb0 bb90 bb180 bb270 mixer
Vlo0 lo0 0 {vdd}
xampi vdd 0 bb0 bb180 outip outin vcm ib_i trimip trimin bb_amp
xampq vdd 0 bb90 bb270 outqp outqn vcm ib_q trimqp trimqn bb_amp
xdaci vdd 0 0 0 0 0 0 d5 DACI ib_dac_i cal_dac
xdacq vdd 0 0 0 0 0 0 d5 DACQ ib_dac_q cal_dac
Vd5 d5 0 {vdd}
Cli outip 0 1p
Cln outin 0 1p
Cqi outqp 0 1p
Cqn outqn 0 1p
.control
ac lin 1 {flo} {flo}
let source_to_output = mag(v(lnaout))
let pin_ratio = mag(v(rfin))
print source_to_output pin_ratio
noise v(lnaout) Vsrc lin 1 {flo} {flo}
setplot noise1
let output_density = onoise_spectrum^2
print output_density
.endc
"""

OPEN_DECK = """
VDD vdd 0 {vdd}
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias
Vsrc src 0 dc 0 ac 1
Rsrc src blk 50
Cblock blk rfin 100p
xlna vdd 0 rfin lnaout vdd ib_lna lna
Rload lnaout load {load}
Vload load 0 {vcm}
.control
ac lin 1 {flo} {flo}
let pin_gain = mag(v(lnaout) / v(rfin))
let pin_gain_re = real(v(lnaout) / v(rfin))
let pin_gain_im = imag(v(lnaout) / v(rfin))
let source_gain = v(lnaout) / v(src)
let source_re = real(source_gain)
let source_im = imag(source_gain)
print pin_gain pin_gain_re pin_gain_im source_re source_im
.endc
"""

SWITCH_DECK = """
VDD vdd 0 {vdd}
Vrf rf 0 {0.3*vdd}
Vlo lo0 0 {vdd}
Itest bb0 0 100u
xmix 0 rf lo0 0 0 0 bb0 bb90 bb180 bb270 mixer
.control
op
let rsw_ohm = (v(rf) - v(bb0)) / 100u
print rsw_ohm
.endc
"""

BASEBAND_DECK = """
VDD vdd 0 {vdd}
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias
Vcm cmx 0 {0.3*vdd}
Vthp tp cmx dc 0 ac 0.5
Vthn cmx tn dc 0 ac 0.5
Rzsp tp bb0 {zs} noisy=0
Rzsn tn bb180 {zs} noisy=0
xmix 0 rfx 0 0 0 0 bb0 bb90 bb180 bb270 mixer
Rrf rfx 0 1meg noisy=0
xamp vdd 0 bb0 bb180 outp outn vcm ib_i trimip trimin bb_amp
xdac vdd 0 0 0 0 0 0 d5 DACI ib_dac_i cal_dac
Vd5 d5 0 {vdd}
Cp outp 0 1p
Cn outn 0 1p
.control
set wr_singlescale
set wr_vecnames
ac lin {points} {low} {high}
let gain = mag(v(outp) - v(outn))
wrdata baseband_gain.dat gain
noise v(outp, outn) Vthp lin {points} {low} {high}
setplot noise1
let output_density = onoise_spectrum^2
wrdata baseband_noise.dat output_density
.endc
"""


def deck(template, **values):
    text = template
    for name, value in values.items():
        text = text.replace("{" + name + "}", repr(value) if isinstance(value, float) else str(value))
    return text


def measure(flo, vdd, band, points, dac_ports):
    rf, _ = spice.run("nf_rf", deck(RF_DECK, flo=flo, vdd=vdd).replace("DACI", dac_ports[0]).replace("DACQ", dac_ports[1]))
    source_to_output, pin_ratio, output_density = spice.need(rf, "source_to_output", "pin_ratio", "output_density")
    lna_factor = lna_noise_factor(output_density, source_to_output)

    # Thevenin of the LNA output with the source connected: open circuit and into 100 ohm
    open_load, _ = spice.run("nf_open", deck(OPEN_DECK, flo=flo, vdd=vdd, load="1e9", vcm=0.3 * vdd))
    loaded, _ = spice.run("nf_loaded", deck(OPEN_DECK, flo=flo, vdd=vdd, load="100", vcm=0.3 * vdd))
    lna_gain = spice.need(open_load, "pin_gain")[0]
    open_gain = complex(*spice.need(open_load, "source_re", "source_im"))
    loaded_gain = complex(*spice.need(loaded, "source_re", "source_im"))
    rout = (100.0 * (open_gain / loaded_gain - 1)).real
    switch, _ = spice.run("nf_switch", deck(SWITCH_DECK, vdd=vdd))
    rsw = spice.need(switch, "rsw_ohm")[0]
    zs = 4 * (rout + rsw)

    _, folder = spice.run("nf_baseband", deck(BASEBAND_DECK, vdd=vdd, zs=zs, points=points, low=band[0], high=band[1])
                          .replace("DACI", dac_ports[0]))
    gain = load(os.path.join(folder, "baseband_gain.dat"), ["frequency", "gain"])
    noise = load(os.path.join(folder, "baseband_noise.dat"), ["frequency", "output_density"])
    if not np.allclose(gain["frequency"], noise["frequency"]):
        raise MeasurementError("gain and noise frequencies differ")
    density = source_density_at_baseband(lna_gain, pin_ratio)
    factor, edge = channel_factors(lna_factor, density, noise["frequency"], noise["output_density"], gain["gain"], band)
    frequencies, spot = spot_factors(lna_factor, density, noise["frequency"], noise["output_density"], gain["gain"], band)
    with open(os.path.join(folder, "nf_spot.dat"), "w") as handle:
        handle.write("frequency nf_db\n")
        handle.writelines(f"{frequency:.6g} {10 * math.log10(value):.6g}\n" for frequency, value in zip(frequencies, spot))
    return factor, edge, lna_factor, lna_gain, rout, rsw, zs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--low", type=float, default=10e3, help="channel start, Hz")
    parser.add_argument("--high", type=float, default=500e3, help="channel end, Hz")
    parser.add_argument("--points", type=int, default=50)
    parser.add_argument("--dac-ports", default="trimip trimin", help="cal_dac OUTP OUTN nets, as wired in rx_analog")
    args = parser.parse_args(argv)
    try:
        flo = env_float("SIGNOFF_FLO")
        vdd = env_float("SIGNOFF_VDD")
        ports = args.dac_ports.split()
        dac_ports = (" ".join(ports), " ".join(port.replace("trimi", "trimq") for port in ports))
        factor, edge, lna_factor, lna_gain, rout, rsw, zs = measure(flo, vdd, (args.low, args.high), args.points,
                                                                    dac_ports)
        report(nf_db=10 * math.log10(factor), nf_edge_db=10 * math.log10(edge))
        with open(os.path.join(spice.workdir(), "nf_parts.txt"), "w") as handle:
            handle.write(f"lna_nf_db {10 * math.log10(lna_factor):.6g}\nlna_gain_db {20 * math.log10(lna_gain):.6g}\n"
                         f"rout_ohm {rout:.6g}\nrsw_ohm {rsw:.6g}\nzs_ohm {zs:.6g}\n")
    except MeasurementError as error:
        print(f"nf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
