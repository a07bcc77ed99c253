# HOLD release over one CLK2X period

This record is written by `make hold-sweep` (tools/hold_sweep.py); edit those, not the record.

From `make hold-sweep` on commit 5b34a7e, 2026-12-21, at 928 MHz. Each point is one extracted phase_gen with its extracted mixer and next-stage loads, as in the hold bench, with CLK2X at 1.856 GHz from 50 ohm. HOLD comes from sg13g2_buf_16 with its 36 fF route (spice/leemix.spice), whose input falls in a 100 ps ramp 20 ps later at each point. Each point is judged by meas/hold.py as the hold bench is: every phase high under HOLD, the pulses in order with widths of 20 to 30% from the second LO period, each phase low between its own pulses, and no two phases above mid-supply together.

## ss_1v08_m40C

| Buffer input falls, ps after CLK2X rises | Nearest CLK2X edge less HOLD fall at the pin, ps | First pulse | Pulses checked | Lowest phase under HOLD, VDD | Highest phase between pulses, VDD | Longest overlap, ps | Pulse width, % of period | Result |
|---|---|---|---|---|---|---|---|---|
| 0 | -128.0 | LO180 | 18 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 20 | 121.6 | LO270 | 18 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 40 | 101.8 | LO270 | 18 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 60 | 82.0 | LO270 | 18 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 80 | 62.1 | LO270 | 18 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 100 | 42.3 | LO270 | 18 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 120 | 22.3 | LO270 | 18 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 140 | 2.5 | LO270 | 18 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 160 | -17.1 | LO270 | 18 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 180 | -36.6 | LO270 | 18 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 200 | -56.2 | LO270 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 220 | -76.0 | LO270 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 240 | -96.0 | LO270 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 260 | -116.3 | LO270 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 280 | 132.7 | LO270 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 24.0 | pass |
| 300 | 112.3 | LO270 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 320 | 92.0 | LO180 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 340 | 71.9 | LO180 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 360 | 51.9 | LO180 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 380 | 31.8 | LO180 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 400 | 11.6 | LO180 | 17 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 420 | -8.8 | LO180 | 17 | 1.0000 | 0.0059 | 0.0 | 21.7 to 23.6 | pass |
| 440 | -29.1 | LO180 | 17 | 1.0000 | 0.0059 | 0.0 | 21.7 to 23.6 | pass |
| 460 | -49.3 | LO180 | 17 | 1.0000 | 0.0059 | 0.0 | 21.7 to 23.6 | pass |
| 480 | -69.4 | LO180 | 16 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 500 | -89.4 | LO180 | 16 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |
| 520 | -109.3 | LO180 | 16 | 1.0000 | 0.0059 | 0.0 | 21.8 to 23.6 | pass |

## ff_1v32_m40C

| Buffer input falls, ps after CLK2X rises | Nearest CLK2X edge less HOLD fall at the pin, ps | First pulse | Pulses checked | Lowest phase under HOLD, VDD | Highest phase between pulses, VDD | Longest overlap, ps | Pulse width, % of period | Result |
|---|---|---|---|---|---|---|---|---|
| 0 | -64.7 | LO180 | 19 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 20 | -84.7 | LO270 | 19 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 40 | -104.6 | LO270 | 19 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 60 | -124.4 | LO270 | 19 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 80 | 125.3 | LO270 | 19 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 100 | 105.2 | LO270 | 19 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 120 | 85.0 | LO270 | 19 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 140 | 64.8 | LO270 | 19 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 160 | 44.7 | LO270 | 19 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 180 | 24.7 | LO270 | 19 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 200 | 4.7 | LO270 | 18 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 220 | -15.3 | LO270 | 18 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 240 | -35.3 | LO270 | 18 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 260 | -55.4 | LO270 | 18 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 280 | -75.4 | LO0 | 18 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 300 | -95.3 | LO180 | 18 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |
| 320 | -115.4 | LO180 | 18 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 340 | 133.7 | LO180 | 18 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 360 | 113.7 | LO180 | 18 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 380 | 93.8 | LO180 | 18 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 400 | 73.9 | LO180 | 18 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 420 | 54.0 | LO180 | 18 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 440 | 34.0 | LO180 | 18 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 460 | 14.1 | LO180 | 17 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 480 | -5.8 | LO180 | 17 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 500 | -25.8 | LO180 | 17 | 1.0000 | 0.0069 | 0.0 | 24.1 to 24.9 | pass |
| 520 | -45.9 | LO180 | 17 | 1.0000 | 0.0068 | 0.0 | 24.1 to 24.9 | pass |

Points failing: 0 of 54.
