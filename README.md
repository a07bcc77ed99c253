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

RESULTS_TABLE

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
| doc/ | Datasheet and its plots (drawn by doc/plots.py), design review, design failures |
| tools/ | The schematic drawer and the CPU table of a signoff run |

## Benches and CPU

CPU_TABLE
