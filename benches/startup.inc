* bias, lna and both bb_amp after a 10 us supply ramp with no clocks, BIAS pins from the parameters bias1 and bias0
.option method=gear reltol=1e-4

* RAMPED SUPPLY
* The LNA and the LNA bias output have their own ammeters. LO nets follow the
* supply, as HOLD does at power-up, so the switches tie the baseband nodes.
Vramp ramp 0 pwl(0 0 10u {vdd})
Vlna_supply ramp lna_vdd 0
Vib ib_lna ib_lna_meter 0
Ebias0 bias0_pin 0 ramp 0 {bias0}
Ebias1 bias1_pin 0 ramp 0 {bias1}
xbias ramp 0 bias0_pin bias1_pin ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm ramp bias
xlna lna_vdd 0 rfin rf ramp ib_lna_meter lna
Rsource 0 block 50
Cblock block rfin 100p
xmixer 0 rf ramp ramp ramp ramp bb0 bb90 bb180 bb270 mixer
xamp_i ramp 0 bb0 bb180 outip outin vcm ib_i trim_ip trim_in bb_amp
xamp_q ramp 0 bb270 bb90 outqp outqn vcm ib_q trim_qp trim_qn bb_amp
xdac_i ramp 0 0 0 0 0 0 ramp trim_ip trim_in ib_dac_i cal_dac
xdac_q ramp 0 0 0 0 0 0 ramp trim_qp trim_qn ib_dac_q cal_dac
Cload_ip outip 0 1p
Cload_in outin 0 1p
Cload_qp outqp 0 1p
Cload_qn outqn 0 1p

* STEADY SUPPLY FOR THE NOMINAL VALUES
Vsteady steady 0 {vdd}
Vlna_nominal steady lna_vdd_nominal 0
Vib_nominal ib_lna_nominal ib_lna_meter_nominal 0
Ebias0_nominal bias0_nominal 0 steady 0 {bias0}
Ebias1_nominal bias1_nominal 0 steady 0 {bias1}
xbias_nominal steady 0 bias0_nominal bias1_nominal ib_lna_nominal ib_i_nominal ib_q_nominal ib_dac_i_nominal ib_dac_q_nominal vcm_nominal steady bias
xlna_nominal lna_vdd_nominal 0 rfin_nominal rf_nominal steady ib_lna_meter_nominal lna
Rsource_nominal 0 block_nominal 50
Cblock_nominal block_nominal rfin_nominal 100p
xmixer_nominal 0 rf_nominal steady steady steady steady bb0_nominal bb90_nominal bb180_nominal bb270_nominal mixer
xamp_i_nominal steady 0 bb0_nominal bb180_nominal outip_nominal outin_nominal vcm_nominal ib_i_nominal trim_ip_nominal trim_in_nominal bb_amp
xamp_q_nominal steady 0 bb270_nominal bb90_nominal outqp_nominal outqn_nominal vcm_nominal ib_q_nominal trim_qp_nominal trim_qn_nominal bb_amp
xdac_i_nominal steady 0 0 0 0 0 0 steady trim_ip_nominal trim_in_nominal ib_dac_i_nominal cal_dac
xdac_q_nominal steady 0 0 0 0 0 0 steady trim_qp_nominal trim_qn_nominal ib_dac_q_nominal cal_dac
Cload_ip_nominal outip_nominal 0 1p
Cload_in_nominal outin_nominal 0 1p
Cload_qp_nominal outqp_nominal 0 1p
Cload_qn_nominal outqn_nominal 0 1p

.save i(Vlna_supply) i(Vib) i(Vlna_nominal) i(Vib_nominal) v(vcm) v(outip) v(outin) v(outqp) v(outqn)
.tran 20n 11u
.meas tran lna_current find i(Vlna_supply) at=11u
.meas tran lna_current_nominal find i(Vlna_nominal) at=11u
.meas tran bias_current find i(Vib) at=11u
.meas tran bias_current_nominal find i(Vib_nominal) at=11u
.meas tran cm_i find par('(v(outip) + v(outin)) / 2 - v(vcm)') at=11u
.meas tran cm_q find par('(v(outqp) + v(outqn)) / 2 - v(vcm)') at=11u
.meas tran ibias_ratio param='bias_current / bias_current_nominal'
.meas tran lna_bias_ratio param='lna_current / lna_current_nominal'
.meas tran bb_cm_error_mv param='1e3 * max(abs(cm_i), abs(cm_q))'
