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

## Getting started

Once, on a new machine:

```
export PDK_ROOT=/opt/pdk                # the folder that holds ihp-sg13g2
export PYTHON_EXE=/opt/eda/bin/python3  # a Python with KLayout's module, for the layout scripts
export FLOW_HOME=/opt/orfs/flow         # OpenROAD-flow-scripts, for the logic's flow
python3 -m pip install pytest numpy matplotlib
```

Then two commands cover normal use:

| Command | What it does |
|---|---|
| `make rx` | The main job at tt_1v20_27C (CORNER=... for another): reset, calibration by cal_sar, release and the stepped tone on the whole IP. It takes about 17 minutes on one core, reports the simulated time every half minute, and ends with the conversion gain and a plot of I and Q in build/rx/rx.png |
| `make test` | What CI runs: builds everything (netlists, the logic and the GDS of the drawn cells), checks the generated schematics against their device lists, runs the measurement tests and `signoff run` on each configuration in signoff/ side by side, about 55 minutes on 8 cores |

The Makefile names a missing PDK_ROOT, tool or Python module in one line before it starts.
The project needs these tools, all on the chip machine image: `signoff` (the sign-off command),
ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog 13, Verilator 5, a C++ compiler,
OpenROAD and Yosys with OpenROAD-flow-scripts, KLayout's Python module with the PDK's PCell
library, the IHP SG13G2 PDK, GNU make and Python 3 with numpy and pytest (matplotlib for the plots
of `make rx` and doc/plots.py). `.ci/run` installs the Python packages and checks for the rest.

## Results

