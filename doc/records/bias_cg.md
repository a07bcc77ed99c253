# Conversion gain at BIAS 01 and 10

This record is written by `make bias-cg`; edit the Makefile, not the record.

From commit 8c589c0, 2026-12-21: the cg bench at 928 MHz with the BIAS pins tied to VDD or VSS, core extracted, the other blocks from their schematics. cg_bias_01 is BIAS1 low and BIAS0 high (+13%), cg_bias_10 the reverse (-13%).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cg_bias_01 | no limit | 25.344 | dB | ss_1v08_m40C bias0=1 bias1=0 flo=928000000.0 | 25.344 | 27.876 | measured on the schematic (stretch) |
| cg_bias_10 | no limit | 24.257 | dB | ss_1v08_m40C bias0=0 bias1=1 flo=928000000.0 | 24.257 | 26.988 | measured on the schematic (stretch) |
