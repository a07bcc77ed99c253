* cal_reception: rx_analog at fixed DAC codes, held, then released with the LO at flo, the LNA on and RFIN terminated
* The codes, SEL_Q, release and flo come as .param lines ahead of this body, and the stop time and record name are filled in.
.option reltol=1e-3

* SUPPLY AND PINS
* The LNA turns on at 2 ns, 25 ns before HOLD falls and CLK2X starts. On the chip the three change
* together at DONE, but the LNA's own start-up then rings through the N-path for some 300 ns, which
* the 100 ns reception cannot wait for (one-off 400 ns runs of two samples at tt).
VDD vdd 0 {vdd}
Vhold lo_hold 0 pwl(0 {vdd} 27n {vdd} 27.1n {vdd*(1-release)})
Ven lna_en 0 pwl(0 0 2n 0 2.1n {vdd*release})
Vsel sel_q 0 {vdd*select_q}
Vclock clock_source 0 pulse(0 {vdd*release} 27n 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
Rclock clock_source clk2x 50

* CODES
Vi5 dac_i5 0 {vdd*floor(code_i/32)}
Vi4 dac_i4 0 {vdd*(floor(code_i/16) - 2*floor(code_i/32))}
Vi3 dac_i3 0 {vdd*(floor(code_i/8) - 2*floor(code_i/16))}
Vi2 dac_i2 0 {vdd*(floor(code_i/4) - 2*floor(code_i/8))}
Vi1 dac_i1 0 {vdd*(floor(code_i/2) - 2*floor(code_i/4))}
Vi0 dac_i0 0 {vdd*(code_i - 2*floor(code_i/2))}
Vq5 dac_q5 0 {vdd*floor(code_q/32)}
Vq4 dac_q4 0 {vdd*(floor(code_q/16) - 2*floor(code_q/32))}
Vq3 dac_q3 0 {vdd*(floor(code_q/8) - 2*floor(code_q/16))}
Vq2 dac_q2 0 {vdd*(floor(code_q/4) - 2*floor(code_q/8))}
Vq1 dac_q1 0 {vdd*(floor(code_q/2) - 2*floor(code_q/4))}
Vq0 dac_q0 0 {vdd*(code_q - 2*floor(code_q/2))}

* DUT
xrx vdd 0 rfin clk2x lo_hold lna_en
+ dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0
+ sel_q 0 cmp_out outip outin outqp outqn 0 0 rx_analog
Rsource 0 block 50
Cblock block rfin 100p
Cload_ip outip 0 1p
Cload_in outin 0 1p
Cload_qp outqp 0 1p
Cload_qn outqn 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(outip) v(outin) v(outqp) v(outqn)
tran 100p @stop@ 0 100p
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
wrdata @record@ outi outq
.endc
