# Settled figures

This record is written by `make settle-records` (tools/settle_compare.py); edit those, not the record.

From commit 8c589c0, 2026-12-21: cg and cal as CI runs them, against cg with 1 us steps and cal with 400 ns of reception, at 928 MHz, the LNA, phase_gen and mixer extracted, the other blocks from their schematics, cg with no mismatch and cal at samples 1 to 4 of each corner.

| Bench | Run | Figure | CI | Long | CI - long | Asked |
|---|---|---|---|---|---|---|
| cg | ss_1v08_m40C_flo_928000000.0 | gain_db | 24.849 | 25.328 | -0.479 | outside 0.1 |
| cg | ss_1v08_m40C_flo_928000000.0 | sideband_db | 35.581 | 45.047 | -9.465 | reported |
| cg | tt_1v20_27C_flo_928000000.0 | gain_db | 26.656 | 26.786 | -0.130 | outside 0.1 |
| cg | tt_1v20_27C_flo_928000000.0 | sideband_db | 45.040 | 43.663 | +1.377 | reported |
| cal | ss_1v08_m40C_flo_928000000.0_sample_1 | offset_i_mv | 0.790 | 0.944 | -0.154 | within 0.3 |
| cal | ss_1v08_m40C_flo_928000000.0_sample_1 | offset_q_mv | -0.428 | -0.448 | +0.020 | within 0.3 |
| cal | ss_1v08_m40C_flo_928000000.0_sample_2 | offset_i_mv | 0.952 | 1.134 | -0.182 | within 0.3 |
| cal | ss_1v08_m40C_flo_928000000.0_sample_2 | offset_q_mv | 0.332 | 0.255 | +0.077 | within 0.3 |
| cal | ss_1v08_m40C_flo_928000000.0_sample_3 | offset_i_mv | 0.843 | 0.723 | +0.121 | within 0.3 |
| cal | ss_1v08_m40C_flo_928000000.0_sample_3 | offset_q_mv | 0.256 | -0.301 | +0.557 | outside 0.3 |
| cal | ss_1v08_m40C_flo_928000000.0_sample_4 | offset_i_mv | 1.544 | 1.782 | -0.238 | within 0.3 |
| cal | ss_1v08_m40C_flo_928000000.0_sample_4 | offset_q_mv | 0.296 | 0.275 | +0.020 | within 0.3 |
| cal | tt_1v20_27C_flo_928000000.0_sample_1 | offset_i_mv | -0.699 | -0.655 | -0.044 | within 0.3 |
| cal | tt_1v20_27C_flo_928000000.0_sample_1 | offset_q_mv | -0.388 | -0.351 | -0.037 | within 0.3 |
| cal | tt_1v20_27C_flo_928000000.0_sample_2 | offset_i_mv | -0.512 | -0.472 | -0.040 | within 0.3 |
| cal | tt_1v20_27C_flo_928000000.0_sample_2 | offset_q_mv | -0.335 | -0.225 | -0.110 | within 0.3 |
| cal | tt_1v20_27C_flo_928000000.0_sample_3 | offset_i_mv | 0.328 | 0.287 | +0.041 | within 0.3 |
| cal | tt_1v20_27C_flo_928000000.0_sample_3 | offset_q_mv | 0.391 | 0.451 | -0.060 | within 0.3 |
| cal | tt_1v20_27C_flo_928000000.0_sample_4 | offset_i_mv | 0.429 | 0.583 | -0.153 | within 0.3 |
| cal | tt_1v20_27C_flo_928000000.0_sample_4 | offset_q_mv | 0.091 | 0.202 | -0.112 | within 0.3 |
