* lna_s11: LNA input match at 928 MHz, 50 ohm source, loaded by 125 ohm standing for the mixer's in-band input
VDD vdd 0 {vdd}
Vlna vdd vdd_lna 0
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias

* 50 ohm source and the board's DC block
Vsource source 0 dc 0 ac 1
Rsource source port 50
Cblock port rfin 100p
xlna vdd_lna 0 rfin out vdd ib_lna lna
Rmixer out 0 125

.control
set num_threads=1
save v(port) v(rfin) v(out) i(Vlna)
op
let lna_ma = i(Vlna) * 1e3
print lna_ma
ac lin 1 928meg 928meg
let s11 = 2 * v(port) - 1
let s11_db = db(s11)
let gain_db = db(v(out) / v(rfin))
print s11_db gain_db
.endc
.end
