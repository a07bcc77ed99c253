# Leemix design notes

These notes describe how each block works. Sizes and their reasons are beside each device in the
schematics. Block figures quoted here come from one-off simulations of the schematics during design
and are not repeated in CI, unless a bench is named.

## Signal path

| Block | Design |
|---|---|
| lna | An NMOS of 390u/0.13u in 26 fingers with its gate on RFIN self-biases through Rf (2u x 3u rppd, about 420 ohm) at about 0.51 V. The PMOS (150u, 12 fingers) is AC-coupled from RFIN through 2 pF and biased from a diode fed by IB, so its current is mirrored 100:1 from the bias block's 50 uA. EN low pulls the PMOS gate to VDD. Cc (6 pF) couples the drains to the mixer. The wide NMOS and the lower Rf bring S11 under -10 dB with the mixer attached at the slow, cold corner, where IB falls to 27 uA. The layout keeps IN and OUT short, Rf beside the devices, and each finger contacted at both ends (about 1.9 ohm of gate resistance at IN, by hand from the kit's sheet resistance). |
| phase_gen | CLK2X feeds a splitter whose true path is three inverters and whose complement path is a transmission gate and two inverters, with weak cross-coupled inverters at each stage. A differential static master-slave divider gives the 50% levels. Each rail is written by its own clocked inverter, and each complement rail is held by a weak static inverter from its true rail, so the two rails of a latch can never stay equal. Each phase has an AND-OR-invert gate with the clock device next to the output, so both pulse edges come from the splitter, and HOLD as the OR input. HOLD also resets the divider. Three tapered inverters drive each switch gate. The complement path's last two inverters are trimmed against the true path's (the last 10% stronger NMOS and 6% weaker PMOS, the middle one at 98%), so that clkb's high half equals clk's low half and both edge kinds cross within 0.7 ps at tt, ss_1v08_m40C and ff_1v32_m40C (phase_gen's own configuration, extracted, clean-clone run of 3f55d3e). The latches are sized to reach the rail before the gates' clock edge at ss_1v08_m40C, because each latch closes on the edge at which its outputs are used. The splitter, the gates and the first two driver stages are sized for the I/Q error's sigma at ss_1v08_m40C. The kit draws gate length per instance (2 nm sigma at any area), so every PMOS in the clock and pulse paths is a separate instance of 2u to 4u fingers. The cell is drawn in three row pairs (splitter, gates and latches, drivers) with the complement path mirroring the true one and the four LO outputs leaving on equal Metal5 wires between VSS shields. |
| mixer | Four NMOS switches of 50u/0.18u (about 27 ohm at tt). 81 pF of MIM across each baseband pair sets the N-path pole, and 20 pF from each baseband node to VSS returns the RF current while the opposite switch is open. In the layout the twenty switch fingers sit in two rows in phase order 0, 90, 90, 180, 180, 270, 270, 0, 0, 90 (the second row turned by 180 degrees) with a dummy at each end, the LO wires are nested L shapes of equal length between VSS shields, and the MIM units form one array with I on the left and Q mirrored on the right of the RF axis. |
| bb_amp | R1 = 500 ohm, Rf = 1.61 kohm, Cf = 6.2 pF (a 16 MHz pole). The first stage is a 600u/1.5u PMOS pair on a 400 uA tail. Each branch of about 210 uA is shared by a fixed NMOS load of 72 uA that tracks the tail through a replica, a CMFB-controlled load of 110 uA and the DAC, with a 10 uA pull-up that covers the DAC's common-mode current. The fixed load's bias is a 1:4 copy of the load and its resistor, which keeps VBN low enough for the tail replicas to stay saturated at ff_1v08_85C with BIAS 01. The CMFB tail is 160 uA from the same IB as the input tail and reaches the controlled loads through a 1:1.5 mirror, so they can move from 0 to 240 uA, which covers the spread of the bias currents over corners, crossings and BIAS codes. The second stage is NMOS common source with Miller compensation. The CMFB pair is 40u/0.5u and senses the outputs through 20 kohm with 1 pF of feed-forward, and compares with VCM. |

The Q amplifier takes BB270 on its positive input, so that I + jQ turns counter-clockwise for a tone
above the LO. The cg bench checks this as the sideband ratio.

## Calibration path

| Block | Design |
|---|---|
| cal_dac | Six binary-weighted NMOS sinks of 1u/6u units, one multi-finger device per bit, each steered to OUTP when its bit is high. One extra unit always on OUTN centres code 32. The reference diode has 56 units for the 10 uA from the bias block, so a code step moves one 0.18 uA unit from one side to the other, 0.125 mV referred to the amplifier input, for a range of +/-4 mV. Raising the code lowers the amplifier's differential output. |
| cal_mux | Transmission gates, 4u NMOS and 2u PMOS. SEL low passes I. |
| comparator | A PMOS preamplifier (160u/1u pair on 20 uA, 29 kohm rppd loads, gain near 9) drives a StrongARM with a 32u/1u PMOS input pair, reset to VSS while CLK is low, and a NAND SR latch behind matched inverters. The preamplifier keeps the StrongARM's kickback off cal_mux and divides the StrongARM's offset, which leaves an offset sigma near 0.5 mV. Its loads are the same rppd as the bias reference, so gain and output common mode hold over resistor corners. OUT is high when INP is above INN. |
| cal_sar | A two-stage reset synchroniser, then twelve decisions, I from MSB to LSB and then Q. The trial code is applied on a rising CALCLK edge, CMP_CLK strobes in the low half, and the decision is taken on the next rising edge. DONE rises on the 15th edge and releases HOLD and the LNA. Each output leaves through a kit buffer that the flow sizes for edges of at most 0.1 ns at the slow corner into the pin and its route, buf_16 on LO_HOLD (149 fF: 113 fF of pin from a one-off `make logic-loads` at tt with phase_gen extracted, and an estimated route), SEL_Q and LNA_EN. |

## Bias

A beta-multiplier (K = 4, 14 kohm rppd) with a start-up device makes about 10 uA at tt. A master
PMOS mirror of 20 units carries the BIAS[1:0] trim (BIAS0 adds 3 units, BIAS1 removes 3) and feeds
an NMOS sink reference (50 uA to the LNA, 20 uA to each amplifier, 10 uA to the comparator's preamplifier) and a PMOS source reference
(10 uA to each DAC). VCM is 0.3 VDD from ten equal rhigh units with 2 pF. Being constant-gm, the
currents follow temperature: the bias block's own bench during design gave 0.61 times its tt
current at ss_1v08_m40C and 1.27 times at ss_1v08_85C. The second of these is what pushes the
amplifiers' controlled loads towards the top of their range when hot, which the CMFB range covers (Design failures, "Baseband common mode lost when hot, fixed").

## Verification

Each row of the specification has a bench in signoff/leemix.toml. The measurements are in meas/ and
their tests in tests/. The nf bench is an estimate: the LNA's noise factor at the LO with one switch
path on, times pi^2/8, plus the amplifier's noise over the channel from 10 kHz to 500 kHz, referred
to the source's noise at 290 K translated to the baseband node through the LNA and the mixer's
2 x 0.90. The stab bench opens the loops in copies of the lna and bb_amp netlists that the Makefile
makes from the schematics (Rf moved off the LNA drains, Rf, Cf and the CM sense moved off the
amplifier outputs).

The cal bench is a command bench with three decks that include the same header, so they draw the
same mismatch. The search runs leemix with cal_sar through d_cosim and the LO held, which gives the
clocks, the code-32 output before the first decision and the codes found. A short held run of
rx_analog alone at code 32 must reproduce that code-32 output, and the bench fails when the two
differ by more than 10 uV (draw_check_uv). The reception deck holds rx_analog at the codes found,
with the LNA off and the LO held, for 2 ns (held_i_mv and held_q_mv), turns the LNA on, then
releases HOLD and starts CLK2X 25 ns later, and averages the outputs over the last whole LO periods
of 50 ns after 100 ns of reception. On the chip the LNA turns on at DONE with the LO, but its
start-up would ring through the N-path for longer than the reception lasts. Only the search
carries an event-driven instance, which doubles ngspice's time points wherever it is present.

The stepped-tone benches rej, rx and the model's transistor run read each phase step from a
one-pole fit of the per-period means over its last 150 ns (meas/settle.py). The transistor run's
second step lasts 300 ns, because at ss_1v08_m40C a slow creep moved its fit from 100 ns after the
step by just over 1%. The fit over the later
two thirds of the window must give the same settled value within 1%, or the run fails. cg still
averages the last 100 ns of each step, because at 863 MHz its first step does not settle as one
pole in 300 ns.

The hold bench runs six phase generators, each with its mixer, with CLK2X running under HOLD and
HOLD falling 10 ps either side of each CLK2X edge and 60 and 90 ps after a falling edge. It checks
that all phases stay high under HOLD, that from the second LO period the pulses come in order with
widths near 25%, and that no two phases are high together. `make hold-sweep` runs the same check
over one CLK2X period in 20 ps steps at ss_1v08_m40C and ff_1v32_m40C, with HOLD driven through its
output buffer and route.

In leemix.spice the logic's outputs reach rx_analog through the kit's standard-cell buffers
(sg13g2_stdcell, included from the PDK), each loaded by its route at the flow's 0.173 fF/um. The
pin capacitances come from `make logic-loads` (charge over VDD on both edges at tt, lna and
phase_gen extracted), the route lengths are estimates from the drawn cells' sizes, and the flow's
set_load per output is their sum. sar_flow counts the outputs whose edge exceeds 0.1 ns at either
corner (logic_output_edges).

signoff/crossings.toml runs the short benches (startup, stab, nf) at seven crossings of process,
supply, temperature and passives that the locked corners leave out. `make crossings` runs cg at the
hot crossings and the phase and cal benches at all seven once, outside CI, and writes the note
Crossing corners.

The model bench is a command bench over every leaf cell. It measures the model's parameters on the
corner's netlists (note Real-number model), writes them as model_params.svh in its run folder, runs
the model's calibration and stepped tone in Icarus, and runs the cg deck on rx_analog at the same
corner. Both gains go through the same step solver, and their difference is model_agreement. The
model_gain bench is the same without the transistor run, so that the LNA fault can be aimed at the
model's own gain without a cg run.

sar_bench runs fourteen calibrations of cal_sar around seven instances of the model, one of them
cut short by a reset during a strobe, with input offsets of 0, 1, 16, 32 and 48 codes of either
sign, comparator offsets of 1.5 mV of either sign and RST_N released at seven CALCLK phases. It checks every decision against an exact solution of the
calibration network, the final codes against an ideal search, DONE on the 15th clock and the pins in
each phase. sar_reset starts cal_sar with every register unknown and counts unknown output bits
after reset. sar_flow runs the stock OpenROAD flow for ihp-sg13g2 on cal_sar (flow/cal_sar) with
the slow and fast libraries, a 5% derate in the SDC and 2 cores, and reads the route violations and
the worst slacks of each corner with its own OpenROAD session on the final database and SPEF.

## Layout

Four cells are drawn, each by one KLayout script in layout/ that places the kit's PCells on fixed
rows and tracks. Each has its own configuration of kind analog with DRC, LVS, capacitance extraction
and one row on the cell alone at tt and the two extreme corners.

| Cell | Floor plan | Row of its own configuration |
|---|---|---|
| lna | IN enters on the left under CA, the PMOS (12 fingers of 12.5u) sits above the NMOS (26 of 15u) in the middle, each in its own guard ring, Rf beside them between IN and the drains, and the two Cc units lead on to OUT on the right. 40 MOS instances extracted | S11 with a 125 ohm load standing for the mixer, at most -10 dB |
| phase_gen | Splitter, gates and latches, and drivers in three row pairs, the complement path mirroring the true one. 282 MOS instances extracted | I/Q error, pair spacing and splitter skew with no mismatch |
| mixer | Four interdigitated switches with dummies under a symmetric array of 72 MIM units | Switch resistance |
| bb_amp | PMOS rows (loads and tails, the CMFB pair, the input pair in three 40-finger rows) over NMOS rows (second stage, fixed and controlled loads), then the resistors, with the MIM capacitors in mirrored columns on both sides. Pair and loads alternate A B B A with dummies at the row ends, RLP and RLN split A B B A. 302 MOS instances extracted | Open-loop gain, at least 40 dB, which keeps the closed loop within 0.21 dB of Rf / (R1 + Zs) |

The chain's configuration simulates lna, phase_gen and mixer from their extractions. bb_amp is
still simulated from its schematic there, because the kit's PMOS model loses current per um on
fingers wider than about 15u, so the cell needs one finger per 10u and two extracted copies would
take the chain past 600 MOS instances.
