# Leemix

Leemix is the 863 to 928 MHz zero-IF quadrature receiver front end of a wireless microcontroller,
built in IHP SG13G2 and supplied from 1.08 to 1.32 V over -40 to 85 C. A resistive-feedback
inverter LNA drives a four-path passive mixer clocked by 25% pulses from a divide-by-two phase
generator. The mixer's baseband capacitors form an N-path filter, so the LNA sees a band-pass load
centred on the LO and the blocker at 20 MHz offset is filtered before any active gain. Two fully
differential Miller amplifiers give the I and Q outputs. At power-up a successive-approximation
loop nulls both output offsets with a 6-bit current DAC per channel and one StrongARM comparator,
while the LO is held and the LNA is off.

```
RFIN ─[lna]─Cc─┬─[sw LO0]─── BB0 ──┬─ R1 ─┐
               ├─[sw LO180]─ BB180 ┴─Cbb ─ R1 ─┴─[bb_amp I]── OUTIP OUTIN
               ├─[sw LO90]── BB90 ──┬─ R1 ─┐
               └─[sw LO270]─ BB270 ┴─Cbb ─ R1 ─┴─[bb_amp Q]── OUTQP OUTQN
                 (20 pF from each BB node to VSS)
CLK2X ─[phase_gen: matched splitter, divide by 2, 25% gates, drivers]─ LO0 LO90 LO180 LO270
CALCLK, RST_N ─[cal_sar]─ DAC_I, DAC_Q ─[cal_dac I, Q]─ bb_amp first-stage loads
                        ─ SEL_Q, CMP_CLK ─[cal_mux]─[comparator]─ CMP_OUT
[bias]─ LNA, bb_amp and cal_dac currents, VCM          BIAS[1:0] static trim
```

## Results

