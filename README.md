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
| `make rx` | The main job at tt_1v20_27C (CORNER=... for another): reset, calibration by cal_sar, release and the stepped tone on the whole IP. It took 16 minutes on one core at tt in a one-off run on a fresh clone of 3480038. It reports the simulated time every half minute and ends with the conversion gain and a plot of I and Q in build/rx/rx.png |
| `make test` | What CI runs: builds everything (netlists, the logic and the GDS of the drawn cells), checks the generated schematics against their device lists, runs the measurement tests and `signoff run` on each configuration in signoff/ side by side, about 55 minutes on 8 cores |

The Makefile names a missing PDK_ROOT, tool or Python module in one line before it starts.
The project needs these tools, all on the chip machine image: `signoff` (the sign-off command),
ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog 13, Verilator 5, a C++ compiler,
OpenROAD and Yosys with OpenROAD-flow-scripts, KLayout's Python module with the PDK's PCell
library, the IHP SG13G2 PDK, GNU make and Python 3 with numpy and pytest (matplotlib for the plots
of `make rx` and doc/plots.py). `.ci/run` installs the Python packages and checks for the rest.

## Results

The figures below come from one clean-clone run of `.ci/run` on commit adb41a6 (2026-12-21), with
`signoff run signoff/leemix.toml` and the other configurations beside it. The cells and benches
are those of 8c589c0; the later commits changed records, documents and a record's make target.
The cal search deck integrates with Gear's method, and every cal run completed. The LNA, the phase
generator and the mixer are simulated from their extracted layouts, with capacitance only,
wherever a bench uses them, and every other block, bb_amp among them, from its schematic. signoff
marks a row "on the schematic" when any block of its bench is a schematic. The model rows come from
the real-number model with its parameters from block simulations at the corner, and the logic rows
from cal_sar's RTL in Icarus and Verilator and from its routed layout. Noise figures are estimates
from .noise, because ngspice has no periodic noise analysis. The datasheet (doc/datasheet.md) gives
every row at every corner from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reset, calibration and reception in one run: conversion gain after calibration | at least 18 | 26.64 | dB | tt_1v20_27C flo=928000000.0 | 26.64 | 26.64 | met on the schematic |
| Wanted over image sideband of I + jQ for a tone at the LO | at least 20 | 34.108 | dB | ss_1v08_m40C flo=863000000.0 | 34.108 | 46.64 | met on the schematic |
| Out-of-band IIP3, tones at 20 and 39 MHz above the LO, referred to the RFIN pin voltage as power into 50 ohm | at least -10 | 1.0419 | dBm | tt_1v20_27C flo=928000000.0 | 1.0419 | 1.0419 | met on the schematic (stretch) |
| Real-number model minus transistors, conversion gain at the same corner | at least -1, at most 1 | 0.42639 | dB | ff_1v32_m40C flo=928000000.0 | 0.29754 | 0.42639 | met on the schematic |
| Conversion gain, tone at the LO, RSS of I and Q, phase generator and mixer extracted | at least 18 | 24.849 | dB | ss_1v08_m40C flo=928000000.0 | 24.849 | 27.473 | met on the schematic |
| Gain at the LO over gain at 20 MHz offset | at least 15 | 20.1 | dB | tt_1v20_27C flo=928000000.0 | 20.1 | 20.1 | met on the schematic |
| DSB noise figure, estimate from .noise of LNA and baseband amplifier with 25% folding | at most 8 | 6.6489 | dB | ss_1v08_85C flo=928000000.0 | 4.4402 | 6.6489 | met on the schematic |
| I/Q phase error from the LO pulse centres, the mean of each pulse's rising and falling edges, at 928 MHz, mean +/- 3 sigma, extracted | at least -2, at most 2 | -0.79932 | deg | tt_1v20_27C flo=928000000.0, 3sigma of 30 samples | -0.79932 | 0.60588 | met |
| I differential output offset in reception after calibration, mean +/- 3 sigma | at least -15, at most 15 | 3.0067 | mV | ss_1v08_m40C, 3sigma of 16 samples | -1.8801 | 3.0067 | met on the schematic |
| Q differential output offset in reception after calibration, mean +/- 3 sigma | at least -15, at most 15 | 1.8834 | mV | ss_1v08_m40C, 3sigma of 16 samples | -1.6444 | 1.8834 | met on the schematic |
| Calibration clocks from reset release to done, every sample | at most 16 | 15 | cycles | tt_1v20_27C sample 1 | 15 | 15 | met on the schematic |
| Supply power with the LO running at 928 MHz | at most 14 | 12.791 | mW | tt_1v20_27C flo=928000000.0 | 12.791 | 12.791 | met on the schematic |
| I differential output offset before trim, calibration state at code 32, mean +/- 3 sigma | no limit | -2.8304 | mV | tt_1v20_27C, 3sigma of 16 samples | -2.9224 | 2.4983 | measured on the schematic (stretch) |
| Q differential output offset before trim, calibration state at code 32, mean +/- 3 sigma | no limit | -3.6012 | mV | tt_1v20_27C, 3sigma of 16 samples | -3.603 | 4.6874 | measured on the schematic (stretch) |
| Baseband amplifier differential loop phase margin | at least 45 | 63.131 | deg | ff_1v32_m40C | 63.131 | 72.367 | met on the schematic |
| Baseband amplifier common-mode loop phase margin | at least 45 | 57.811 | deg | ss_1v08_85C | 57.811 | 60.932 | met on the schematic |
| LNA shunt-feedback loop phase margin | at least 45 | 133.06 | deg | ss_1v08_m40C | 133.06 | 147.26 | met on the schematic |
| Bias reference current after a slow supply ramp, over its nominal value | at least 0.5 | 1 |  | tt_1v20_27C | 1 | 1 | met on the schematic |
| LNA supply current after a slow supply ramp, over its nominal value | at least 0.5 | 1 |  | tt_1v20_27C | 1 | 1 | met on the schematic |
| Largest distance of either amplifier's output common mode from VCM after a slow supply ramp | at most 50 | 7.9054 | mV | ss_1v08_85C | 0.20744 | 7.9054 | met on the schematic |
| Self-checking calibration-logic bench failures | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met |
| Detailed-route violations of the calibration logic | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 28.933 | ns | tt_1v20_27C | 28.933 | 28.933 | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1242 | ns | tt_1v20_27C | 0.1242 | 0.1242 | met |
| S11 at RFIN with the board's DC block, from the RFIN phasor and the source current of the cg run | at most -10 | -12.723 | dB | ss_1v08_m40C flo=928000000.0 | -16.472 | -12.723 | met on the schematic |
| I differential output offset with the LO held at the codes found, mean +/- 3 sigma | at least -3, at most 3 | 2.2279 | mV | ff_1v32_m40C, 3sigma of 16 samples | -1.5427 | 2.2279 | met on the schematic |
| Q differential output offset with the LO held at the codes found, mean +/- 3 sigma | at least -3, at most 3 | 2.1065 | mV | ff_1v32_m40C, 3sigma of 16 samples | -1.4543 | 2.1065 | met on the schematic |
| I/Q phase error from the LO pulse centres at 928 MHz at the slow, cold corner, mean +/- 3 sigma, extracted | at least -2, at most 2 | -1.46 | deg | ss_1v08_m40C flo=928000000.0, 3sigma of 30 samples | -1.46 | 0.82639 | met |
| LO180 after LO0 or LO270 after LO90 less 180 degrees, the worse pair, mean +/- 3 sigma, extracted | at least -2, at most 2 | 1.7064 | deg | tt_1v20_27C flo=928000000.0, 3sigma of 30 samples | -0.51845 | 1.7064 | met |
| Bias reference current after a slow supply ramp, over its nominal value, at each BIAS code | at least 0.5 | 1 |  | tt_1v20_27C bias0=0 bias1=0 | 1 | 1 | met on the schematic |
| LNA supply current after a slow supply ramp, over its nominal value, at each BIAS code | at least 0.5 | 1 |  | tt_1v20_27C bias0=0 bias1=0 | 1 | 1 | met on the schematic |
| Largest distance of either amplifier's output common mode from VCM after a slow supply ramp, at each BIAS code | at most 50 | 12.643 | mV | ss_1v08_85C bias0=1 bias1=0 | 0.20744 | 12.643 | met on the schematic |
| Outputs of the routed logic over the 0.1 ns edge that sized their buffers, into the pin and route loads of constraint.sdc, at the worse of slow and fast | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met |
| Supply power with the LO running at 928 MHz, at every corner | no limit | 12.791 | mW | tt_1v20_27C flo=928000000.0 | 7.3673 | 15.547 | measured on the schematic (stretch) |
| Supply power with RST_N held low and CLK2X running at 1.856 GHz | no limit | 5.7791 | mW | tt_1v20_27C flo=928000000.0 | 3.4714 | 7.4581 | measured on the schematic (stretch) |
| Charge drawn by CLK2X on a rising edge over VDD, phase generator extracted | no limit | 38.652 | fF | tt_1v20_27C flo=928000000.0 | 35.697 | 40.372 | measured (stretch) |
| LNA bias current at BIAS 01 over its value at 00 | at least 1.1, at most 1.16 | 1.1387 |  | ss_1v08_m40C | 1.1342 | 1.1387 | met on the schematic |
| LNA bias current at BIAS 10 over its value at 00 | at least 0.84, at most 0.9 | 0.86016 |  | ss_1v08_m40C | 0.86016 | 0.86399 | met on the schematic |
| LNA bias current at BIAS 11 over its value at 00 | at least 0.98, at most 1.02 | 1 |  | tt_1v20_27C | 1 | 1 | met on the schematic |
| Mixer RF input impedance at 20 MHz offset, with the baseband amplifiers attached | at most 60 | 44.391 | ohm | tt_1v20_27C flo=928000000.0 | 44.391 | 44.391 | met on the schematic |
| Phases high under HOLD with CLK2X running, then order and width of the pulses after HOLD falls near a CLK2X edge | at most 0 | 0 |  | tt_1v20_27C flo=928000000.0 | 0 | 0 | met |
| DSB noise figure at 10 kHz, the low edge of the channel, estimate from .noise | at most 8 | 11.505 | dB | ss_1v08_85C flo=928000000.0 | 7.8091 | 11.505 | missed on the schematic (stretch) |
| Self-checking calibration-logic bench failures in Verilator | at most 0 | 0 |  | tt_1v20_27C | 0 | 0 | met |
| Conversion gain of the real-number model, with its parameters from block simulations | at least 18 | 27.031 | dB | tt_1v20_27C flo=928000000.0 | 27.031 | 27.031 | met on the schematic |

