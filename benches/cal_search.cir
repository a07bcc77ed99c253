* cal_search: leemix from reset with the LO held, CALCLK at 10 MHz, RST_N released at 120 ns
.option reltol=1e-3 method=gear

* SUPPLY AND CLOCKS
* CLK2X stays low: the search needs no LO, and reception runs in its own deck
VDD vdd 0 {vdd}
Vcalclk calclk 0 pulse(0 {vdd} 100n 100p 100p 49.9n 100n)
Vreset rst_n 0 pwl(0 0 120n 0 120.1n {vdd})
Rclock 0 clk2x 50

* DUT
xchip vdd 0 rfin clk2x calclk rst_n 0 0 outip outin outqp outqn done leemix
Rsource 0 block 50
Cblock block rfin 100p
Cload_ip outip 0 1p
Cload_in outin 0 1p
Cload_qp outqp 0 1p
Cload_qn outqn 0 1p

.control
set wr_singlescale
set wr_vecnames
* Gear integration: with the trapezoidal rule the comparator's regeneration after a buffered
* CMP_CLK edge stopped single runs on a timestep too small, at a 4 ns and at a 2 ns step limit
save v(rst_n) v(calclk) v(done) v(outip) v(outin) v(outqp) v(outqn)
+ v(xchip.dac_i5) v(xchip.dac_i4) v(xchip.dac_i3) v(xchip.dac_i2) v(xchip.dac_i1) v(xchip.dac_i0)
+ v(xchip.dac_q5) v(xchip.dac_q4) v(xchip.dac_q3) v(xchip.dac_q2) v(xchip.dac_q1) v(xchip.dac_q0)
tran 1n 1.62u 0 4n
let rst = v(rst_n)
let calclk = v(calclk)
let done = v(done)
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
let i5 = v(xchip.dac_i5)
let i4 = v(xchip.dac_i4)
let i3 = v(xchip.dac_i3)
let i2 = v(xchip.dac_i2)
let i1 = v(xchip.dac_i1)
let i0 = v(xchip.dac_i0)
let q5 = v(xchip.dac_q5)
let q4 = v(xchip.dac_q4)
let q3 = v(xchip.dac_q3)
let q2 = v(xchip.dac_q2)
let q1 = v(xchip.dac_q1)
let q0 = v(xchip.dac_q0)
wrdata cal_search.dat rst calclk done outi outq i5 i4 i3 i2 i1 i0 q5 q4 q3 q2 q1 q0
.endc