The figures below come from one `signoff run signoff/leemix.toml` of the first cut (sources of commit 58704bb), on a clean
clone, with every block simulated from its schematic (no layout exists yet). The noise figures are
estimates from .noise, because ngspice has no periodic noise analysis. After that run the rx and iip3
benches were shortened to save CPU: `signoff sim` of each at tt then gave 23.8 dB for the power-up
sequence (the shorter phase steps settle less) and 1.7 dBm for the out-of-band IIP3, both from the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, tone at the LO, RSS of I and Q, phase generator and mixer extracted | at least 18 | 7.5239 | dB | ss_1v08_85C flo=928000000.0 | 7.5239 | 26.68 | missed on the schematic |
| Gain at the LO over gain at 20 MHz offset | at least 15 | 20.749 | dB | tt_1v20_27C flo=928000000.0 | 20.749 | 20.749 | met on the schematic |
| DSB noise figure, estimate from .noise of LNA and baseband amplifier with 25% folding | at most 8 | 6.8924 | dB | ss_1v08_85C flo=928000000.0 | 4.2411 | 6.8924 | met on the schematic |
| I/Q phase error from the LO phase edges at 928 MHz, mean +/- 3 sigma, extracted | at least -2, at most 2 | 1.4002 | deg | tt_1v20_27C flo=928000000.0, 3sigma of 30 samples | -0.99663 | 1.4002 | met on the schematic |
| I differential output offset in reception after calibration, mean +/- 3 sigma | at least -15, at most 15 | 8.2781 | mV | ss_1v08_m40C, 3sigma of 16 samples | -6.8573 | 8.2781 | met on the schematic |
| Q differential output offset in reception after calibration, mean +/- 3 sigma | at least -15, at most 15 | 9.4248 | mV | ss_1v08_85C, 3sigma of 16 samples | -8.4898 | 9.4248 | met on the schematic |
| Calibration clocks from reset release to done, every sample | at most 16 | 15 | cycles | tt_1v20_27C sample 1 | 15 | 15 | met on the schematic |
| Supply power with the LO running at 928 MHz | at most 14 | 10.856 | mW | tt_1v20_27C flo=928000000.0 | 10.856 | 10.856 | met on the schematic |
| I differential output offset before trim, calibration state at code 32, mean +/- 3 sigma | no limit | -4.7682 | mV | tt_1v20_27C, 3sigma of 16 samples | -5.9061 | 6.0299 | measured on the schematic (stretch) |
| Q differential output offset before trim, calibration state at code 32, mean +/- 3 sigma | no limit | -4.2001 | mV | tt_1v20_27C, 3sigma of 16 samples | -4.2001 | 4.2715 | measured on the schematic (stretch) |
| Out-of-band IIP3, tones at 20 and 39 MHz offset | at least -10 | 2.2032 | dBm | tt_1v20_27C flo=928000000.0 | 2.2032 | 2.2032 | met on the schematic (stretch) |
| Reset, calibration and reception in one run: conversion gain after calibration | at least 18 | 25.79 | dB | tt_1v20_27C flo=928000000.0 | 25.79 | 25.79 | met on the schematic |
| Wanted over image sideband of I + jQ for a tone at the LO | at least 20 | 25.755 | dB | ss_1v08_85C flo=863000000.0 | 25.755 | 53.534 | met on the schematic |
| Baseband amplifier differential loop phase margin | at least 45 | 60.619 | deg | ff_1v32_m40C | 60.619 | 75.841 | met on the schematic |
| Baseband amplifier common-mode loop phase margin | at least 45 | 53.402 | deg | ff_1v32_m40C | 53.402 | 77.035 | met on the schematic |
| LNA shunt-feedback loop phase margin | at least 45 | 124.75 | deg | ss_1v08_m40C | 124.75 | 140.56 | met on the schematic |
| Bias reference current after a slow supply ramp, over its nominal value | at least 0.5 | 1 |  | tt_1v20_27C | 1 | 1 | met on the schematic |
| LNA supply current after a slow supply ramp, over its nominal value | at least 0.5 | 1 |  | tt_1v20_27C | 1 | 1 | met on the schematic |
| Largest distance of either amplifier's output common mode from VCM after a slow supply ramp | at most 50 | 149.43 | mV | ss_1v08_85C | 1.1838 | 149.43 | missed on the schematic |
| Real-number model minus transistors, conversion gain at the same corner | at least -1, at most 1 |  | dB |  |  |  | not measured |
| Self-checking calibration-logic bench failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Detailed-route violations of the calibration logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Mixer RF input impedance at 20 MHz offset, with the baseband amplifiers attached | at most 60 | 44.565 | ohm | tt_1v20_27C flo=928000000.0 | 44.565 | 44.565 | met on the schematic |
| DSB noise figure at 10 kHz, the low edge of the channel, estimate from .noise | at most 8 | 10.836 | dB | ss_1v08_85C flo=928000000.0 | 6.4578 | 10.836 | missed on the schematic (stretch) |

That run ended SIGNOFF FAIL, because `signoff/pending` was written from its result. Its eight failing
rows are the eight rows now listed there, so a run of these sources should end SIGNOFF OPEN. That
whole run was not repeated here after the list was written. Conversion gain and the
common-mode start-up miss at ss_1v08_85C, where both baseband amplifiers lose their output common mode (Design failures, "Baseband common mode lost at ss_1v08_85C"), and
the model, the logic bench, the logic flow and the layouts are not built yet. The trimmed offsets are
larger than the untrimmed ones in this first cut. The raw amplifier offset is already under the
comparator's offset as seen at the output, so the search mostly moves the output to the comparator's
threshold. The Leemix datasheet has the main waveforms.

## Running it

Two commands cover normal use:

| Command | What it does |
|---|---|
| `make rx` | The main job: the rx bench at typical, reset, calibration by cal_sar, release and the stepped tone, printing the conversion gain |
| `make test` | What CI runs: builds everything, checks the schematics against their device lists, runs the measurement tests and the whole of `signoff run` on each configuration in signoff/ |

The project needs these tools, all on the chip machine image: `signoff` (the sign-off command),
ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog 13, the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make and Python 3 with numpy and pytest. `.ci/run` installs the Python packages
and checks for the rest.

`signoff run signoff/leemix.toml` is the sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. The first cut ends SIGNOFF OPEN: every row that is not met yet, and
every part not built yet, stands in `signoff/pending` with its reason and measured figure.

