# HOLD release over one CLK2X period

This record is written by `make hold-sweep` (tools/hold_sweep.py); edit those, not the record.

From the decks of `make hold-sweep` (tools/hold_sweep.py config) run by `signoff sim` with the same corners, frequency and -j 2 on commit a54cc6f, 2026-12-21, at 928 MHz. Each point is one extracted phase_gen with its extracted mixer and next-stage loads, as in the hold bench, with CLK2X at 1.856 GHz from 50 ohm. HOLD comes from sg13g2_buf_16 with its 36 fF route (spice/leemix.spice), whose input falls in a 100 ps ramp 20 ps later at each point. Each point is judged by meas/hold.py as the hold bench is: every phase high under HOLD, the pulses in order with widths of 20 to 30% from the second LO period, each phase low between its own pulses, and no two phases above mid-supply together.

## ss_1v08_m40C

| Buffer input falls, ps after CLK2X rises | Nearest CLK2X edge less HOLD fall at the pin, ps | First pulse | Pulses checked | Lowest phase under HOLD, VDD | Highest phase between pulses, VDD | Longest overlap, ps | Pulse width, % of period | Result |
|---|---|---|---|---|---|---|---|---|
| 0 | -134.3 | LO270 | 19 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 20 | 115.2 | LO270 | 19 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 40 | 95.3 | LO270 | 19 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 60 | 75.4 | LO270 | 19 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 80 | 55.7 | LO270 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 100 | 36.3 | LO270 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 120 | 16.9 | LO270 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 140 | -2.6 | LO270 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 160 | -22.6 | LO270 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 180 | -43.1 | LO270 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 200 | -63.5 | LO270 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 220 | -84.1 | LO270 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 240 | -104.4 | LO0 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 260 | -124.6 | LO270 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 280 | 124.7 | LO180 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 300 | 104.7 | LO180 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 320 | 84.7 | LO180 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 340 | 64.4 | LO180 | 18 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 360 | 43.9 | LO180 | 17 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 380 | 23.6 | LO180 | 17 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 400 | 3.4 | LO180 | 17 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 420 | -16.7 | LO180 | 17 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 440 | -36.6 | LO180 | 17 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 460 | -56.3 | LO180 | 17 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 480 | -76.0 | LO180 | 17 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 500 | -95.7 | LO270 | 17 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |
| 520 | -115.6 | LO270 | 17 | 1.0000 | 0.0049 | 0.0 | 23.1 to 24.3 | pass |

## ff_1v32_m40C

| Buffer input falls, ps after CLK2X rises | Nearest CLK2X edge less HOLD fall at the pin, ps | First pulse | Pulses checked | Lowest phase under HOLD, VDD | Highest phase between pulses, VDD | Longest overlap, ps | Pulse width, % of period | Result |
|---|---|---|---|---|---|---|---|---|
| 0 | -68.3 | LO270 | 19 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 20 | -88.2 | LO270 | 19 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 40 | -107.7 | LO270 | 19 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 60 | -127.5 | LO270 | 19 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 80 | 121.5 | LO270 | 19 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 100 | 101.2 | LO270 | 19 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 120 | 81.1 | LO270 | 19 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 140 | 61.2 | LO270 | 19 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 160 | 41.1 | LO270 | 18 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 180 | 21.0 | LO270 | 18 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 200 | 1.1 | LO270 | 18 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 220 | -18.9 | LO270 | 18 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 240 | -38.9 | LO270 | 18 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 260 | -59.0 | LO0 | 18 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 280 | -78.9 | LO180 | 18 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 300 | -99.2 | LO180 | 18 | 1.0000 | 0.0077 | 0.0 | 24.4 to 24.6 | pass |
| 320 | -119.4 | LO180 | 18 | 1.0000 | 0.0077 | 0.0 | 24.4 to 24.6 | pass |
| 340 | 130.1 | LO180 | 18 | 1.0000 | 0.0077 | 0.0 | 24.4 to 24.6 | pass |
| 360 | 110.3 | LO180 | 18 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 380 | 90.4 | LO180 | 18 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 400 | 70.5 | LO180 | 18 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 420 | 50.5 | LO180 | 17 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 440 | 30.5 | LO180 | 17 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 460 | 10.6 | LO180 | 17 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 480 | -9.4 | LO180 | 17 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 500 | -29.3 | LO180 | 17 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |
| 520 | -49.4 | LO180 | 17 | 1.0000 | 0.0076 | 0.0 | 24.4 to 24.6 | pass |

Points failing: 0 of 54.
