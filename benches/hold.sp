* hold: LO phases held high with CLK2X running, then HOLD released near each CLK2X edge
.option method=gear reltol=1e-4

* HOLD falls 10 ps after or before a CLK2X edge, and 60 and 90 ps after a falling edge, measured
* at the sources' mid crossings
.param tclock = 0.3n
.param period2x = {1/(2*flo)}
.param rise_edge = {tclock + 15p + 6*period2x}
.param fall_edge = {rise_edge + period2x/2}

VDD vdd 0 {vdd}
Vcm vcm 0 {0.3*vdd}

* CLOCK
Vclock clock_source 0 pulse(0 {vdd} {tclock} 30p 30p {period2x/2 - 30p} {period2x})
Rclock_rise_after clock_source clk2x_rise_after 50
Rclock_rise_before clock_source clk2x_rise_before 50
Rclock_fall_after clock_source clk2x_fall_after 50
Rclock_fall_before clock_source clk2x_fall_before 50
Rclock_fall_late60 clock_source clk2x_fall_late60 50
Rclock_fall_late90 clock_source clk2x_fall_late90 50

* HOLD DRIVERS
* 100 ps ramps, the edge of a logic output. No series resistance, so the pin crosses mid-supply
* exactly 10 ps from the CLK2X source edge.
Vhold_rise_after hold_rise_after 0 pwl(0 {vdd} {rise_edge + 10p - 50p} {vdd} {rise_edge + 10p + 50p} 0)
Vhold_rise_before hold_rise_before 0 pwl(0 {vdd} {rise_edge - 10p - 50p} {vdd} {rise_edge - 10p + 50p} 0)
Vhold_fall_after hold_fall_after 0 pwl(0 {vdd} {fall_edge + 10p - 50p} {vdd} {fall_edge + 10p + 50p} 0)
Vhold_fall_before hold_fall_before 0 pwl(0 {vdd} {fall_edge - 10p - 50p} {vdd} {fall_edge - 10p + 50p} 0)
Vhold_fall_late60 hold_fall_late60 0 pwl(0 {vdd} {fall_edge + 60p - 50p} {vdd} {fall_edge + 60p + 50p} 0)
Vhold_fall_late90 hold_fall_late90 0 pwl(0 {vdd} {fall_edge + 90p - 50p} {vdd} {fall_edge + 90p + 50p} 0)

* DUTS
xphase_rise_after vdd 0 clk2x_rise_after hold_rise_after lo0_rise_after lo90_rise_after lo180_rise_after lo270_rise_after phase_gen
xphase_rise_before vdd 0 clk2x_rise_before hold_rise_before lo0_rise_before lo90_rise_before lo180_rise_before lo270_rise_before phase_gen
xphase_fall_after vdd 0 clk2x_fall_after hold_fall_after lo0_fall_after lo90_fall_after lo180_fall_after lo270_fall_after phase_gen
xphase_fall_before vdd 0 clk2x_fall_before hold_fall_before lo0_fall_before lo90_fall_before lo180_fall_before lo270_fall_before phase_gen
xphase_fall_late60 vdd 0 clk2x_fall_late60 hold_fall_late60 lo0_fall_late60 lo90_fall_late60 lo180_fall_late60 lo270_fall_late60 phase_gen
xphase_fall_late90 vdd 0 clk2x_fall_late90 hold_fall_late90 lo0_fall_late90 lo90_fall_late90 lo180_fall_late90 lo270_fall_late90 phase_gen

* MIXER LOADS
xmixer_rise_after 0 rf_rise_after lo0_rise_after lo90_rise_after lo180_rise_after lo270_rise_after bb0_rise_after bb90_rise_after bb180_rise_after bb270_rise_after mixer
xmixer_rise_before 0 rf_rise_before lo0_rise_before lo90_rise_before lo180_rise_before lo270_rise_before bb0_rise_before bb90_rise_before bb180_rise_before bb270_rise_before mixer
xmixer_fall_after 0 rf_fall_after lo0_fall_after lo90_fall_after lo180_fall_after lo270_fall_after bb0_fall_after bb90_fall_after bb180_fall_after bb270_fall_after mixer
xmixer_fall_before 0 rf_fall_before lo0_fall_before lo90_fall_before lo180_fall_before lo270_fall_before bb0_fall_before bb90_fall_before bb180_fall_before bb270_fall_before mixer
xmixer_fall_late60 0 rf_fall_late60 lo0_fall_late60 lo90_fall_late60 lo180_fall_late60 lo270_fall_late60 bb0_fall_late60 bb90_fall_late60 bb180_fall_late60 bb270_fall_late60 mixer
xmixer_fall_late90 0 rf_fall_late90 lo0_fall_late90 lo90_fall_late90 lo180_fall_late90 lo270_fall_late90 bb0_fall_late90 bb90_fall_late90 bb180_fall_late90 bb270_fall_late90 mixer

