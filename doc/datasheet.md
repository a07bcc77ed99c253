# Leemix datasheet

Leemix is the 863 to 928 MHz zero-IF quadrature receiver front end described in the README. Every
figure here comes from the first cut's schematics (no layout exists yet), in the signoff run whose
full table is in the README. Noise figures are estimates from .noise, because ngspice has no
periodic noise analysis.

## Main figures

| Row | Specification | tt_1v20_27C | Worst corner |
|---|---|---|---|
| Conversion gain, 928 MHz | at least 18 dB | 25.9 dB | 7.5 dB at ss_1v08_85C (missed) |
| Wanted over image sideband | at least 20 dB | 42.3 dB | 25.8 dB at ss_1v08_85C |
| Rejection at 20 MHz offset | at least 15 dB | 20.7 dB | tt only |
| DSB noise figure, 10 kHz to 500 kHz channel | at most 8 dB | 5.2 dB | 6.9 dB at ss_1v08_85C |
| I/Q phase error, mean plus 3 sigma of 30 samples | within 2 degrees | 1.40 degrees | tt only |
| Offset after calibration, mean plus 3 sigma of 16 samples | within 15 mV | 6.2 mV (I), 8.3 mV (Q) | 9.4 mV (Q) at ss_1v08_85C |
| Calibration clocks | at most 16 | 15 | 15 in every sample |
| Supply power, LO at 928 MHz | at most 14 mW | 10.9 mW | tt only |
| Out-of-band IIP3, tones at 20 and 39 MHz offset | at least -10 dBm (stretch) | 2.2 dBm | tt only |

## Waveforms

The cg bench at tt and 928 MHz steps a 0.5 mV tone at the LO through 0, 90 and 180 degrees. The three
settled outputs give the offset, the wanted part and the image part of I + jQ.

![I and Q through the three phase steps](img/cg_steps.png)

The phase bench drives the mixer from phase_gen with CLK2X at 1.856 GHz. The last two LO periods of
mismatch sample 1 at tt are shown at the switch gates.

![The four LO phases](img/lo_phases.png)

The cal bench runs leemix from reset. After the two synchroniser clocks the I channel is searched
from MSB to LSB, then Q, and DONE rises on the 15th CALCLK edge, when CLK2X starts. The trace is
mismatch sample 1 at tt. The spikes at each strobe are the comparator's kickback through cal_mux.

![Calibration search, release and reception](img/calibration.png)

The plots are drawn by `doc/plots.py` from the records of that signoff run.
