* phase: phase_gen driving the mixer, LO phases read from the pulse centres at the switch gates
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
Vcm vcm 0 {0.3*vdd}
Vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vclock clock_source 0 pulse(0 {vdd} 3n 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
Rclock clock_source clk2x 50

* DUT
xphase vdd 0 clk2x hold lo0 lo90 lo180 lo270 phase_gen
xmixer 0 rf lo0 lo90 lo180 lo270 bb0 bb90 bb180 bb270 mixer

* NEXT STAGES
* The LNA's output resistance at RF and the amplifiers' R1 at the baseband nodes
Rrf rf vcm 150
Rbb0 bb0 vcm 500
Rbb90 bb90 vcm 500
Rbb180 bb180 vcm 500
Rbb270 bb270 vcm 500

* 16 ns: the 8 periods that meas.phase reads start 2.5 LO periods after CLK2X does. The 5 ps step
* cap on 30 ps edges read the error within 0.01 degree of a 2 ps cap over 20 ns (two samples at tt).
.control
set wr_singlescale
set wr_vecnames
save v(lo0) v(lo90) v(lo180) v(lo270) v(xphase.clk) v(xphase.clkb)
tran 1p 16n 0 5p
let lo0 = v(lo0)
let lo90 = v(lo90)
let lo180 = v(lo180)
let lo270 = v(lo270)
let clkt = v(xphase.clk)
let clkc = v(xphase.clkb)
wrdata phase.dat lo0 lo90 lo180 lo270 clkt clkc
.endc
.end
