* clk_input: charge that CLK2X draws from its 50 ohm source, as an input capacitance, and its duty at the splitter
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
Vcm vcm 0 {0.3*vdd}
Vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vclock clock_source 0 pulse(0 {vdd} 3n 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
Rclock clock_source clk2x 50

* DUT
xphase vdd 0 clk2x hold lo0 lo90 lo180 lo270 phase_gen
xmixer 0 rf lo0 lo90 lo180 lo270 bb0 bb90 bb180 bb270 mixer

* NEXT STAGES
Rrf rf vcm 150
Rbb0 bb0 vcm 500
Rbb90 bb90 vcm 500
Rbb180 bb180 vcm 500
Rbb270 bb270 vcm 500

* The charge into CLK2X over the high half of a settled clock period, over VDD
.control
save i(Vclock) v(clk2x) v(vdd)
tran 1p 8n 0 5p
let supply = v(vdd)[0]
let half = supply / 2
meas tran rise_at when v(clk2x)=$&half rise=8
meas tran fall_at when v(clk2x)=$&half fall=8
let from = rise_at - (fall_at - rise_at) / 2
let to = rise_at + (fall_at - rise_at) / 2
meas tran charge integ i(Vclock) from=$&from to=$&to
let cin_ff = -1e15 * charge / supply
print cin_ff
.endc
.end