Every row of the specification measured in that run is met at every corner. phase_gen was resized
for matching at the slow, cold corner: the I/Q error over 30 samples at ss_1v08_m40C is within
-1.46 degrees at mean minus 3 sigma (-2.89 before), the worse pair's spacing at tt within 1.71
degrees, and the sideband ratio's worst corner rose from 30.5 to 34.1 dB. The chain's power at tt
rose from 11.51 to 12.79 mW, most of it in phase_gen. bb_amp's common-mode loop now holds the
output common mode within 12.6 mV of VCM at every BIAS code and corner, and within 12.0 mV at the
crossings (bb_amp from its schematic, LNA and mixer extracted).

leemix ends SIGNOFF OPEN in that run, with only the listed fault miss below open. What is open is
in `signoff/pending`, each with its figure:
- The planted fault lna_rf_fifth_model is a listed miss: the LNA's feedback resistor at a fifth of
  its value moves the model's own gain but still meets 18 dB. The same patch fails noise_figure at
  every corner, where its other entry is caught.
- The reception offset and cg's steps are not yet read settled, the logic's route loads are
  estimates, bb_amp's layout is not in the chain, the complement path of the splitter still has a
  TG where the true path has an inverter, and CI took 736 CPU minutes in that run.

lna, bb_amp, mixer, phase_gen and crossings end SIGNOFF PASS. The SAR fault fails sar_bench in
Icarus and in Verilator, the LO90/LO270 swap fails phase_gen's I/Q row, the mixer's gate strap
fails LVS, and the LNA's resistor fault fails the LNA's own S11 row.

