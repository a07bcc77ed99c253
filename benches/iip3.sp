* iip3: out-of-band IIP3, tones at LO + 20 and LO + 39 MHz, pilot at LO - 1 MHz for the in-band gain
.include benches/reception.inc

* RF SOURCE
* -20 dBm available per tone, and a 0.5 mV pilot at RFIN
Bsource source 0 V = 63.2m * cos(2*pi*(flo + 20meg)*time) + 63.2m * cos(2*pi*(flo + 39meg)*time) + 1m * cos(2*pi*(flo - 1meg)*time)
Rsource source block 50
Cblock block rfin 100p

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(outip) v(outin) v(outqp) v(outqn)
tran 100p 1100n 0 100p
let rfin = v(rfin)
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
wrdata iip3.dat rfin outi outq
.endc
.end
