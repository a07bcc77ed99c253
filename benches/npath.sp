* npath: RF input impedance of the mixer with its baseband amplifiers, at the LO and at 20 MHz offset
.option reltol=1e-3

VDD vdd 0 {vdd}
Vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vclock clock_source 0 pulse(0 {vdd} 3n 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
Rclock clock_source clk2x 50
Vmid dac_mid 0 {vdd}

* DUT
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias
xphase vdd 0 clk2x hold lo0 lo90 lo180 lo270 phase_gen
xmixer 0 rf lo0 lo90 lo180 lo270 bb0 bb90 bb180 bb270 mixer
xamp_i vdd 0 bb0 bb180 outip outin vcm ib_i trim_ip trim_in bb_amp
xamp_q vdd 0 bb270 bb90 outqp outqn vcm ib_q trim_qp trim_qn bb_amp
xdac_i vdd 0 0 0 0 0 0 dac_mid trim_ip trim_in ib_dac_i cal_dac
xdac_q vdd 0 0 0 0 0 0 dac_mid trim_qp trim_qn ib_dac_q cal_dac
Cload_ip outip 0 1p
Cload_in outin 0 1p
Cload_qp outqp 0 1p
Cload_qn outqn 0 1p

* TEST CURRENT
* 20 uA at the LO and at LO + 20 MHz into the RF node, which the switches hold at VCM
Btest 0 rf I = 20u * cos(2*pi*flo*time) + 20u * cos(2*pi*(flo + 20meg)*time)

.control
set wr_singlescale
set wr_vecnames
save v(rf)
tran 100p 600n 0 100p
let rf = v(rf)
wrdata npath.dat rf
.endc
.end