`signoff run signoff/leemix.toml` is the sign-off of the whole IP. signoff/lna.toml,
signoff/phase_gen.toml, signoff/mixer.toml and signoff/bb_amp.toml sign off the drawn cells (DRC,
LVS, extraction and one row on each cell alone, with a planted fault where one applies), and
signoff/crossings.toml holds the short rows at the crossing corners. The last line of each run is
the verdict, and only SIGNOFF PASS is signed off.

## Records outside CI

Longer records run outside CI, and each writes a note that names the commit it ran:

| Command | What it does |
|---|---|
| `make crossings` | cg at the hot crossings and the phase, cal, nf, stab and startup benches at seven crossings of process, supply, temperature and passives, with no mismatch. Writes doc/crossings.md |
| `make trim-compare` | The cal bench at the four corners with a second reception at code 32, so that code 32 and the codes found are compared in both states. Writes doc/offset_trim.md |
| `make settle-records` | cg and cal as CI runs them beside the same benches with 1 us steps and 400 ns of reception, at tt_1v20_27C and ss_1v08_m40C, cg with no mismatch and cal with 4 samples. Writes doc/records/settling.md (`make settle-report` rewrites it from the runs) |
| `make bias-cg` | cg at BIAS 01 and 10 at ss_1v08_m40C and ff_1v32_m40C. Writes doc/records/bias_cg.md |
| `make layout-images` | The pictures of the drawn cells in doc/img |
| `make model-calibration` | The model's calibration over 1,000 random offsets at tt, with the parameters of the model bench's block simulations. Writes doc/records/model_calibration.md and .csv |
| `make model-response` | The model's gain against the offset of the tone from the LO, 100 kHz to 60 MHz, at tt. Writes doc/records/model_response.md and .csv |
| `make power-blocks` | The power deck at tt with one supply source for each block. Writes doc/records/power_blocks.md |
| `make logic-loads` | The input capacitance of each logic pin of rx_analog at tt, lna and phase_gen extracted, as charge over VDD on both edges. Its figures set the pin column of the load table in spice/leemix.spice and the flow's set_load |
| `make hold-sweep` | The hold bench's release swept over one CLK2X period in 20 ps steps at ss_1v08_m40C and ff_1v32_m40C, HOLD driven through its output buffer. Writes doc/records/hold_sweep.md |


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

