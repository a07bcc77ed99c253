* bias: each block's bias current at BIAS codes 00, 01, 10 and 11
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
Vbias0 bias0 0 0
Vbias1 bias1 0 0
xbias vdd 0 bias0 bias1 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm ib_cmp bias

* LOADS
* Each output held at the level of its block's diode: the PMOS mirror diodes of the LNA, the
* amplifiers and the comparator preamp about 0.55 V below VDD, the DAC's NMOS sinks at 0.5 V.
Vlna ib_lna 0 {vdd - 0.55}
Vamp_i ib_i 0 {vdd - 0.55}
Vamp_q ib_q 0 {vdd - 0.55}
Vcmp ib_cmp 0 {vdd - 0.55}
Vdac_i ib_dac_i 0 0.5
Vdac_q ib_dac_q 0 0.5

.control
op
let supply = v(vdd)
set level = "$&supply"
foreach code 00 01 10 11
  if $code eq 01
    alter vbias0 dc = $level
    alter vbias1 dc = 0
  end
  if $code eq 10
    alter vbias0 dc = 0
    alter vbias1 dc = $level
  end
  if $code eq 11
    alter vbias0 dc = $level
    alter vbias1 dc = $level
  end
  op
  let lna_ua_$code = -1e6 * i(vlna)
  let amp_i_ua_$code = -1e6 * i(vamp_i)
  let amp_q_ua_$code = -1e6 * i(vamp_q)
  let cmp_ua_$code = -1e6 * i(vcmp)
  let dac_i_ua_$code = 1e6 * i(vdac_i)
  let dac_q_ua_$code = 1e6 * i(vdac_q)
  let vcm_mv_$code = 1e3 * v(vcm)
  print lna_ua_$code amp_i_ua_$code amp_q_ua_$code cmp_ua_$code dac_i_ua_$code dac_q_ua_$code vcm_mv_$code
  let lna_now = lna_ua_$code
  set lna_$code = "$&lna_now"
end
let trim_up = $lna_01 / $lna_00
let trim_down = $lna_10 / $lna_00
let trim_both = $lna_11 / $lna_00
print trim_up trim_down trim_both
.endc
.end
