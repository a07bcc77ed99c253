# Offset before and after trim

This note is written by `make trim-compare` (tools/cal_compare.py); edit those, not the note.

From the cal bench with a second reception at code 32, commit 8c589c0, 2026-12-21. Cells with a layout key in signoff/leemix.toml are simulated from their extracted layout, the others from their schematics. Each figure is the end of mean +/- 3 sigma farther from zero, over the samples of the corner.

| Corner | State | Channel | Samples | Code 32, mV | Codes found, mV |
|---|---|---|---|---|---|
| ff_1v32_m40C | held | I | 16 | -2.92 | 2.23 |
| ff_1v32_m40C | held | Q | 16 | 4.60 | 2.11 |
| ff_1v32_m40C | reception | I | 16 | -2.41 | 2.39 |
| ff_1v32_m40C | reception | Q | 16 | 3.47 | 1.74 |
| ss_1v08_85C | held | I | 16 | -2.65 | 1.74 |
| ss_1v08_85C | held | Q | 16 | 4.69 | 1.75 |
| ss_1v08_85C | reception | I | 16 | 2.00 | 2.00 |
| ss_1v08_85C | reception | Q | 16 | 2.95 | -1.25 |
| ss_1v08_m40C | held | I | 16 | -2.85 | 1.29 |
| ss_1v08_m40C | held | Q | 16 | 4.33 | 1.45 |
| ss_1v08_m40C | reception | I | 16 | 3.12 | 3.01 |
| ss_1v08_m40C | reception | Q | 16 | 2.90 | 1.88 |
| tt_1v20_27C | held | I | 16 | -2.83 | 2.06 |
| tt_1v20_27C | held | Q | 16 | 4.62 | 2.10 |
| tt_1v20_27C | reception | I | 16 | -2.07 | 1.77 |
| tt_1v20_27C | reception | Q | 16 | 3.16 | 1.54 |