Each run is one ngspice thread. The run minutes below come from the same run as the results, as
the time from each run's deck being written to its last log line (`tools/bench_cpu.py`). They are
wall minutes of runs that shared the 8 cores with up to seven other runs and the small
configurations, not CPU time; on this machine eight ngspice runs side by side each took about 10%
longer than one alone (a one-off check on a 60 ns slice of cg). The CPU time of the whole run is
the `/usr/bin/time` figure below.

| Bench | Runs | Run minutes | Longest run, minutes |
|---|---|---|---|
| cal | 64 | 286.6 | 6.1 |
| cg | 8 | 201.1 | 33.2 |
| model | 4 | 64.3 | 21.3 |
| rej | 1 | 38.1 | 38.1 |
| rx | 1 | 37.7 | 37.7 |
| phase | 60 | 35.3 | 0.7 |
| iip3 | 1 | 30.7 | 30.7 |
| npath | 1 | 14.9 | 14.9 |
| hold | 4 | 14.4 | 3.9 |
| power | 4 | 8.7 | 2.3 |
| power_reset | 4 | 5.1 | 1.4 |
| startup_codes | 16 | 3.5 | 0.3 |
| sar_flow | 1 | 1.8 | 1.8 |
| clk_input | 4 | 1.3 | 0.4 |
| startup | 4 | 0.8 | 0.2 |
| model_gain | 1 | 0.6 | 0.6 |
| sar_bench_verilator | 1 | 0.6 | 0.6 |
| nf | 4 | 0.3 | 0.1 |
| sar_bench | 1 | 0.2 | 0.2 |
| stab | 4 | 0.2 | 0.1 |
| bias | 4 | 0.0 | 0.0 |
| sar_reset | 1 | 0.0 | 0.0 |
| all | 193 | 746.4 | |

