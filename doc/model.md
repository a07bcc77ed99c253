# Real-number model

model/leemix_model.sv stands in for Leemix in a chip's logic simulation. It has the ports of
leemix, with VDD, VSS, RFIN and the four outputs as `real` values and the clocks, reset, bias pins
and CAL_DONE as logic, and it runs cal_sar unchanged inside. It compiles without warnings in Icarus
Verilog 13 (`iverilog -g2012 -Wall`) and in Verilator 5.046 (`verilator --lint-only -Wall`), and
sar_bench passes in both.

## At the pins

| Pin | Behaviour in the model |
|---|---|
| VDD, VSS | Read while RST_N is high. VDD outside 1.08 to 1.32 V or VSS more than 1 mV from 0 stops the simulation with `$fatal`. |
| RFIN | The pin voltage, biased by the LNA itself at RFIN_DC (0.511 V at tt for the resized LNA). The LNA sees RFIN - RFIN_DC. |
| CLK2X | Each edge starts the next quarter of the LO period. The switches stay as they are while it is still. |
| RST_N | Low holds cal_sar in reset, the LO in HOLD and the LNA off. |
| BIAS1, BIAS0 | Ignored. |
| OUTIP, OUTIN, OUTQP, OUTQN | VCM +/- half the differential output, limited to SWING_RATIO x VDD differential and clamped to VSS..VDD. Updated at every event and every TICK (0.5 ns). |
| CAL_DONE | From cal_sar, 15 CALCLK cycles after RST_N rises. |

A testbench drives RFIN as an absolute voltage, for example `0.5113 + a*cos(w t)`. Left at 0 V, the
pin sits 0.51 V below its bias, the LNA input is far beyond its limit and the gain is lost, so the
model warns once when the LNA turns on with RFIN more than 0.25 V from RFIN_DC. A logic 1 on a real
port reads 1.0 V, so a supply tied to 1'b1 is refused as soon as RST_N rises.

The outputs follow the amplifier's pole between events. A loop with a fixed delay of TICK steps
the whole network forward, so the outputs settle with CLK2X stopped and with RST_N held low. That
loop never ends, so a testbench must stop with `$finish`.

## Equations

The LNA is a Thevenin source from the pin voltage v = RFIN - RFIN_DC, with a third-order term,
behind its output resistance, with its output capacitance at the mixer's RF node:

    v_th = -G f(v),   C_out dv_rf/dt = (v_th - v_rf) / R_out - i_sw

    f(v) = v + a3 v^3                  for |v| <= v_t = 1 / sqrt(-3 a3)
    f(v) = sign(v) 2 v_t / 3           beyond

A pure cubic would turn over at v_t (69.5 mV at tt, half the IIP3 amplitude) and its output would
then fall and change sign. Held at its peak, f rises monotonically and f(v)/v falls, so the gain at
the fundamental never rises with amplitude. The model refuses a positive a3.

Each CLK2X edge starts the next quarter of the LO period, and the switch of that quarter connects
the RF node to its baseband node through R_sw. LO0 and LO180 start on rising edges. While HOLD is
high all four switches are closed and the LNA is off, so the four nodes are tied through R_sw.
Each pair of baseband nodes (BB0 and BB180 for I, BB270 and BB90 for Q) is split into its common
part c and its difference d, with Cbb floating across the pair, C_s from each node to VSS, and R1
into the amplifier's summing nodes, which sit at +/- v_os/2:

    C_s dc/dt = (i_a + i_b)/2 - c/R1
    (C_s + 2 Cbb) dd/dt = i_a - i_b - (d - v_os)/R1

The amplifier is its closed-loop gain A with one pole f_p, about its input offset, and the DAC
current is an input-referred offset step. The target of the pole is limited at the swing
L = SWING_RATIO x (VDD - VSS). It is exact up to KNEE x L and then follows a tanh onto L with the
same slope at the knee:

    dy/dt = 2 pi f_p (lim(-A (d - v_os) + v_os) - y),   v_os = offset + (code - 32) LSB

The outputs are VCM +/- y/2, with VCM = VCM_RATIO x VDD, each clamped to VSS..VDD. The comparator
takes the sign of the selected channel's y plus its offset at each rising CMP_CLK and holds it.

