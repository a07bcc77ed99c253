* cal: calibration from reset, then 200 ns of reception with the LO at 928 MHz and RFIN terminated
.param flo = 928e6
.include benches/leemix.inc

* RF SOURCE
Rsource 0 block 50
Cblock block rfin 100p

.control
set wr_singlescale
set wr_vecnames
save v(rst_n) v(calclk) v(done) v(outip) v(outin) v(outqp) v(outqn)
tran 1n 1.801u
let rst = v(rst_n)
let calclk = v(calclk)
let done = v(done)
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
wrdata cal.dat rst calclk done outi outq
.endc
.end
