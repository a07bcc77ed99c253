# Crossing corners

This note is written by tools/crossings.py from the run named below; edit the tool, not the note.

From `make crossings` on commit dacebba, 2026-12-20, with the drawn core extracted. That commit's phase_gen layout had its LO180 and LO270 chains 13 ps late (Design failures, "Reception offset of 4 to 5 mV on I from the first phase_gen layout"), which the reception offsets of the cal rows here still show. Commit b5db961 aligned the drivers, and this run was not repeated after it.

Each figure is one run at the corner with no mismatch, from the schematics or, for cells with a layout, from the extracted layout. A range is the spread over the values that the row printed there. The whole-chain cg bench runs at the four hot crossings only, where the first cut lost its common mode.

| Row | Unit | ff_1v08_85C_rwcs | ff_1v32_85C_rwcs | ff_1v08_85C_rbcs | ss_1v08_85C_rwcs | ss_1v32_m40C_rwcs | ff_1v32_m40C_rwcs | ss_1v08_m40C_rbcs |
|---|---|---|---|---|---|---|---|---|
| conversion_gain | dB | 25.74 | 27.48 | 24.85 | 23.57 | not run | not run | not run |
| quadrature | dB | 29.57 | 32.82 | 32.6 | 39.48 | not run | not run | not run |
| noise_figure | dB | 5.829 | 5.234 | 6.245 | 6.536 | 4.582 | 4.238 | 5.417 |
| iq_phase_error | deg | 0.4438 | 0.302 | 0.4436 | 0.2921 | 0.2474 | 0.2756 | -0.1738 |
| calibration_clocks | cycles | 15 | 15 | 15 | 15 | 15 | 15 | 15 |
| offset_i | mV | 2.982 | 3.745 | 3.005 | 2.135 | 4.851 | 1.961 | 2.426 |
| offset_q | mV | -0.2538 | -2.73 | -0.156 | -0.4129 | -4.657 | -3.236 | -0.5011 |
| bb_loop_phase_margin | deg | 68.86 | 65.89 | 68.37 | 70.1 | 66.49 | 65.18 | 65.09 |
| bb_cmfb_phase_margin | deg | 62.83 | 62.56 | 61.75 | 58.67 | 59.33 | 60.73 | 53.37 |
| lna_loop_phase_margin | deg | 129.6 | 132.4 | 137.1 | 127 | 128.5 | 131.1 | 133.6 |
| bias_start_up |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lna_start_up |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bb_cm_start_up | mV | 8.646 | 3.9 | 36.89 | 6.214 | 16.5 | 11.16 | 16.84 |