The state moves forward at every event (an RFIN or CLK2X change, a new code, a strobe, a supply
change) and every TICK by Euler steps of at most STEP (20 ps), with the inputs held as they were
since the last event. The RF node settles in a few picoseconds, so it takes a backward Euler step,
which keeps the charge that C_out carries from one path into the next.

## Parameters

The model bench (`python3 -m meas.model`) simulates each block on signoff's netlist at the corner
and writes the parameters as `model_params.svh` in its run folder. Every block simulation fails the
bench if one of its operating points does not converge and ngspice goes on from a transient one.
The defaults in the model are from the model_gain bench at tt_1v20_27C on the schematics with the
mixer extracted. The column below is from `signoff sim signoff/leemix.toml model_gain --corner
tt_1v20_27C` on a copy of commit 5815045 with the changes to the model (run
build/work/model/snap_gain), which gave the same LNA, mixer and amplifier figures as the defaults.
tests/cases/model_params_tt.svh holds that parameter file. The LNA was resized after that run (a
wider NMOS and Rf of about 420 ohm, for the input match), so the last column gives the parameters
that the model_gain bench measured at tt in the clean-clone run of eefed57 (its model_params.svh). The model's defaults
are still those of the first column.

| Parameter | Block simulation | tt_1v20_27C, snap_gain | tt_1v20_27C, eefed57 |
|---|---|---|---|
| LNA_GAIN, LNA_ROUT, LNA_COUT | lna with the 50 ohm source and its DC block, output over pin voltage at the LO open and into 100 ohm; the output impedance taken as R parallel C | 9.83, 158 ohm, 0.376 pF | 10.98, 145 ohm, 0.802 pF |
| LNA_A3 | the same, fundamental gain at 10 mV and 100 mV of source amplitude | -69.0 per V^2 | -42.8 per V^2 |
| RFIN_DC | the same, operating point of the LNA input behind the DC block | 0.637 V | 0.511 V |
| RSW | mixer switch on, 100 uA at 0.3 VDD, the other baseband nodes held at 0.3 VDD through 1 Mohm | 27.1 ohm | 27.1 ohm |
| CBB, CSHUNT | mixer with the switches off, AC currents of one driven node with its partner held | 81.4 pF, 20.7 pF | 81.4 pF, 20.7 pF |
| R1, AMP_GAIN, AMP_POLE, VCM_RATIO | bb_amp with the bias and the DAC, driven at its inputs from a source, AC from 1 kHz to 1 GHz | 514 ohm, 3.11, 14.6 MHz, 0.30 | 514 ohm, 3.11, 14.6 MHz, 0.30 |
| SWING_RATIO | the same, DC sweep of the differential input over +/- 1 V; the smaller of the two peaks of the differential output, over VDD | 0.505 (0.606 V) | 0.497 (0.596 V) |
| DAC_LSB, OFFSET_I, OFFSET_Q | bb_amp, cal_dac and the mixer with HOLD high, operating points at codes 0, 32 and 63, referred to the input through 1 + A R1 / (R1 + R_sw) | -0.142 mV, 9.5 uV | -0.142 mV, 9.3 uV |

KNEE (0.8) is fixed in the model. Over the swing sweep of that run the model's limit stays within
13 mV of the transistors' differential output up to its peak (0.583 V against 0.570 V at 0.2 V of
differential input). Driven harder at its inputs the amplifier folds back beyond its peak, which the
model leaves out. CMP_OFFSET and the offsets are
zero by default, and sar_bench and the calibration record set them per run.

The switch deck used to leave BB90, BB180 and BB270 floating, so at tt the operating point failed
gmin and source stepping and ngspice took a transient one without saying so in its exit code. The
1 Mohm paths to the common mode carry no current with the switches off and leave RSW as it was
(27.13 ohm before and after).

## Agreement

The model bench then runs the model's calibration and the tone at the LO stepped from 0 to 180
degrees, and the cg deck on rx_analog at the same corner with the LNA, phase_gen and mixer
extracted, cut to the same two steps. Both gains come from the same step solver (meas/gain.py). The difference is the row
model_agreement, at every corner, and the model's own gain at tt is a row of the project
(model_gain). The datasheet lists both for the final run.

With RFIN driven as the pin voltage about RFIN_DC the model's gain at tt was 26.06 dB (snap_gain,
the first LNA), as it was before the change when RFIN was taken about zero.

