* cg_long: the cg tone stepped through 0, 90 and 180 degrees with 1 us steps, settled well past any fit
.include benches/reception.inc

* RF SOURCE
Bsource source 0 V = 1m * cos(2*pi*flo*time + (time < 1u ? 0 : (time < 2u ? pi/2 : pi)))
Rsource source block 50
Cblock block rfin 100p

.control
set wr_singlescale
set wr_vecnames
save v(source) v(block) v(rfin) v(outip) v(outin) v(outqp) v(outqn)
tran 100p 3u 0 100p
let rfin = v(rfin)
let source = v(source)
let block = v(block)
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
wrdata cg_long.dat rfin source block outi outq
.endc
.end
