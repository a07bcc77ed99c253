* power_reset: supply power with RST_N held low, so the LO is held and the LNA is off, CLK2X running
.include spice/rx_analog.spice
.option reltol=1e-3

* SUPPLY AND PINS
* What cal_sar drives in reset: HOLD high, LNA off, CMP_CLK low, both DACs at code 32
VDD vdd 0 {vdd}
Vhold lo_hold 0 {vdd}
Ven lna_en 0 0
Vmid dac_mid 0 {vdd}

* LO CLOCK
Vclock clock_source 0 pulse(0 {vdd} 1n 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
Rclock clock_source clk2x 50

* DUT
xrx vdd 0 rfin clk2x lo_hold lna_en
+ dac_mid 0 0 0 0 0 dac_mid 0 0 0 0 0
+ 0 0 cmp_out outip outin outqp outqn 0 0 rx_analog
Rsource 0 block 50
Cblock block rfin 100p
Cload_ip outip 0 1p
Cload_in outin 0 1p
Cload_qp outqp 0 1p
Cload_qn outqn 0 1p

* 20 LO periods once the clock has settled
.save i(VDD)
.tran 5p 30n 0 10p
.meas tran supply_current avg i(VDD) from=5n to={5n + 20/flo}
.meas tran reset_mw param='-1e3 * supply_current * vdd'
.end
