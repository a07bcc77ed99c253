# Real-number model

model/leemix_model.sv stands in for Leemix in a chip's logic simulation. It has the ports of
leemix, with RFIN and the four outputs as `real` values and the clocks, reset, bias pins and
CAL_DONE as logic, and it runs cal_sar unchanged inside. It has been run in Icarus Verilog 13 only.
RFIN is the voltage at the pin about its bias, so the source impedance and the input match are
outside the model.

## Equations

The LNA is a Thevenin source from the pin voltage v, with a third-order term, behind its output
resistance, with its output capacitance at the mixer's RF node:

    v_th = -G (v + a3 v^3),   C_out dv_rf/dt = (v_th - v_rf) / R_out - i_sw

Each CLK2X edge starts the next quarter of the LO period, and the switch of that quarter connects
the RF node to its baseband node through R_sw. LO0 and LO180 start on rising edges. While HOLD is
high all four switches are closed and the LNA is off, so the four nodes are tied through R_sw.
Each pair of baseband nodes (BB0 and BB180 for I, BB270 and BB90 for Q) is split into its common
part c and its difference d, with Cbb floating across the pair, C_s from each node to VSS, and R1
into the amplifier's summing nodes, which sit at +/- v_os/2:

    C_s dc/dt = (i_a + i_b)/2 - c/R1
    (C_s + 2 Cbb) dd/dt = i_a - i_b - (d - v_os)/R1

The amplifier is its closed-loop gain A with one pole f_p, about its input offset, and the DAC
current is an input-referred offset step:

    dy/dt = 2 pi f_p (-A (d - v_os) + v_os - y),   v_os = offset + (code - 32) LSB

The outputs are VCM +/- y/2, with VCM = VCM_RATIO x VDD. The comparator takes the sign of the
selected channel's y plus its offset at each rising CMP_CLK and holds it.

The state moves forward at every event (an RFIN or CLK2X change, a new code, a strobe) by Euler
steps of at most STEP (20 ps), with the inputs held as they were since the last event. The RF node
settles in a few picoseconds, so it takes a backward Euler step, which keeps the charge that
C_out carries from one path into the next.

## Parameters

The model bench (`python3 -m meas.model`) simulates each block on signoff's netlist at the corner
and writes the parameters as `model_params.svh` in its run folder. The defaults in the model, and
the column below, are from the model_gain bench at tt_1v20_27C on the schematics with the mixer
extracted (a one-off `signoff sim` on the working tree of 05616d1, which gave the same parameters as
`make model-calibration` on that commit).

| Parameter | Block simulation | tt_1v20_27C |
|---|---|---|
| LNA_GAIN, LNA_ROUT, LNA_COUT | lna with the 50 ohm source and its DC block, output over pin voltage at the LO open and into 100 ohm; the output impedance taken as R parallel C | 9.83, 158 ohm, 0.376 pF |
| LNA_A3 | the same, fundamental gain at 10 mV and 100 mV of source amplitude | -69 per V^2 |
| RSW | mixer switch on, 100 uA at 0.3 VDD | 27.1 ohm |
| CBB, CSHUNT | mixer with the switches off, AC currents of one driven node with its partner held | 81.4 pF, 20.7 pF |
| R1, AMP_GAIN, AMP_POLE, VCM_RATIO | bb_amp with the bias and the DAC, driven at its inputs from a source, AC from 1 kHz to 1 GHz | 514 ohm, 3.11, 14.6 MHz, 0.30 |
| DAC_LSB, OFFSET_I, OFFSET_Q | bb_amp, cal_dac and the mixer with HOLD high, operating points at codes 0, 32 and 63, referred to the input through 1 + A R1 / (R1 + R_sw) | -0.142 mV, 9.5 uV |

CMP_OFFSET and the offsets are zero by default, and sar_bench and the calibration record set them
per run.

## Agreement

The model bench then runs the model's calibration and the tone at the LO stepped through 0, 90 and
180 degrees, as in cg, and the cg deck on rx_analog at the same corner with phase_gen and mixer
extracted. Both gains come from the same step solver (meas/gain.py). The difference is the row
model_agreement, at every corner, and the model's own gain at tt is a row of the project
(model_gain). The datasheet lists both for the final run.

The planted LNA fault (feedback resistor at a fifth of its value) moves the model's own gain from
26.1 to 21.3 dB at tt in one-off model_gain runs on a patched copy. That still meets the 18 dB of model_gain,
so the fault entry aimed at that row is a listed miss in signoff/pending, and noise_figure is what
catches the fault.

Without LNA_COUT the model read 0.97 dB above the transistors at tt in a one-off run of the model
bench (Design failures, "Model read 1 dB above the transistors"). With it the clean-clone run of
6b5c4ed gives 0.26 dB at tt and at most 0.58 dB at the other corners, because the capacitance at the
RF node carries charge from one path into the next at each quarter.

## What the model leaves out

- Noise, and the LNA's input match.
- The offset that the running LO adds in reception (charge injection and LO leakage), which on the
  transistors is the larger part of the offset after calibration.
- The I/Q phase error of the phase generator and any mismatch other than the two input offsets.
- Output swing limits and the common mode, and any supply dependence other than VCM.
- BIAS1 and BIAS0, which the blocks were not characterised over.
- The start of the divider after HOLD falls, which on the chip begins on LO90 or LO180 depending on
  the half of CLK2X. The model always starts with LO0 at the first rising edge.