## Interface

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | in | RF input, DC-coupled to the LNA (the board's DC block is external) |
| CLK2X | in | Clock at twice the LO, 1.726 to 1.856 GHz |
| CALCLK | in | 10 MHz calibration clock |
| RST_N | in | Low holds the calibration in reset, with the LO held and the LNA off |
| BIAS1, BIAS0 | in | Static bias trim, 00 nominal, 01 +13%, 10 -13% |
| OUTIP, OUTIN, OUTQP, OUTQN | out | Differential I and Q baseband outputs, common mode 0.3 VDD |
| CAL_DONE | out | High once calibration has finished, 15 CALCLK cycles after RST_N rises |

## Organisation

| Path | Contents |
|---|---|
| cells/ | The eight leaf cells as xschem schematics, drawn by tools/mksch.py from cells/devices/ |
| spice/ | rx_analog (all analog blocks) and leemix (rx_analog with cal_sar through d_cosim) |
| rtl/ | cal_sar, the calibration logic |
| benches/ | ngspice testbenches, one per bench of signoff/leemix.toml |
| meas/ | Measurements that the benches run on ngspice's output, with tests in tests/ |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Datasheet and its plots (drawn by doc/plots.py), design notes, design review, design failures |
| tools/ | The schematic drawer and the CPU table of a signoff run |

## Benches and CPU

Each run is one ngspice thread. The CPU minutes below are measured from the same signoff run as the
results, as the time from each run's deck being written to its last log line (`tools/bench_cpu.py`),
on 8 cores that were fully loaded, with a few runs of our own beside them at times.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| cal | 64 | 402.9 | 9.4 |
| cg | 8 | 84.4 | 13.9 |
| iip3 | 1 | 15.6 | 15.6 |
| nf | 4 | 0.2 | 0.0 |
| npath | 1 | 7.5 | 7.5 |
| phase | 30 | 18.2 | 0.8 |
| power | 1 | 1.1 | 1.1 |
| rej | 1 | 17.4 | 17.4 |
| rx | 1 | 21.2 | 21.2 |
| stab | 4 | 0.1 | 0.0 |
| startup | 4 | 0.5 | 0.1 |
| all | 119 | 569.3 | |

| Bench | Simulated time a run |
|---|---|
| cg | 0.8 us with the LO running |
| rej | 1.15 us with the LO running |
| iip3 | 1.2 us in that run, 1.1 us now |
| rx | 1.6 us of calibration with CLK2X stopped, then 0.8 us with it (0.6 us now) |
| cal | 1.6 us of calibration with CLK2X stopped, then 0.2 us with it |
| power | 50 ns |
| npath | 0.6 us (phase_gen, mixer and both amplifiers) |
| phase | 20 ns (phase_gen and mixer) |
| nf, stab | AC and noise analyses, no transient |
| startup | 11 us with no clock |

A whole-chain transient with the LO running (the cg bench, rx_analog with 352 PSP transistors) runs at
0.92 CPU seconds per simulated ns at tt_1v20_27C and 0.61 at ss_1v08_85C. With cal_sar in the
circuit the same reception runs at about 1.8 s per ns, because any d_cosim instance doubles the
number of analog time points.

The whole of CI took 569 CPU minutes (87 minutes on 8 cores), against a budget of 240 CPU minutes,
so this item stands in `signoff/pending`. Before cutting anything we tuned the simulator and the
bench lengths:
- The reception benches run with the trapezoidal method at reltol 1e-3 and a 100 ps step limit. Against a
  10 ps limit the cg gain moved by 0.003 dB and the run took 14 instead of 17 minutes.
- The calibration part of cal and rx runs with a 1 ns step limit, which took it from 16,600 to
  2,900 time points.
- Each DAC bit is one multi-finger sink instead of separate unit devices, which took the two DACs
  from 180 to 66 devices.
- CLK2X is stopped during calibration and starts with DONE.
- The rx phase steps are 200 ns and the iip3 record 1.1 us.

The cal bench is 70% of the total. Its 64 runs are fixed by the rows (16 samples at 4 corners), so
the next step is to find why d_cosim doubles the time points, or to settle the reception faster
and shorten it.
