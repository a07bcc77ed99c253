# Leemix datasheet

Leemix is an 863 to 928 MHz zero-IF quadrature receiver front end in IHP SG13G2: a
resistive-feedback inverter LNA, a divide-by-two 25% four-phase generator, a four-path passive
mixer whose baseband capacitors form an N-path filter, two fully differential Miller amplifiers,
and a power-up offset calibration with 6-bit current DACs, one StrongARM comparator and
synthesisable SystemVerilog logic. The LNA, the phase generator, the mixer and the baseband
amplifier are drawn. Every figure below that involves the LNA, the phase generator or the mixer is
from their extracted layouts, and the other blocks, the amplifier among them, from their
schematics. A real-number SystemVerilog model of the whole chain (model/leemix_model.sv) serves
the chip's logic simulations. Noise figures are estimates from .noise, because ngspice has no
periodic noise analysis.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | in | RF input, DC-coupled to the LNA, which biases it at 0.51 V at tt (the board's DC block is external) |
| CLK2X | in | Clock at twice the LO, 1.726 to 1.856 GHz, rail to rail, 50% duty, about 39 fF |
| CALCLK | in | 10 MHz calibration clock, rail to rail, into the logic's input buffer |
| RST_N | in | Low holds the calibration in reset, with the LO held and the LNA off |
| BIAS1, BIAS0 | in | Static trim of every block's bias current, 00 and 11 nominal, 01 +13.5%, 10 -13.6% |
| OUTIP, OUTIN, OUTQP, OUTQN | out | Differential I and Q baseband outputs, common mode 0.3 VDD, for a 1 pF load each |
| CAL_DONE | out | High once calibration has finished, 15 CALCLK cycles after RST_N rises |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| LO frequency | 863 to 928 MHz |
| Corners signed off | tt_1v20_27C, ss_1v08_85C (low resistors), ff_1v32_m40C, ss_1v08_m40C (high resistors) |
| Crossings checked | seven, in signoff/crossings.toml (the note Crossing corners predates this round and is superseded) |

## Results at every corner

Each cell is one corner. Two figures (a / b) are at 863 and 928 MHz, a range runs from mean
minus to mean plus 3 sigma over the mismatch samples, and a blank cell is a corner that the row
does not run at. "Extracted core" means the LNA, phase_gen and the mixer from their extracted
layouts (capacitance only) with the other blocks from their schematics. The startup_codes rows give
BIAS1 BIAS0 at 00, 10, 01 and 11 in that order. "Model" is the real-number model
with its parameters from block simulations at the corner. The logic rows come from cal_sar's RTL in
Icarus and from its routed layout.
iq_phase_error and iq_phase_error_cold take each phase from its pulse centres, the mean of each
pulse's rising and falling VDD/2 crossings. oob_iip3 refers the tones and the product to the RFIN
pin voltage as power into 50 ohm, not to the source's available power.

<!-- results table: written by tools/datasheet_table.py, do not edit by hand -->
From the clean-clone run of `.ci/run` on commit adb41a6, 2026-12-21.

| Row | Limit | tt_1v20_27C | ss_1v08_85C | ff_1v32_m40C | ss_1v08_m40C | From |
|---|---|---|---|---|---|---|
| power_up_sequence | at least 18 dB | 26.64 |  |  |  | extracted core |
| quadrature | at least 20 dB | 38.6 / 45.04 | 43.15 / 39.7 | 46.64 / 45 | 34.11 / 35.58 | extracted core |
| oob_iip3 | at least -10 dBm (stretch) | 1.042 |  |  |  | extracted core |
| model_agreement | -1 to 1 dB | 0.2975 | 0.306 | 0.4264 | 0.4227 | model and extracted core |
| conversion_gain | at least 18 dB | 26.72 / 26.66 | 25.18 / 25.15 | 27.43 / 27.47 | 24.88 / 24.85 | extracted core |
| rejection_20mhz | at least 15 dB | 20.1 |  |  |  | extracted core |
| noise_figure | at most 8 dB | 5.416 | 6.649 | 4.44 | 5.357 | schematic, LNA and mixer extracted |
| iq_phase_error | -2 to 2 deg | -0.799 to 0.606 |  |  |  | extracted core |
| offset_i | -15 to 15 mV | -1.29 to 1.77 | -0.959 to 2 | -1.88 to 2.39 | -0.885 to 3.01 | extracted core |
| offset_q | -15 to 15 mV | -1.38 to 1.54 | -1.25 to 1.18 | -1.56 to 1.74 | -1.64 to 1.88 | extracted core |
| calibration_clocks | at most 16 cycles | 15 (all 16) | 15 (all 16) | 15 (all 16) | 15 (all 16) | extracted core |
| power | at most 14 mW | 12.79 |  |  |  | extracted core |
| offset_untrimmed_i | reported (stretch) | -2.83 to 2.45 | -2.65 to 2.5 | -2.92 to 2.47 | -2.85 to 2.49 | extracted core |
| offset_untrimmed_q | reported (stretch) | -3.6 to 4.62 | -3.54 to 4.69 | -3.6 to 4.6 | -3.34 to 4.33 | extracted core |
| bb_loop_phase_margin | at least 45 deg | 67.65 | 71.14 | 63.13 | 72.37 | schematic |
| bb_cmfb_phase_margin | at least 45 deg | 58.8 | 57.81 | 58.34 | 60.93 | schematic |
| lna_loop_phase_margin | at least 45 deg | 142.2 | 142.8 | 147.3 | 133.1 | schematic |
| bias_start_up | at least 0.5 | 1 | 1 | 1 | 1 | schematic, LNA and mixer extracted |
| lna_start_up | at least 0.5 | 1 | 1 | 1 | 1 | schematic, LNA and mixer extracted |
| bb_cm_start_up | at most 50 mV | 0.7128 | 7.905 | 0.2074 | 3.624 | schematic, LNA and mixer extracted |
| logic_bench | at most 0 | 0 |  |  |  | RTL in Icarus |
| logic_reset | at most 0 | 0 |  |  |  | RTL in Icarus |
| logic_route | at most 0 | 0 |  |  |  | routed logic |
| logic_setup_slack | at least 0 ns | 28.93 |  |  |  | routed logic |
| logic_hold_slack | at least 0 ns | 0.1242 |  |  |  | routed logic |
| input_match | at most -10 dB | -13.81 / -14.02 | -15.89 / -15.37 | -16.47 / -15.77 | -12.9 / -12.72 | extracted core |
| offset_held_i | -3 to 3 mV | -1.35 to 2.06 | -1.02 to 1.74 | -1.54 to 2.23 | -0.78 to 1.29 | extracted core |
| offset_held_q | -3 to 3 mV | -1.23 to 2.1 | -1.06 to 1.75 | -1.45 to 2.11 | -0.862 to 1.45 | extracted core |
| iq_phase_error_cold | -2 to 2 deg |  |  |  | -1.46 to 0.826 | extracted core |
| pair_spacing | -2 to 2 deg | -0.518 to 1.71 |  |  |  | extracted core |
| bias_start_up_codes | at least 0.5 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | schematic, LNA and mixer extracted |
| lna_start_up_codes | at least 0.5 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | schematic, LNA and mixer extracted |
| bb_cm_start_up_codes | at most 50 mV | 0.7128 / 0.2354 / 1.673 / 0.7128 | 7.905 / 4.316 / 12.64 / 7.905 | 0.2074 / 0.8929 / 0.4604 / 0.2074 | 3.624 / 4.308 / 2.943 / 3.624 | schematic, LNA and mixer extracted |
| logic_output_edges | at most 0 | 0 |  |  |  | routed logic |
| power_every_corner | reported (stretch) | 12.79 | 12.16 | 15.55 | 7.367 | extracted core |
| power_in_reset | reported (stretch) | 5.779 | 5.191 | 7.458 | 3.471 | extracted core |
| clk2x_input_capacitance | reported (stretch) | 38.65 | 35.7 | 40.37 | 36.06 | extracted core |
| bias_trim_up | 1.1 to 1.16 | 1.135 | 1.136 | 1.134 | 1.139 | schematic |
| bias_trim_down | 0.84 to 0.9 | 0.8638 | 0.8629 | 0.864 | 0.8602 | schematic |
| bias_trim_both | 0.98 to 1.02 | 1 | 1 | 1 | 1 | schematic |
| npath_return_path | at most 60 ohm | 44.39 |  |  |  | extracted core |
| hold_release | at most 0 | 0 | 0 | 0 | 0 | extracted core |
| nf_channel_edge | at most 8 dB (stretch) | 9.307 | 11.5 | 7.809 | 9.02 | schematic, LNA and mixer extracted |
| sar_bench_verilator | at most 0 | 0 |  |  |  | RTL in Verilator |
| model_gain | at least 18 dB | 27.03 |  |  |  | model |
<!-- end of results table -->

## Integration

The figures here come from the same run as the table above.

| Item | tt_1v20_27C | ss_1v08_85C | ff_1v32_m40C | ss_1v08_m40C |
|---|---|---|---|---|
| Zin at RFIN, 863 MHz, ohm | 57.0 - j19.3 | 54.0 - j14.6 | 52.7 - j13.5 | 67.0 - j19.1 |
| Zin at RFIN, 928 MHz, ohm | 56.6 - j18.9 | 52.2 - j15.8 | 50.3 - j14.8 | 63.4 - j21.4 |
| S11 with the 100 pF DC block, 863 / 928 MHz, dB | -13.8 / -14.0 | -15.9 / -15.4 | -16.5 / -15.8 | -12.9 / -12.7 |
| Supply power, LO running at 928 MHz, mW | 12.79 | 12.16 | 15.55 | 7.37 |
| Supply power with RST_N low and CLK2X running, mW | 5.78 | 5.19 | 7.46 | 3.47 |
| CLK2X input, charge of a rising edge over VDD, fF | 38.7 | 35.7 | 40.4 | 36.1 |

- Zin and S11 are read from the cg run's RFIN phasor and the 50 ohm source's current, with the
  mixer and both amplifiers attached and the LO running. The LNA biases RFIN at 0.51 V (model
  bench, tt), so the board needs a DC block. The benches use 100 pF.
- CLK2X is expected rail to rail from a 50 ohm source with edges of about 30 ps and 50% duty. The
  splitter's duty error moves the I and Q pulse widths, and its skew the I/Q phase.
- CALCLK and RST_N go to the calibration logic only. With RST_N low, HOLD holds the four phases
  high and the LNA is off, but CLK2X still drives the splitter, which is most of the reset power.
- The LNA takes 5.8 mW of the chain's 12.8 mW at tt, and phase_gen 4.2 mW (power by block
  below).

