* rx_analog in reception: LO running from a 50 ohm clock, DACs at mid code, ADC loads
.include spice/rx_analog.spice
.option reltol=1e-3

* SUPPLY AND STATIC PINS
VDD vdd 0 {vdd}
Vhold lo_hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Ven lna_en 0 {vdd}
Vmid dac_mid 0 {vdd}

* LO CLOCK
* Rail to rail behind 50 ohm with 30 ps edges, started once HOLD has set the divider
Vclock clock_source 0 pulse(0 {vdd} 3n 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
Rclock clock_source clk2x 50

* DUT
xrx vdd 0 rfin clk2x lo_hold lna_en
+ dac_mid 0 0 0 0 0 dac_mid 0 0 0 0 0
+ 0 0 cmp_out outip outin outqp outqn 0 0 rx_analog

* ADC LOAD
Cload_ip outip 0 1p
Cload_in outin 0 1p
Cload_qp outqp 0 1p
Cload_qn outqn 0 1p
