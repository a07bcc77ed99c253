* rej: gain at the LO over gain at 20 MHz offset
.include benches/reception.inc

* RF SOURCE
* The LO tone of cg until 800 ns, then the same amplitude at LO + 20 MHz, read from 300 ns after the
* change, once the N-path has settled to it
Bsource source 0 V = time < 800n ? 1m * cos(2*pi*flo*time + (time < 300n ? 0 : (time < 550n ? pi/2 : pi))) : 1m * cos(2*pi*(flo + 20meg)*time)
Rsource source block 50
Cblock block rfin 100p

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(outip) v(outin) v(outqp) v(outqn)
tran 100p 1300n 0 100p
let rfin = v(rfin)
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
wrdata rej.dat rfin outi outq
.endc
.end