The figures below come from one clean-clone run of `.ci/run` on commit 6b5c4ed, with `signoff run
signoff/leemix.toml` (the other configurations ran beside it). The phase generator and the mixer
are simulated from their extracted layouts, with capacitance only, wherever a bench uses them, and
every other block from its schematic. signoff marks a row "on the schematic" when any block of its
bench is a schematic, which is every analog row here but those of the phase and hold benches. The
model rows come from the real-number model (model/leemix_model.sv) with its parameters from block
simulations at the corner, and the logic rows from cal_sar's RTL in Icarus and its routed layout.
Noise figures are estimates from .noise, because ngspice has no periodic noise analysis. The
datasheet (doc/datasheet.md) gives every row at every corner from the same run. A first clean-clone
run of commit 05616d1 gave the same values, and the later commits change the model's response
record and its tool (the gain at the LO itself), the plots and the documents.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, tone at the LO, RSS of I and Q, phase generator and mixer extracted | at least 18 | 23.058 | dB | ss_1v08_85C flo=863000000.0 | 23.058 | 26.656 | met on the schematic |
| Gain at the LO over gain at 20 MHz offset | at least 15 | 20.754 | dB | tt_1v20_27C flo=928000000.0 | 20.754 | 20.754 | met on the schematic |
| DSB noise figure, estimate from .noise of LNA and baseband amplifier with 25% folding | at most 8 | 6.9793 | dB | ss_1v08_85C flo=928000000.0 | 4.309 | 6.9793 | met on the schematic |
| I/Q phase error from the LO phase edges at 928 MHz, mean +/- 3 sigma, extracted | at least -2, at most 2 | 1.6173 | deg | tt_1v20_27C flo=928000000.0, 3sigma of 30 samples | -0.97052 | 1.6173 | met |
| I differential output offset in reception after calibration, mean +/- 3 sigma | at least -15, at most 15 | 3.7523 | mV | ff_1v32_m40C, 3sigma of 16 samples | -2.818 | 3.7523 | met on the schematic |
| Q differential output offset in reception after calibration, mean +/- 3 sigma | at least -15, at most 15 | -6.4471 | mV | ff_1v32_m40C, 3sigma of 16 samples | -6.4471 | 3.6056 | met on the schematic |
| Calibration clocks from reset release to done, every sample | at most 16 | 15 | cycles | tt_1v20_27C sample 1 | 15 | 15 | met on the schematic |
| Supply power with the LO running at 928 MHz | at most 14 | 11.292 | mW | tt_1v20_27C flo=928000000.0 | 11.292 | 11.292 | met on the schematic |
| I differential output offset before trim, calibration state at code 32, mean +/- 3 sigma | no limit | -2.7354 | mV | tt_1v20_27C, 3sigma of 16 samples | -2.8445 | 3.4201 | measured on the schematic (stretch) |
| Q differential output offset before trim, calibration state at code 32, mean +/- 3 sigma | no limit | -3.6075 | mV | tt_1v20_27C, 3sigma of 16 samples | -3.6075 | 3.8119 | measured on the schematic (stretch) |
| Out-of-band IIP3, tones at 20 and 39 MHz offset | at least -10 | 1.2456 | dBm | tt_1v20_27C flo=928000000.0 | 1.2456 | 1.2456 | met on the schematic (stretch) |
| Reset, calibration and reception in one run: conversion gain after calibration | at least 18 | 25.627 | dB | tt_1v20_27C flo=928000000.0 | 25.627 | 25.627 | met on the schematic |
| Wanted over image sideband of I + jQ for a tone at the LO | at least 20 | 27.929 | dB | ss_1v08_m40C flo=863000000.0 | 27.929 | 48.944 | met on the schematic |
| Baseband amplifier differential loop phase margin | at least 45 | 60.566 | deg | ff_1v32_m40C | 60.566 | 71.267 | met on the schematic |
| Baseband amplifier common-mode loop phase margin | at least 45 | 55.966 | deg | ff_1v32_m40C | 55.966 | 59.02 | met on the schematic |
| LNA shunt-feedback loop phase margin | at least 45 | 124.75 | deg | ss_1v08_m40C | 124.75 | 140.55 | met on the schematic |
| Bias reference current after a slow supply ramp, over its nominal value | at least 0.5 | 1 |  | tt_1v20_27C | 1 | 1 | met on the schematic |
| LNA supply current after a slow supply ramp, over its nominal value | at least 0.5 | 1 |  | tt_1v20_27C | 1 | 1 | met on the schematic |
| Largest distance of either amplifier's output common mode from VCM after a slow supply ramp | at most 50 | 17.906 | mV | ss_1v08_m40C | 3.4089 | 17.906 | met on the schematic |
| Real-number model minus transistors, conversion gain at the same corner | at least -1, at most 1 | 0.58496 | dB | ss_1v08_m40C flo=928000000.0 | 0.25895 | 0.58496 | met on the schematic |
| Self-checking calibration-logic bench failures | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met |
| Detailed-route violations of the calibration logic | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 28.937 | ns | tt_1v20_27C | 28.937 | 28.937 | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1242 | ns | tt_1v20_27C | 0.1242 | 0.1242 | met |
| Mixer RF input impedance at 20 MHz offset, with the baseband amplifiers attached | at most 60 | 46.9 | ohm | tt_1v20_27C flo=928000000.0 | 46.9 | 46.9 | met on the schematic |
| Phases high under HOLD with CLK2X running, then order and width of the pulses after HOLD falls near a CLK2X edge | at most 0 | 0 |  | tt_1v20_27C flo=928000000.0 | 0 | 0 | met |
| DSB noise figure at 10 kHz, the low edge of the channel, estimate from .noise | at most 8 | 11.636 | dB | ss_1v08_85C flo=928000000.0 | 7.0377 | 11.636 | missed on the schematic (stretch) |
| Conversion gain of the real-number model, with its parameters from block simulations | at least 18 | 26.059 | dB | tt_1v20_27C flo=928000000.0 | 26.059 | 26.059 | met on the schematic |

The conversion gain is 23.1 dB at its worst corner (ss_1v08_85C) with the core extracted, where the
first cut lost its common mode and gave 7.5 dB, and the power-up sequence gives 25.6 dB at tt
against 25.8 dB from cg. signoff/crossings.toml passes at seven crossings,
and the note Crossing corners records the longer benches there. The offset before and after trim is
compared in one state in the note Offset before and after trim: at tt and ss_1v08_85C the trimmed
outputs are below the code-32 outputs with the LO held and in reception, although in reception the
offset that the running LO adds is the larger part of what is left.

The model agrees with the transistors within 0.26 to 0.58 dB at the four corners (model_agreement,
at most 1 dB), and its own gain at tt is 26.06 dB. Its records, made outside CI with `make
model-calibration` and `make model-response`, are in doc/records: over 1,000 random offsets at tt
the calibration leaves at most 1.81 mV in reception on the model, and the model gives 21.03 dB of
rejection at 20 MHz against 20.75 dB from rej. sar_bench, sar_reset and the OpenROAD flow of cal_sar
pass (no route violation, worst setup slack 28.9 ns and worst hold slack 0.12 ns over the slow and
fast corners with a 5% derate).