| Bench | Simulated time a run |
|---|---|
| cg | 0.8 us with the LO running |
| rej | 1.3 us with the LO running |
| iip3 | 1.1 us |
| rx | 1.6 us of calibration with CLK2X stopped, then 0.55 us with it (two phase steps) |
| cal | search: 1.62 us of leemix with the LO held; reception: 3 ns held at code 32, then 27 ns held (the LNA on from 2 ns) and 100 ns of rx_analog with the LO running, both without event-driven instances |
| hold | 10 ns, six phase_gen and mixer pairs |
| power, power_reset | 50 ns and 30 ns |
| npath | 0.6 us (phase_gen, mixer and both amplifiers) |
| phase, clk_input | 16 ns and 8 ns (phase_gen and mixer) |
| nf, stab, bias | AC, noise and operating-point analyses, no transient |
| startup, startup_codes | 11 us with no clock |
| model | block simulations (AC, operating points and 20 LO periods of the LNA alone), the model in Icarus, and the cg deck with two phase steps (0.6 us with the LO running) |
| model_gain | the same without the cg deck |
| sar_bench, sar_bench_verilator, sar_reset | Icarus and Verilator: 4.4 us of cal_sar with seven instances of the model; Icarus: 0.65 us of cal_sar alone |
| sar_flow | the OpenROAD flow on cal_sar with 2 cores, then one OpenSTA session for each corner |

The whole of `.ci/run` on commit adb41a6 took 108.5 minutes on 8 cores (13:52 to 15:41 UTC,
2026-12-21), and `/usr/bin/time` around it counted 736 CPU minutes (43,924 s user and 232 s system,
every configuration, the build and the tests). For about its first 10 minutes it shared the cores
with the last runs of the records on 8c589c0. The run of 3f55d3e, with the same benches and nothing
beside it, took 537 CPU minutes and 76.9 minutes, and the landing run of 8c589c0 took 91 minutes.
All are within the 120 minutes that CI allows but above the 330 CPU minutes and 50 minutes aimed
at in this round and the aim of 240, so ci_cpu_minutes stands in `signoff/pending`. The run
minutes in the table above are wall minutes of runs and rose with the machine's load.

What was done for the time since the first cut:
- The cal bench runs the search with cal_sar and the reception of rx_analog in separate decks that
  draw the same mismatch (draw_check_uv), so only the 1.6 us search carries the event-driven
  instance, and the search deck has a 4 ns step limit. Reception is 100 ns instead of 200 ns.
- The mixer's MIM array is 72 units of 30u x 75u instead of 180 of 30u x 30u, because each kit MIM
  device brings an internal node and a series resistor into the extracted netlist.
- The hold bench runs with a 4 ps step limit.
- rx and the model bench's transistor run read their gain from two phase steps (0 and 180 degrees)
  instead of three.
- The phase bench records 16 ns with a 5 ps step cap instead of 20 ns with 2 ps.
- The configurations run side by side in `make test`.

Tried for the time and not taken (one-off runs of commit 8c589c0's decks at tt_1v20_27C and
928 MHz, LNA, phase_gen and mixer extracted; iteration counts from ngspice's rusage, since the CPU
seconds of runs that shared the cores are not comparable):
- A looser time-step tolerance. With trtol 14 and 20 in place of 7, cg took 205,461 and 177,505
  iterations against 256,022, and read its gain within 0.015 dB (26.642 and 26.650 dB against
  26.656 dB), but the sideband ratio read 35.6 and 46.0 dB against 45.0 dB, and with trtol 14 the
  reception offsets of cal samples 1 to 4 moved by up to 0.24 mV.
- CLK2X as a B source drawing the same 30 ps trapezoid as the pulse source, without the pulse
  source's four breakpoints a period. On 40 ns of cg the accepted time points fell from 2,391 to
  1,331 and the iterations from 11,989 to 8,473, and the whole cg run took 177,690 iterations.
  But its gain read 26.86 dB against 26.66 dB, and the reception offset of cal sample 3 read
  -0.18 and 0.83 mV (I and Q) against 0.33 and 0.39 mV with the pulse source. The same reception
  at reltol 1e-4 read 0.37 and 0.38 mV with the pulse source and 0.40 and 0.40 mV with the B
  source, so the breakpoints carry the accuracy at the edges, and the CI deck's reception offset
  there is within 0.05 mV of the tighter run.
- Tanh-shaped clock edges of 29 ps from 10 to 90%: as fast, but it is another waveform, and it
  moved the gain by 0.14 dB.
- phase_gen's NMOS fingers up to 4 um (282 extracted devices to 229, signoff/phase_gen.toml on the
  changed layout): the splitter's skew moved to 1.7 to 4.9 ps at the row's three corners (4.9 ps at
  ss_1v08_m40C) against at most 1 ps, and 3-finger widths fell off the 5 nm grid (DRC).
