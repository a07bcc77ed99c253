# Leemix design notes

These notes describe how each block works. Sizes and their reasons are beside each device in the
schematics. Block figures quoted here come from one-off simulations of the schematics during design
and are not repeated in CI, unless a bench is named.

## Signal path

| Block | Design |
|---|---|
| lna | An NMOS of 150u/0.13u with its gate on RFIN self-biases through Rf (about 560 ohm) at about 0.64 V. The PMOS (150u, 100 fingers) is AC-coupled from RFIN through 2 pF and biased from a diode fed by IB, so its current is mirrored 100:1 from the bias block's 50 uA. EN low pulls the PMOS gate to VDD. Cc (6 pF) couples the drains to the mixer. |
| phase_gen | CLK2X feeds a splitter whose true path is three inverters and whose complement path is a transmission gate and two inverters, with weak cross-coupled inverters at each stage. A differential static master-slave divider gives the 50% levels. Each phase has an AND-OR-invert gate with the clock device next to the output, so both pulse edges come from the splitter, and HOLD as the OR input. HOLD also resets the divider. Three tapered inverters drive each switch gate. |
| mixer | Four NMOS switches of 50u/0.18u (about 27 ohm at tt). 81 pF of MIM across each baseband pair sets the N-path pole, and 20 pF from each baseband node to VSS returns the RF current while the opposite switch is open. |
| bb_amp | R1 = 500 ohm, Rf = 1.61 kohm, Cf = 6.2 pF (a 16 MHz pole). The first stage is a 600u/1.5u PMOS pair on a 400 uA tail, with fixed NMOS loads that track the tail through replicas, CMFB-controlled loads and 30 uA pull-ups that cover the DAC's common-mode current. The second stage is NMOS common source with Miller compensation. The CMFB senses the outputs through 20 kohm and compares with VCM. |

The Q amplifier takes BB270 on its positive input, so that I + jQ turns counter-clockwise for a tone
above the LO. The cg bench checks this as the sideband ratio.

## Calibration path

| Block | Design |
|---|---|
| cal_dac | Six binary-weighted NMOS sinks of 1u/6u units, one multi-finger device per bit, each steered to OUTP when its bit is high. One extra unit always on OUTN centres code 32. A code step moves one 0.71 uA unit from one side to the other, 0.5 mV referred to the amplifier input. Raising the code lowers the amplifier's differential output. |
| cal_mux | Transmission gates, 4u NMOS and 2u PMOS. SEL low passes I. |
| comparator | StrongARM with a 32u/1u PMOS input pair, reset to VSS while CLK is low, and a NAND SR latch behind matched inverters. OUT is high when INP is above INN. |
| cal_sar | A two-stage reset synchroniser, then twelve decisions, I from MSB to LSB and then Q. The trial code is applied on a rising CALCLK edge, CMP_CLK strobes in the low half, and the decision is taken on the next rising edge. DONE rises on the 15th edge and releases HOLD and the LNA. |

## Bias

A beta-multiplier (K = 4, 14 kohm rppd) with a start-up device makes about 10 uA at tt. A master
PMOS mirror of 20 units carries the BIAS[1:0] trim (BIAS0 adds 3 units, BIAS1 removes 3) and feeds
an NMOS sink reference (50 uA to the LNA, 20 uA to each amplifier) and a PMOS source reference
(10 uA to each DAC). VCM is 0.3 VDD from ten equal rhigh units with 2 pF. Being constant-gm, the
currents follow temperature: the bias block's own bench during design gave 0.61 times its tt
current at ss_1v08_m40C and 1.27 times at ss_1v08_85C. The second of these is what pushes the
amplifiers out of common-mode range at ss_1v08_85C (Design failures, "Baseband common mode lost at ss_1v08_85C").

## Verification

Each row of the specification has a bench in signoff/leemix.toml. The measurements are in meas/ and
their tests in tests/. The nf bench is an estimate: the LNA's noise factor at the LO with one switch
path on, times pi^2/8, plus the amplifier's noise over the channel from 10 kHz to 500 kHz, referred
to the source's noise at 290 K translated to the baseband node through the LNA and the mixer's
2 x 0.90. The stab bench opens the loops in copies of the lna and bb_amp netlists that the Makefile
makes from the schematics (Rf moved off the LNA drains, Rf, Cf and the CM sense moved off the
amplifier outputs).
