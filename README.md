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

@RESULTS@

## Running it

Two commands cover normal use:

| Command | What it does |
|---|---|
| `make rx` | The main job: the rx bench at typical, reset, calibration by cal_sar, release and the stepped tone, printing the conversion gain |
| `make test` | What CI runs: builds everything (netlists, the logic and the GDS of the drawn core), checks the schematics against their device lists, runs the measurement tests and `signoff run` on each configuration in signoff/ side by side |

Longer records run outside CI, and each writes a note that names the commit it ran:

| Command | What it does |
|---|---|
| `make crossings` | cg at the hot crossings and the phase, cal, nf, stab and startup benches at seven crossings of process, supply, temperature and passives, with no mismatch. Writes doc/crossings.md |
| `make trim-compare` | The cal bench at tt_1v20_27C and ss_1v08_85C with a second reception at code 32, so that code 32 and the codes found are compared in both states. Writes doc/offset_trim.md |
| `make layout-images` | The pictures of the drawn cells in doc/img |

The project needs these tools, all on the chip machine image: `signoff` (the sign-off command),
ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog 13, KLayout's Python module (in
`$PYTHON_EXE`) with the PDK's PCell library, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make and
Python 3 with numpy and pytest. `.ci/run` installs the Python packages and checks for the rest.
doc/plots.py also needs matplotlib.

`signoff run signoff/leemix.toml` is the sign-off of the whole IP. signoff/phase_gen.toml and
signoff/mixer.toml sign off the drawn core (DRC, LVS, extraction, one row on each cell and its
planted fault), and signoff/crossings.toml holds the short rows at the crossing corners. The last
line of each run is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met
yet, and every part not built yet, stands in `signoff/pending` with its reason and measured figure.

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
| layout/ | KLayout scripts that draw phase_gen and mixer from the PDK's PCells |
| spice/ | rx_analog (all analog blocks) and leemix (rx_analog with cal_sar through d_cosim) |
| rtl/ | cal_sar, the calibration logic |
| benches/ | ngspice testbenches, one per bench of signoff/leemix.toml |
| meas/ | Measurements that the benches run on ngspice's output, with tests in tests/ |
| signoff/ | The configurations, the locked limits and the pending list |
| doc/ | Datasheet and its plots (drawn by doc/plots.py), design notes, design review, design failures, the crossing and trim notes |
| tools/ | The schematic drawer, the CPU table of a signoff run, the crossing and trim-compare tools and the layout pictures |
| tests/ | Tests of the measurements and tools, and the planted faults in tests/faults/ |

## Benches and CPU

@CPU@
