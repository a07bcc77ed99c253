# Leemix datasheet

Leemix is an 863 to 928 MHz zero-IF quadrature receiver front end in IHP SG13G2: a
resistive-feedback inverter LNA, a divide-by-two 25% four-phase generator, a four-path passive
mixer whose baseband capacitors form an N-path filter, two fully differential Miller amplifiers,
and a power-up offset calibration. The phase generator and the mixer are drawn, and every figure
below that involves them is from their extracted layout. The other blocks are simulated from their
schematics. Noise figures are estimates from .noise, because ngspice has no periodic noise analysis.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | in | RF input, DC-coupled to the LNA (the board's DC block is external) |
| CLK2X | in | Clock at twice the LO, 1.726 to 1.856 GHz, rail to rail |
| CALCLK | in | 10 MHz calibration clock |
| RST_N | in | Low holds the calibration in reset, with the LO held and the LNA off |
| BIAS1, BIAS0 | in | Static bias trim, 00 nominal, 01 +13%, 10 -13% |
| OUTIP, OUTIN, OUTQP, OUTQN | out | Differential I and Q baseband outputs, common mode 0.3 VDD, for a 1 pF load each |
| CAL_DONE | out | High once calibration has finished, 15 CALCLK cycles after RST_N rises |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| LO frequency | 863 to 928 MHz |
| Corners signed off | tt_1v20_27C, ss_1v08_85C (low resistors), ff_1v32_m40C, ss_1v08_m40C (high resistors) |
| Crossings checked | seven, in signoff/crossings.toml and the note Crossing corners |

## Main figures

From the clean-clone run of `.ci/run` on commit 02339c3 (the README has every row). phase_gen and
the mixer are extracted in every bench that uses them; the other blocks are schematics.

| Row | Specification | tt_1v20_27C | Worst corner |
|---|---|---|---|
| Conversion gain, tone at the LO | at least 18 dB | 25.8 dB (928 MHz) | 23.1 dB at ss_1v08_85C, 863 MHz |
| Wanted over image sideband | at least 20 dB | 37.5 dB (928 MHz) | 27.9 dB at ss_1v08_m40C, 863 MHz |
| Rejection at 20 MHz offset | at least 15 dB | 20.8 dB | tt only |
| DSB noise figure, 10 kHz to 500 kHz channel (estimate) | at most 8 dB | 5.3 dB | 7.0 dB at ss_1v08_85C |
| I/Q phase error, mean plus 3 sigma of 30 samples | within 2 degrees | 1.62 degrees | tt only |
| Offset after calibration, mean plus 3 sigma of 16 samples | within 15 mV | see the README | -6.4 mV (Q) at ff_1v32_m40C |
| Offset at code 32, held, mean plus 3 sigma (reported) | no limit | 3.4 mV (I), 3.8 mV (Q) | |
| Calibration clocks | at most 16 | 15 | 15 in every sample |
| Supply power, LO at 928 MHz | at most 14 mW | 11.3 mW | tt only |
| Out-of-band IIP3, 20 and 39 MHz offset (stretch) | at least -10 dBm | 1.2 dBm | tt only |
| Power-up sequence, gain after calibration | at least 18 dB | 25.6 dB | tt only |
| Stability margins, differential, common mode, LNA | at least 45 degrees | | 60.6, 56.0 and 124.8 degrees |
| Common mode after a slow supply ramp | within 50 mV | | 17.9 mV at ss_1v08_m40C |

The offset before and after trim is compared in one state in the note Offset before and after trim.

## Waveforms

The cg bench at tt and 928 MHz steps a 0.5 mV tone at the LO through 0, 90 and 180 degrees. The three
settled outputs give the offset, the wanted part and the image part of I + jQ.

![I and Q through the three phase steps](img/cg_steps.png)

The phase bench drives the mixer from phase_gen with CLK2X at 1.856 GHz. The last two LO periods of
mismatch sample 1 at tt are shown at the switch gates.

![The four LO phases](img/lo_phases.png)

The cal bench runs leemix from reset with the LO held. After the two synchroniser clocks the I
channel is searched from MSB to LSB, then Q, and DONE rises on the 15th CALCLK edge. The reception
deck then starts held at the codes found and is released (HOLD low, LNA on, CLK2X running) 2 ns
in, which is drawn here at DONE. The trace is mismatch sample 1 at tt.

![Calibration search, release and reception](img/calibration.png)

The plots are drawn by `doc/plots.py` from the records of the clean-clone run of commit a3f0623
(extracted phase_gen and mixer, the other blocks from their schematics).

## Layout

phase_gen, 125 x 49 um (6075 um2 in LVS). The splitter is in the bottom row pair, the pulse gates and the divider
latches in the middle, and the four drivers at the top, with the LO outputs leaving upwards on equal
Metal5 wires between VSS shields.

![phase_gen layout](img/phase_gen_layout.png)

mixer, 389 x 512 um. The four switches sit at the bottom centre, and the array of 72 MIM units (Cbb and the shunt
capacitors) above them, I on the left and Q on the right.

![mixer layout](img/mixer_layout.png)
