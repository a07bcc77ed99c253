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

@RESULTS_INTRO@

<!-- results table: written by tools/datasheet_table.py, do not edit by hand -->
<!-- end of results table -->

## Power by block

@POWER_INTRO@

| Block | Power, mW |
|---|---|
@POWER_ROWS@

cal_dac's bit currents are sunk from bb_amp's first-stage loads, so they are counted in bb_amp.

## Curves

@PLOTS_INTRO@

Conversion gain at the two band edges at each corner (cg, extracted core). The gain falls by
at most 0.13 dB across the band at any corner, and the supply and temperature move it by 3.5 dB.

![Conversion gain over the band](img/gain_band.png)

Gain against the offset of the tone from the LO, from the model at tt (`make model-response`),
with the transistor figures at the LO (cg) and at 20 MHz (cg less rej) on it. @RESPONSE_TEXT@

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
(`make model-calibration`, doc/records/model_calibration.md). @CALIBRATION_TEXT@

![Offset after calibration on the model](img/calibration_residual.png)

## Real-number model

The model and the way its parameters are measured are described in the note Real-number model. At
every corner the model bench sets the parameters from block simulations and compares the model's
conversion gain at 928 MHz with the cg deck on the transistors (row model_agreement in the table
above). @MODEL_TEXT@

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