Both sides now read their gain from two phase steps, 0 and 180 degrees, each from the checked
one-pole fit (meas/settle.py). The transistor run ends at 600 ns, with its second step read from
450 ns, because at ss_1v08_m40C the fit from 400 ns moved by just over 1% in its later window. In
the clean-clone run of 3f55d3e the model reads 0.30, 0.31, 0.43 and 0.42 dB above the transistors
at tt_1v20_27C, ss_1v08_85C, ff_1v32_m40C and ss_1v08_m40C, and the model's own gain at tt from
three fitted steps is 27.03 dB.

The planted LNA fault (feedback resistor at a fifth of its value) moves the model's own gain from
27.03 to 21.97 dB at tt (model_gain and its fault run in the clean-clone run of 3f55d3e). That still meets the 18 dB of model_gain,
so the fault entry aimed at that row is a listed miss in signoff/pending, and noise_figure is what
catches the fault.

Without LNA_COUT the model read 0.97 dB above the transistors at tt in a one-off run of the model
bench (Design failures, "Model read 1 dB above the transistors"). With it the clean-clone run of
3f55d3e gives 0.30 dB at tt and at most 0.43 dB at the other corners, because the capacitance at the
RF node carries charge from one path into the next at each quarter.

## Large signals

A tone 5 MHz above the LO at RFIN, about RFIN_DC, was swept in Icarus with the parameters of
snap_gain, and the gain of I + jQ taken at the offset over 300 to 700 ns after DONE
(tests/test_model_pins.py runs the same sweep). The gain at 5 MHz is 6 dB below the gain at the LO
because the baseband response falls from 2.8 MHz (doc/records/model_response.md).

| Tone amplitude | Gain | Output pins |
|---|---|---|
| 0.5 mV | 20.00 dB | 0.357 to 0.363 V |
| 20 mV | 19.82 dB | 0.262 to 0.458 V |
| 50 mV | 18.80 dB | 0.141 to 0.579 V |
| 134 mV | 12.45 dB | 0.081 to 0.639 V |
| 300 mV | 5.58 dB | 0.078 to 0.642 V |
| 1 V | -4.85 dB | 0.077 to 0.643 V |

Before the change the pure cubic gave 26 dB at 0.5 mV, 10.4 dB at 134 mV, 36 dB at 300 mV and
17.7 V at the outputs on a 1.2 V supply.

## Simulators

| Check | Command |
|---|---|
| Icarus | `iverilog -g2012 -Wall rtl/cal_sar.sv model/leemix_model.sv TESTBENCH` |
| Verilator lint | `verilator --lint-only -Wall --top-module leemix_model rtl/cal_sar.sv model/leemix_model.sv` |
| sar_bench in Icarus | `python3 -m meas.logic bench` |
| sar_bench in Verilator | `python3 -m meas.logic bench --simulator verilator` |

A compiler warning fails meas.logic as an error does. In Verilator the bench is built with
`--binary --timing --x-initial-edge` and `-O0` for the C++ (about 25 s of build), and runs with
`+verilator+rand+reset+2` and a fixed seed. Verilator is two-state, so sar_reset runs in Icarus
only. Three differences from Icarus needed care:

- cal_sar's flops start at random values, so run_n may start low and its reset never sees a
  falling edge. `--x-initial-edge` gives the first values the edges that Icarus sees from x.
- A strobe can rise at time zero from those values, so sar_bench counts strobes only after the
  first reset.
- A `disable` of a named fork inside a task ended that fork in every sar_unit, which stopped the
  units' waits for DONE together. complete_run now uses `disable fork`, which ends only its own.

The model waives Verilator's UNUSEDSIGNAL on BIAS1 and BIAS0 and SYNCASYNCNET on the nets from
cal_sar, and the testbenches waive the style warnings of testbench code.

## What the model leaves out

- Noise, and the LNA's input match.
- The offset that the running LO adds in reception (charge injection and LO leakage), which on the
  transistors is the larger part of the offset after calibration.
- The I/Q phase error of the phase generator and any mismatch other than the two input offsets.
- The amplifier's fold-back when driven beyond its swing, the LNA's own rails, and any supply
  dependence other than VCM and the swing.
- BIAS1 and BIAS0, which the blocks were not characterised over.
- The start of the divider after HOLD falls, which on the chip begins on LO90 or LO180 depending on
  the half of CLK2X. The model always starts with LO0 at the first rising edge.
