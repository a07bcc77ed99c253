* startup: bias, lna and both bb_amp after a 10 us supply ramp with no clocks
.param bias1=0 bias0=0
.include benches/startup.inc
.end
