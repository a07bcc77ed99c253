* mixer_rsw: on-resistance of the LO0 switch from RF to BB0, at VCM
VDD vdd 0 {vdd}
Vlo0 lo0 0 {vdd}
Vlo90 lo90 0 0
Vlo180 lo180 0 0
Vlo270 lo270 0 0
Vrf rf 0 {0.3*vdd}
Vbb90 bb90 0 {0.3*vdd}
Vbb180 bb180 0 {0.3*vdd}
Vbb270 bb270 0 {0.3*vdd}

* 10 uA into BB0 moves it by well under a millivolt
Itest 0 bb0 10u

xmixer 0 rf lo0 lo90 lo180 lo270 bb0 bb90 bb180 bb270 mixer

.control
op
let rsw_ohm = (v(bb0) - v(rf)) / 10u
print rsw_ohm
.endc
.end