## Power by block

From `make power-blocks` on commit 456259c (doc/records/power_blocks.md), whose cells are those of
8c589c0, at tt_1v20_27C with the LO at 928 MHz, the LNA, phase_gen and the mixer extracted. Each
block has its own supply source in a copy of the power deck, and the total equals the power row.

| Block | Power, mW |
|---|---|
| bias | 0.087 |
| lna | 5.829 |
| phase_gen | 4.180 |
| bb_amp I | 1.330 |
| bb_amp Q | 1.330 |
| cal_dac I | 0.000 |
| cal_dac Q | 0.000 |
| cal_mux | 0.000 |
| comparator | 0.036 |
| Total | 12.791 |

cal_dac's bit currents are sunk from bb_amp's first-stage loads, so they are counted in bb_amp.

## Curves

The plots are drawn by doc/plots.py from the records of the clean-clone run named above and from
the model's records in doc/records.

Conversion gain at the two band edges at each corner (cg, extracted core). The gain changes by
at most 0.07 dB across the band at any corner, while the corners spread it from 24.85 to 27.47 dB.
cg averages the last 100 ns of each phase step. In one-off fits of the eefed57 runs the settled
gain at 928 MHz lay 0.02 to 0.43 dB higher (Design failures, "Stepped-tone figures read before the
N-path had settled"); the fits were not repeated on this run.

![Conversion gain over the band](img/gain_band.png)

Gain against the offset of the tone from the LO, from the model at tt (`make model-response` on
commit 8c589c0, doc/records/model_response.md), with the transistor figures at the LO (cg) and at
20 MHz (cg less rej) on it. The model puts the -3 dB offset at 2.86 MHz and gives 20.39 dB of
rejection at 20 MHz, where rej gives 19.83 dB on the transistors. The model's settled gain at the
LO is 27.01 dB, and its stepped tone read by the fit (model_gain, `make model-params` on the same
commit) gives 27.03 dB. cg on the
transistors averages its steps and reads 26.72 dB at tt at 928 MHz.

![Baseband response](img/baseband_response.png)

Spot noise figure across the channel, 10 to 500 kHz, at each corner (nf, an estimate from .noise
with 25% folding). The row noise_figure is the average over the channel, and the stretch row
nf_channel_edge the value at 10 kHz, where the amplifier's flicker noise still dominates.

![Noise figure against baseband frequency](img/noise_figure.png)

The phase bench drives the mixer from phase_gen with CLK2X at 1.856 GHz. The last two LO periods of
mismatch sample 1 at tt are shown at the switch gates.

![The four LO phases](img/lo_phases.png)

The cg bench at tt and 928 MHz steps a 0.5 mV tone at the LO through 0, 90 and 180 degrees. The
outputs averaged over the last 100 ns of each step give the offset, the wanted part and the image
part of I + jQ.

![I and Q through the three phase steps](img/cg_steps.png)

The cal bench runs leemix from reset with the LO held. After the two synchroniser clocks the I
channel is searched from MSB to LSB, then Q, and DONE rises on the 15th CALCLK edge. The reception
deck then starts held at the codes found, turns the LNA on at 2 ns and releases the LO (HOLD low,
CLK2X running) at 27 ns, which is drawn here at DONE. The trace is mismatch sample 1 at tt.

![Calibration search, release and reception](img/calibration.png)

The offset left by the calibration in reception, over 1,000 random offsets on the model at tt
(`make model-calibration` on commit 8c589c0, doc/records/model_calibration.md, with the parameters
of the model bench's block simulations at tt). Mean plus 3 sigma is 1.69 mV on I and 1.96 mV on Q,
and every run raised DONE on clock 15. The model
has no offset from the running LO, which on the transistors is the larger part of what the cal bench
finds in reception, so this plot shows what the search and the DAC leave.

![Offset after calibration on the model](img/calibration_residual.png)

## Real-number model

The model and the way its parameters are measured are described in the note Real-number model. At
every corner the model bench sets the parameters from block simulations and compares the model's
conversion gain at 928 MHz with the cg deck on the transistors (row model_agreement in the table
above). Both sides read two phase steps, 0 and 180 degrees, each from the checked one-pole fit. In
the run named above the model read 0.30, 0.31, 0.43 and 0.42 dB above the transistors at
tt_1v20_27C, ss_1v08_85C, ff_1v32_m40C and ss_1v08_m40C, against a limit of 1 dB, and its own gain
at tt (three steps, fitted) is 27.03 dB. At the pins the model limits its outputs at the
amplifier's measured swing (0.60 V differential at tt), holds the LNA's compression at its peak,
takes RFIN about RFIN_DC (0.511 V at tt) and stops a simulation whose supply is out of range.

## Calibration logic

cal_sar is checked by sar_bench around the model (offsets of both signs up to 1.5 times the DAC's
range, comparator offsets, RST_N released at seven CALCLK phases) in Icarus and in Verilator, by
sar_reset in Icarus, and
by the stock OpenROAD flow for ihp-sg13g2 at its slow and fast corners with a 5% derate
(flow/cal_sar). Their figures are the logic rows of the table above.

## Layout

lna, 7,726 um2 in LVS. IN enters at the left under CA, the PMOS sits above the NMOS in the middle,
each in its own guard ring, Rf beside them, and the two Cc units lead to OUT at the right. It
extracts as 40 MOS instances. Alone with a 125 ohm load standing for the mixer, its S11 is -12.7 dB
at tt, -10.6 dB at ss_1v08_m40C and -14.2 dB at ff_1v32_m40C (its own configuration, same run).

![lna layout](img/lna_layout.png)

phase_gen, 6,246 um2 in LVS, 282 MOS instances extracted. The splitter is in the bottom row pair, the pulse gates and the divider
latches in the middle, and the four drivers at the top, with the LO outputs leaving upwards on equal
Metal5 wires between VSS shields.

![phase_gen layout](img/phase_gen_layout.png)

mixer, 389 x 512 um. The four switches sit at the bottom centre, and the array of 72 MIM units (Cbb and the shunt
capacitors) above them, I on the left and Q on the right.

![mixer layout](img/mixer_layout.png)

bb_amp, 82,932 um2 in LVS. The PMOS rows (second-stage loads and tails, the CMFB pair, then the
input pair in three 40-finger rows) sit over the NMOS rows and the resistors, with the MIM
capacitors in mirrored columns on both sides. The input pair and the loads alternate A B B A with
dummies at the row ends. Where a ring alone would leave diffusion more than 20 um from a tie, a
tap bar runs across the ring between two rows; a one-off KLayout check of the drawn cell on
2026-12-24 found every part of its diffusion within 20 um of a well or substrate tie. The cell
passes its own configuration (the area above and an open-loop gain of 43.2 dB at tt, 43.4 dB at
ss_1v08_m40C and 44.4 dB at ff_1v32_m40C, extracted, in a one-off `signoff run
signoff/bb_amp.toml` of this layout on 2026-12-24), but the chain simulates its schematic, because
its 302 extracted MOS instances would take the chain past 600.

![bb_amp layout](img/bb_amp_layout.png)