leemix ends SIGNOFF OPEN, with one open item, the planted fault lna_rf_fifth_model. The LNA's
feedback resistor at a fifth of its value moves the model's own gain from 26.1 to 21.3 dB, which
still meets the 18 dB of model_gain, so that fault entry misses and stands in `signoff/pending` as
a listed miss. The same patch fails noise_figure at every corner, and its other entry is caught.
The SAR fault (a bit kept whatever the comparator says) fails sar_bench. signoff/pending also
lists the stretch row nf_channel_edge, which misses and gates nothing, and ci_cpu_minutes.

## Records outside CI

Longer records run outside CI, and each writes a note that names the commit it ran:

| Command | What it does |
|---|---|
| `make crossings` | cg at the hot crossings and the phase, cal, nf, stab and startup benches at seven crossings of process, supply, temperature and passives, with no mismatch. Writes doc/crossings.md |
| `make trim-compare` | The cal bench at the four corners with a second reception at code 32, so that code 32 and the codes found are compared in both states. Writes doc/offset_trim.md |
| `make settle-records` | cg and cal as CI runs them beside the same benches with 1 us steps and 400 ns of reception, at tt_1v20_27C and ss_1v08_m40C. Writes doc/records/settling.md |
| `make bias-cg` | cg at BIAS 01 and 10 at ss_1v08_m40C and ff_1v32_m40C. Writes doc/records/bias_cg.md |
| `make layout-images` | The pictures of the drawn cells in doc/img |
| `make model-calibration` | The model's calibration over 1,000 random offsets at tt, with the parameters of the model bench's block simulations. Writes doc/records/model_calibration.md and .csv |
| `make model-response` | The model's gain against the offset of the tone from the LO, 100 kHz to 60 MHz, at tt. Writes doc/records/model_response.md and .csv |
| `make power-blocks` | The power deck at tt with one supply source for each block. Writes doc/records/power_blocks.md |

`signoff run signoff/leemix.toml` is the sign-off of the whole IP. signoff/lna.toml,
signoff/phase_gen.toml, signoff/mixer.toml and signoff/bb_amp.toml sign off the drawn cells (DRC,
LVS, extraction and one row on each cell alone, with a planted fault where one applies), and
signoff/crossings.toml holds the short rows at the crossing corners. The last
line of each run is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met
yet, and every part not built yet, stands in `signoff/pending` with its reason and measured figure.

