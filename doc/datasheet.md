# Leemix datasheet

Leemix is an 863 to 928 MHz zero-IF quadrature receiver front end in IHP SG13G2: a
resistive-feedback inverter LNA, a divide-by-two 25% four-phase generator, a four-path passive
mixer whose baseband capacitors form an N-path filter, two fully differential Miller amplifiers,
and a power-up offset calibration with 6-bit current DACs, one StrongARM comparator and
synthesisable SystemVerilog logic. The phase generator and the mixer are drawn, and every figure
below that involves them is from their extracted layout, with the other blocks from their
schematics. A real-number SystemVerilog model of the whole chain (model/leemix_model.sv) serves
the chip's logic simulations. Noise figures are estimates from .noise, because ngspice has no
periodic noise analysis.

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

## Results at every corner

Each cell is one corner. Two figures (a / b) are at 863 and 928 MHz, a range runs from mean
minus to mean plus 3 sigma over the mismatch samples, and a blank cell is a corner that the row
does not run at. "Extracted core" means phase_gen and the mixer from their extracted layouts
(capacitance only) with the other blocks from their schematics. "Model" is the real-number model
with its parameters from block simulations at the corner. The logic rows come from cal_sar's RTL in
Icarus and from its routed layout.

<!-- results table: written by tools/datasheet_table.py, do not edit by hand -->
From the clean-clone run of `.ci/run` on commit 6b5c4ed, 2026-12-20 (`signoff run signoff/leemix.toml`, SIGNOFF OPEN with only the listed fault miss open).

| Row | Limit | tt_1v20_27C | ss_1v08_85C | ff_1v32_m40C | ss_1v08_m40C | From |
|---|---|---|---|---|---|---|
| conversion_gain | at least 18 dB | 25.88 / 25.8 | 23.06 / 23.06 | 26.66 / 26.54 | 23.33 / 23.46 | extracted core |
| rejection_20mhz | at least 15 dB | 20.75 |  |  |  | extracted core |
| noise_figure | at most 8 dB | 5.282 | 6.979 | 4.309 | 5.299 | schematic, mixer extracted |
| iq_phase_error | -2 to 2 deg | -0.971 to 1.62 |  |  |  | extracted core |
| offset_i | -15 to 15 mV | -1.22 to 2.67 | -1.76 to 1.23 | -2.82 to 3.75 | -1.56 to 1.53 | extracted core |
| offset_q | -15 to 15 mV | -2.57 to 1.17 | -1.89 to 1.07 | -6.45 to 3.61 | -1.68 to 0.72 | extracted core |
| calibration_clocks | at most 16 cycles | 15 (all 16) | 15 (all 16) | 15 (all 16) | 15 (all 16) | extracted core |
| power | at most 14 mW | 11.29 |  |  |  | extracted core |
| offset_untrimmed_i | reported (stretch) | -2.74 to 3.06 | -2.84 to 3.42 | -2.68 to 2.94 | -2.29 to 2.6 | extracted core |
| offset_untrimmed_q | reported (stretch) | -3.61 to 3.63 | -3.6 to 3.81 | -3.56 to 3.54 | -3.21 to 3.31 | extracted core |
| oob_iip3 | at least -10 dBm (stretch) | 1.246 |  |  |  | extracted core |
| power_up_sequence | at least 18 dB | 25.63 |  |  |  | extracted core |
| quadrature | at least 20 dB | 43.04 / 37.48 | 34.18 / 48.94 | 43.55 / 43.3 | 27.93 / 43.82 | extracted core |
| bb_loop_phase_margin | at least 45 deg | 65.22 | 71.27 | 60.57 | 69.7 | schematic |
| bb_cmfb_phase_margin | at least 45 deg | 57.26 | 59.02 | 55.97 | 58.11 | schematic |
| lna_loop_phase_margin | at least 45 deg | 133.4 | 132.3 | 140.6 | 124.7 | schematic |
| bias_start_up | at least 0.5 | 1 | 1 | 1 | 1 | schematic |
| lna_start_up | at least 0.5 | 1 | 1 | 1 | 1 | schematic |
| bb_cm_start_up | at most 50 mV | 8.987 | 3.409 | 10.08 | 17.91 | schematic |
| model_agreement | -1 to 1 dB | 0.259 | 0.5563 | 0.3375 | 0.585 | model and extracted core |
| logic_bench | at most 0 | 0 |  |  |  | RTL in Icarus |
| logic_reset | at most 0 | 0 |  |  |  | RTL in Icarus |
| logic_route | at most 0 | 0 |  |  |  | routed logic |
| logic_setup_slack | at least 0 ns | 28.94 |  |  |  | routed logic |
| logic_hold_slack | at least 0 ns | 0.1242 |  |  |  | routed logic |
| npath_return_path | at most 60 ohm | 46.9 |  |  |  | extracted core |
| hold_release | at most 0 | 0 | 0 | 0 | 0 | extracted core |
| nf_channel_edge | at most 8 dB (stretch) | 8.527 | 11.64 | 7.038 | 8.251 | schematic, mixer extracted |
| model_gain | at least 18 dB | 26.06 |  |  |  | model |
<!-- end of results table -->

