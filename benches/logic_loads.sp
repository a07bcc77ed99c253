* logic_loads: charge that each logic input of rx_analog draws on its edges, as an input capacitance
.include spice/rx_analog.spice
.option method=gear reltol=1e-4

* Every pin starts in its reset state (LO_HOLD high, DAC codes at 32) and is pulsed away from it
* and back, one pin every 3 ns, with 100 ps ramps. CLK2X stays low and RFIN is terminated.
.param first = 5n
.param spacing = 3n
.param width = 1.5n
.param ramp = 100p

VDD vdd 0 {vdd}
Rclock 0 clk2x 50
Rsource 0 block 50
Cblock block rfin 100p

* PINS
Vlo_hold lo_hold 0 pulse({vdd} 0 {first + 0*spacing} {ramp} {ramp} {width} 1)
Vlna_en lna_en 0 pulse(0 {vdd} {first + 1*spacing} {ramp} {ramp} {width} 1)
Vsel_q sel_q 0 pulse(0 {vdd} {first + 2*spacing} {ramp} {ramp} {width} 1)
Vcmp_clk cmp_clk 0 pulse(0 {vdd} {first + 3*spacing} {ramp} {ramp} {width} 1)
Vdac_i5 dac_i5 0 pulse({vdd} 0 {first + 4*spacing} {ramp} {ramp} {width} 1)
Vdac_i4 dac_i4 0 pulse(0 {vdd} {first + 5*spacing} {ramp} {ramp} {width} 1)
Vdac_i3 dac_i3 0 pulse(0 {vdd} {first + 6*spacing} {ramp} {ramp} {width} 1)
Vdac_i2 dac_i2 0 pulse(0 {vdd} {first + 7*spacing} {ramp} {ramp} {width} 1)
Vdac_i1 dac_i1 0 pulse(0 {vdd} {first + 8*spacing} {ramp} {ramp} {width} 1)
Vdac_i0 dac_i0 0 pulse(0 {vdd} {first + 9*spacing} {ramp} {ramp} {width} 1)
Vdac_q5 dac_q5 0 pulse({vdd} 0 {first + 10*spacing} {ramp} {ramp} {width} 1)
Vdac_q4 dac_q4 0 pulse(0 {vdd} {first + 11*spacing} {ramp} {ramp} {width} 1)
Vdac_q3 dac_q3 0 pulse(0 {vdd} {first + 12*spacing} {ramp} {ramp} {width} 1)
Vdac_q2 dac_q2 0 pulse(0 {vdd} {first + 13*spacing} {ramp} {ramp} {width} 1)
Vdac_q1 dac_q1 0 pulse(0 {vdd} {first + 14*spacing} {ramp} {ramp} {width} 1)
Vdac_q0 dac_q0 0 pulse(0 {vdd} {first + 15*spacing} {ramp} {ramp} {width} 1)

* DUT
xrx vdd 0 rfin clk2x lo_hold lna_en
+ dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0
+ sel_q cmp_clk cmp_out outip outin outqp outqn 0 0 rx_analog
Cload_ip outip 0 1p
Cload_in outin 0 1p
Cload_qp outqp 0 1p
Cload_qn outqn 0 1p

* Each edge's charge is integrated from its start over 1.4 ns and divided by VDD. The larger of the
* two edges of a pin is its load.
.control
save i(Vlo_hold) i(Vlna_en) i(Vsel_q) i(Vcmp_clk)
+ i(Vdac_i5) i(Vdac_i4) i(Vdac_i3) i(Vdac_i2) i(Vdac_i1) i(Vdac_i0)
+ i(Vdac_q5) i(Vdac_q4) i(Vdac_q3) i(Vdac_q2) i(Vdac_q1) i(Vdac_q0) v(vdd)
tran 1p 54n 0 10p
let supply = v(vdd)[0]
let index = 0
foreach pin lo_hold lna_en sel_q cmp_clk dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0
  let away = 5e-9 + index * 3e-9
  let back = away + 1.6e-9
  let away_end = away + 1.4e-9
  let back_end = back + 1.4e-9
  meas tran away_charge integ i(V$pin) from=$&away to=$&away_end
  meas tran back_charge integ i(V$pin) from=$&back to=$&back_end
  let away_ff = 1e15 * abs(away_charge) / supply
  let back_ff = 1e15 * abs(back_charge) / supply
  if away_ff > back_ff
    let cin_ff = away_ff
  else
    let cin_ff = back_ff
  end
  echo {$pin}_cin_ff = $&cin_ff
  let index = index + 1
end
.endc
.end