## Interface

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | in | RF input, DC-coupled to the LNA, which biases it near 0.51 V at tt (the board's DC block is external) |
| CLK2X | in | Clock at twice the LO, 1.726 to 1.856 GHz |
| CALCLK | in | 10 MHz calibration clock |
| RST_N | in | Low holds the calibration in reset, with the LO held and the LNA off |
| BIAS1, BIAS0 | in | Static bias trim of every block's current, 00 and 11 nominal, 01 +13.5%, 10 -13.6% (bias bench at tt) |
| OUTIP, OUTIN, OUTQP, OUTQN | out | Differential I and Q baseband outputs, common mode 0.3 VDD |
| CAL_DONE | out | High once calibration has finished, 15 CALCLK cycles after RST_N rises |

## Organisation

| Path | Contents |
|---|---|
| cells/ | The eight leaf cells as xschem schematics. lna and bb_amp are drawn by hand with wires; the other six are still drawn by tools/mksch.py from cells/devices/ as label grids |
| layout/ | KLayout scripts that draw lna, phase_gen, mixer and bb_amp from the PDK's PCells |
| spice/ | rx_analog (all analog blocks) and leemix (rx_analog with cal_sar through d_cosim) |
| rtl/ | cal_sar, the calibration logic |
| model/ | leemix_model, the real-number model, and its testbenches for gain, baseband response and calibration |
| flow/ | The OpenROAD flow's configuration and constraints for cal_sar |
| benches/ | ngspice testbenches, one per bench of signoff/leemix.toml, and the logic's testbenches sar_bench and sar_reset |
| meas/ | Measurements that the benches run on ngspice's output, with tests in tests/ |
| signoff/ | The configurations, the locked limits and the pending list |
| doc/ | Datasheet and its plots (drawn by doc/plots.py), design notes, the model's note, design review, design failures, the crossing and trim notes, and the model's records in doc/records |
| tools/ | The schematic drawer, the CPU table of a signoff run, the crossing, trim-compare and settling tools, make rx's runner, the layout pictures, the datasheet's table, the model's records and the power by block |
| tests/ | Tests of the measurements and tools, and the planted faults in tests/faults/ |

## Benches and CPU

Each run is one ngspice thread. The minutes below are measured from the same run as the results,
as the time from each run's deck being written to its last log line (`tools/bench_cpu.py`). The
four configurations ran side by side on 8 cores with nothing else on the machine, so these are wall
minutes of runs that shared the 8 cores among at most 8 leemix runs and the small configurations'
runs; on this machine eight ngspice runs side by side each took about 10% longer than one alone
(a one-off check on a 60 ns slice of cg).

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| cal | 64 | 136.3 | 2.9 |
| cg | 8 | 101.5 | 16.5 |
| hold | 4 | 9.0 | 2.5 |
| iip3 | 1 | 17.1 | 17.1 |
| model | 4 | 46.9 | 14.6 |
| model_gain | 1 | 0.2 | 0.2 |
| nf | 4 | 0.3 | 0.1 |
| npath | 1 | 7.9 | 7.9 |
| phase | 30 | 9.7 | 0.4 |
| power | 1 | 1.4 | 1.4 |
| rej | 1 | 18.0 | 18.0 |
| rx | 1 | 16.8 | 16.8 |
| sar_bench | 1 | 0.1 | 0.1 |
| sar_flow | 1 | 1.5 | 1.5 |
| sar_reset | 1 | 0.0 | 0.0 |
| stab | 4 | 0.2 | 0.1 |
| startup | 4 | 0.6 | 0.2 |
| all | 131 | 367.4 | |

| Bench | Simulated time a run |
|---|---|
| cg | 0.8 us with the LO running |
| rej | 1.15 us with the LO running |
| iip3 | 1.1 us |
| rx | 1.6 us of calibration with CLK2X stopped, then 0.55 us with it (two phase steps) |
| cal | search: 1.62 us of leemix with the LO held; reception: 3 ns held at code 32, then 2 ns held and 100 ns of rx_analog with the LO running, both without event-driven instances |
| hold | 10 ns, six phase_gen and mixer pairs |
| power | 50 ns |
| npath | 0.6 us (phase_gen, mixer and both amplifiers) |
| phase | 16 ns (phase_gen and mixer) |
| nf, stab | AC and noise analyses, no transient |
| startup | 11 us with no clock |
| model | block simulations (AC, operating points and 20 LO periods of the LNA alone), the model in Icarus, and the cg deck (0.8 us with the LO running) |
| model_gain | the same without the cg deck |
| sar_bench, sar_reset | Icarus: 4.4 us of cal_sar with seven instances of the model, and 0.65 us of cal_sar alone |
| sar_flow | the OpenROAD flow on cal_sar with 2 cores, then one OpenSTA session for each corner |

The whole of `.ci/run` on commit 6b5c4ed took 51 minutes on 8 cores (17:48 to 18:39 UTC,
2026-12-20), and `/usr/bin/time` around it counted 366 CPU minutes (21,845 s user and 106 s system,
every configuration, the build and the tests), within the ceiling of 450 CPU minutes and 80 minutes
but above the aim of 240 CPU minutes, so ci_cpu_minutes stands in `signoff/pending` with that
figure. signoff starts the runs in the order of the locked rows, so rx, iip3 and the four model runs
start once the 64 cal runs have been handed out, 33 to 34 minutes into the run, and rx and iip3 end
it 17 minutes later. The model bench adds 47 CPU minutes, nearly all of it its cg deck at each
corner, and ends within the tail of rx. The cal bench is still the largest share (136 minutes),
mostly its 100 ns receptions with the LO running.

What was done for the time since the first cut:
- The cal bench runs the search with cal_sar and the reception of rx_analog in separate decks that
  draw the same mismatch (draw_check_uv), so only the 1.6 us search carries the event-driven
  instance, and the search deck has a 4 ns step limit. Reception is 100 ns instead of 200 ns.
- The mixer's MIM array is 72 units of 30u x 75u instead of 180 of 30u x 30u, because each kit MIM
  device brings an internal node and a series resistor into the extracted netlist.
- The hold bench runs with a 4 ps step limit.
- rx reads its gain from two phase steps (0 and 180 degrees) instead of three, 550 ns of reception
  instead of 800 ns, which took it from 23.2 to 13.8 minutes at tt in one-off runs. rx starts after
  the 64 cal runs, so its length is most of the run's tail.
- The phase bench records 16 ns with a 5 ps step cap instead of 20 ns with 2 ps: 17 s a sample
  instead of 45 s in one-off runs, with each sample's I/Q error within 0.01 degree (two samples at
  tt). Over the 30 samples in CI the mean plus 3 sigma moved from 1.630 to 1.617 degrees.
- The configurations run side by side in `make test`.
