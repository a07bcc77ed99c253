* power: supply power in reception with the LO running, RFIN terminated
.include benches/reception.inc

* RF SOURCE
Rsource 0 block 50
Cblock block rfin 100p

* 37 LO periods after the clock has settled
.save i(VDD)
.tran 5p 50n 0 10p
.meas tran supply_current avg i(VDD) from=10n to={10n + 37/flo}
.meas tran total_mw param='-1e3 * supply_current * vdd'
.end