* NEXT STAGES
* The LNA's output resistance at RF and the amplifiers' R1 at the baseband nodes
Rrf_rise_after rf_rise_after vcm 150
Rbb0_rise_after bb0_rise_after vcm 500
Rbb90_rise_after bb90_rise_after vcm 500
Rbb180_rise_after bb180_rise_after vcm 500
Rbb270_rise_after bb270_rise_after vcm 500
Rrf_rise_before rf_rise_before vcm 150
Rbb0_rise_before bb0_rise_before vcm 500
Rbb90_rise_before bb90_rise_before vcm 500
Rbb180_rise_before bb180_rise_before vcm 500
Rbb270_rise_before bb270_rise_before vcm 500
Rrf_fall_after rf_fall_after vcm 150
Rbb0_fall_after bb0_fall_after vcm 500
Rbb90_fall_after bb90_fall_after vcm 500
Rbb180_fall_after bb180_fall_after vcm 500
Rbb270_fall_after bb270_fall_after vcm 500
Rrf_fall_before rf_fall_before vcm 150
Rbb0_fall_before bb0_fall_before vcm 500
Rbb90_fall_before bb90_fall_before vcm 500
Rbb180_fall_before bb180_fall_before vcm 500
Rbb270_fall_before bb270_fall_before vcm 500
Rrf_fall_late60 rf_fall_late60 vcm 150
Rbb0_fall_late60 bb0_fall_late60 vcm 500
Rbb90_fall_late60 bb90_fall_late60 vcm 500
Rbb180_fall_late60 bb180_fall_late60 vcm 500
Rbb270_fall_late60 bb270_fall_late60 vcm 500
Rrf_fall_late90 rf_fall_late90 vcm 150
Rbb0_fall_late90 bb0_fall_late90 vcm 500
Rbb90_fall_late90 bb90_fall_late90 vcm 500
Rbb180_fall_late90 bb180_fall_late90 vcm 500
Rbb270_fall_late90 bb270_fall_late90 vcm 500

.control
set wr_singlescale
set wr_vecnames
save v(clock_source)
save v(hold_rise_after) v(lo0_rise_after) v(lo90_rise_after) v(lo180_rise_after) v(lo270_rise_after)
save v(hold_rise_before) v(lo0_rise_before) v(lo90_rise_before) v(lo180_rise_before) v(lo270_rise_before)
save v(hold_fall_after) v(lo0_fall_after) v(lo90_fall_after) v(lo180_fall_after) v(lo270_fall_after)
save v(hold_fall_before) v(lo0_fall_before) v(lo90_fall_before) v(lo180_fall_before) v(lo270_fall_before)
save v(hold_fall_late60) v(lo0_fall_late60) v(lo90_fall_late60) v(lo180_fall_late60) v(lo270_fall_late60)
save v(hold_fall_late90) v(lo0_fall_late90) v(lo90_fall_late90) v(lo180_fall_late90) v(lo270_fall_late90)
tran 1p 10n 0 4p
let clk2x = v(clock_source)
let hold_rise_after = v(hold_rise_after)
let lo0_rise_after = v(lo0_rise_after)
let lo90_rise_after = v(lo90_rise_after)
let lo180_rise_after = v(lo180_rise_after)
let lo270_rise_after = v(lo270_rise_after)
let hold_rise_before = v(hold_rise_before)
let lo0_rise_before = v(lo0_rise_before)
let lo90_rise_before = v(lo90_rise_before)
let lo180_rise_before = v(lo180_rise_before)
let lo270_rise_before = v(lo270_rise_before)
let hold_fall_after = v(hold_fall_after)
let lo0_fall_after = v(lo0_fall_after)
let lo90_fall_after = v(lo90_fall_after)
let lo180_fall_after = v(lo180_fall_after)
let lo270_fall_after = v(lo270_fall_after)
let hold_fall_before = v(hold_fall_before)
let lo0_fall_before = v(lo0_fall_before)
let lo90_fall_before = v(lo90_fall_before)
let lo180_fall_before = v(lo180_fall_before)
let lo270_fall_before = v(lo270_fall_before)
let hold_fall_late60 = v(hold_fall_late60)
let lo0_fall_late60 = v(lo0_fall_late60)
let lo90_fall_late60 = v(lo90_fall_late60)
let lo180_fall_late60 = v(lo180_fall_late60)
let lo270_fall_late60 = v(lo270_fall_late60)
let hold_fall_late90 = v(hold_fall_late90)
let lo0_fall_late90 = v(lo0_fall_late90)
let lo90_fall_late90 = v(lo90_fall_late90)
let lo180_fall_late90 = v(lo180_fall_late90)
let lo270_fall_late90 = v(lo270_fall_late90)
wrdata hold.dat clk2x hold_rise_after lo0_rise_after lo90_rise_after lo180_rise_after lo270_rise_after hold_rise_before lo0_rise_before lo90_rise_before lo180_rise_before lo270_rise_before hold_fall_after lo0_fall_after lo90_fall_after lo180_fall_after lo270_fall_after hold_fall_before lo0_fall_before lo90_fall_before lo180_fall_before lo270_fall_before hold_fall_late60 lo0_fall_late60 lo90_fall_late60 lo180_fall_late60 lo270_fall_late60 hold_fall_late90 lo0_fall_late90 lo90_fall_late90 lo180_fall_late90 lo270_fall_late90
.endc
.end