## Power by block

From `make power-blocks` on commit 05616d1 (doc/records/power_blocks.md), at tt_1v20_27C with the
LO at 928 MHz, phase_gen and the mixer extracted. Each block has its own supply source in a copy of
the power deck, and the total equals the power row.

| Block | Power, mW |
|---|---|
| bias | 0.087 |
| lna | 5.582 |
| phase_gen | 2.895 |
| bb_amp I | 1.346 |
| bb_amp Q | 1.346 |
| cal_dac I | 0.000 |
| cal_dac Q | 0.000 |
| cal_mux | 0.000 |
| comparator | 0.036 |
| Total | 11.292 |

cal_dac's bit currents are sunk from bb_amp's first-stage loads, so they are counted in bb_amp.

## Curves

The plots are drawn by doc/plots.py from the records of the clean-clone run named above and from
the model's records in doc/records.

Conversion gain at the two band edges at each corner (cg, extracted core). The gain changes by
at most 0.13 dB across the band at any corner, while the corners spread it from 23.06 to 26.66 dB.

![Conversion gain over the band](img/gain_band.png)

Gain against the offset of the tone from the LO, from the model at tt (`make model-response`),
with the transistor figures at the LO (cg) and at 20 MHz (cg less rej) on it. The model puts the -3 dB offset at 2.76 MHz and gives 21.03 dB of
rejection at 20 MHz, where rej gives 20.75 dB on the transistors. The model's settled gain at the LO
is 26.35 dB, while the stepped tone of cg, averaged 150 to 250 ns after each step, reads 26.06 dB on
the same model. The N-path has not quite settled by then, so the cg figures lie about 0.3 dB below
the settled gain, on the model and on the transistors alike.

![Baseband response](img/baseband_response.png)

Spot noise figure across the channel, 10 to 500 kHz, at each corner (nf, an estimate from .noise
with 25% folding). The row noise_figure is the average over the channel, and the stretch row
nf_channel_edge the value at 10 kHz, where the amplifier's flicker noise still dominates.

![Noise figure against baseband frequency](img/noise_figure.png)

The phase bench drives the mixer from phase_gen with CLK2X at 1.856 GHz. The last two LO periods of
mismatch sample 1 at tt are shown at the switch gates.

![The four LO phases](img/lo_phases.png)

The cg bench at tt and 928 MHz steps a 0.5 mV tone at the LO through 0, 90 and 180 degrees. The three
settled outputs give the offset, the wanted part and the image part of I + jQ.

![I and Q through the three phase steps](img/cg_steps.png)

The cal bench runs leemix from reset with the LO held. After the two synchroniser clocks the I
channel is searched from MSB to LSB, then Q, and DONE rises on the 15th CALCLK edge. The reception
deck then starts held at the codes found and is released (HOLD low, LNA on, CLK2X running) 2 ns
in, which is drawn here at DONE. The trace is mismatch sample 1 at tt.

![Calibration search, release and reception](img/calibration.png)

The offset left by the calibration in reception, over 1,000 random offsets on the model at tt
(`make model-calibration`, doc/records/model_calibration.md). Mean plus 3 sigma is 1.63 mV on I and 1.80 mV on Q. The model
has no offset from the running LO, which on the transistors is the larger part of what the cal bench
finds in reception, so this plot shows what the search and the DAC leave.

![Offset after calibration on the model](img/calibration_residual.png)

## Real-number model

The model and the way its parameters are measured are described in the note Real-number model. At
every corner the model bench sets the parameters from block simulations and compares the model's
conversion gain at 928 MHz with the cg deck on the transistors (row model_agreement in the table
above). In the run named above the model read 0.26, 0.56, 0.34 and 0.58 dB above the
transistors at tt_1v20_27C, ss_1v08_85C, ff_1v32_m40C and ss_1v08_m40C, against a limit of 1 dB,
and its own gain at tt is 26.06 dB.

## Calibration logic

cal_sar is checked by sar_bench around the model (offsets of both signs up to 1.5 times the DAC's
range, comparator offsets, RST_N released at seven CALCLK phases), by sar_reset in Icarus, and
by the stock OpenROAD flow for ihp-sg13g2 at its slow and fast corners with a 5% derate
(flow/cal_sar). Their figures are the logic rows of the table above.

## Layout

phase_gen, 125 x 49 um (6075 um2 in LVS). The splitter is in the bottom row pair, the pulse gates and the divider
latches in the middle, and the four drivers at the top, with the LO outputs leaving upwards on equal
Metal5 wires between VSS shields.

![phase_gen layout](img/phase_gen_layout.png)

mixer, 389 x 512 um. The four switches sit at the bottom centre, and the array of 72 MIM units (Cbb and the shunt
capacitors) above them, I on the left and Q on the right.

![mixer layout](img/mixer_layout.png)
