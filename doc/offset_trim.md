# Offset before and after trim

This note is written by `make trim-compare` (tools/cal_compare.py); edit those, not the note.

From the cal bench with a second reception at code 32, commit b5db961, 2026-12-20. Cells with a layout key in signoff/leemix.toml are simulated from their extracted layout, the others from their schematics. Each figure is the end of mean +/- 3 sigma farther from zero, over the samples of the corner.

| Corner | State | Channel | Samples | Code 32, mV | Codes found, mV |
|---|---|---|---|---|---|
| ss_1v08_85C | held | I | 16 | 3.42 | 2.03 |
| ss_1v08_85C | held | Q | 16 | 3.81 | 1.82 |
| ss_1v08_85C | reception | I | 16 | -2.65 | -1.76 |
| ss_1v08_85C | reception | Q | 16 | -3.42 | -1.89 |
| tt_1v20_27C | held | I | 16 | 3.06 | 1.72 |
| tt_1v20_27C | held | Q | 16 | 3.63 | 1.90 |
| tt_1v20_27C | reception | I | 16 | 2.84 | 2.67 |
| tt_1v20_27C | reception | Q | 16 | -4.33 | -2.57 |
