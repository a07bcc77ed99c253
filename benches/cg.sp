* cg: conversion gain and sideband ratio, tone at the LO stepped through 0, 90 and 180 degrees
.include benches/reception.inc

* RF SOURCE
* 50 ohm with the board's DC block, 0.5 mV at RFIN, phase steps at 300 and 550 ns
Bsource source 0 V = 1m * cos(2*pi*flo*time + (time < 300n ? 0 : (time < 550n ? pi/2 : pi)))
Rsource source block 50
Cblock block rfin 100p

.control
set wr_singlescale
set wr_vecnames
save v(source) v(block) v(rfin) v(outip) v(outin) v(outqp) v(outqn)
tran 100p 800n 0 100p
let rfin = v(rfin)
let source = v(source)
let block = v(block)
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
wrdata cg.dat rfin source block outi outq
.endc
.end
