* rx: the power-up sequence, calibration from reset, release, then the tone at the LO in steps
.include benches/leemix.inc

* RF SOURCE
* Off until the LO starts at 1.601 us, then 0.5 mV at RFIN, stepped from 0 to 180 degrees 300 ns later.
* The steps last as long as cg's; two steps read the wanted part plus the image, within 0.3 dB of
* the wanted part while the sideband ratio is above 30 dB (cg at tt read 37.5 dB in the clean-clone
* run of commit 02339c3, extracted core).
Bsource source 0 V = time < 1.601u ? 0 : 1m * cos(2*pi*flo*time + (time < 1.901u ? 0 : pi))
Rsource source block 50
Cblock block rfin 100p

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(outip) v(outin) v(outqp) v(outqn) v(done)

* Stop every 25 ns and resume, so the log shows how far the run has come
let mark = 25n
stop when time > $&mark
tran 1n 2.151u 0 4n
while mark < 2.151u
  delete all
  let mark = mark + 25n
  stop when time > $&mark
  resume
end

let rfin = v(rfin)
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
wrdata rx.dat rfin outi outq
.endc
.end
