* startup_codes: bias, lna and both bb_amp after a 10 us supply ramp at each BIAS code
.include benches/startup.inc
.end
