* rx_analog: the Leemix analog chain over its leaf cells

.subckt rx_analog VDD VSS RFIN CLK2X LO_HOLD LNA_EN
+ DAC_I5 DAC_I4 DAC_I3 DAC_I2 DAC_I1 DAC_I0 DAC_Q5 DAC_Q4 DAC_Q3 DAC_Q2 DAC_Q1 DAC_Q0
+ SEL_Q CMP_CLK CMP_OUT OUTIP OUTIN OUTQP OUTQN BIAS1 BIAS0

* BIAS AND VCM
xbias VDD VSS BIAS0 BIAS1 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm ib_cmp bias

* RF PATH
xlna VDD VSS RFIN rf LNA_EN ib_lna lna
xphase VDD VSS CLK2X LO_HOLD lo0 lo90 lo180 lo270 phase_gen
xmixer VSS rf lo0 lo90 lo180 lo270 bb0 bb90 bb180 bb270 mixer

* BASEBAND
* Q takes BB270 on its positive input, so I + jQ turns counter-clockwise for a tone above the LO
xamp_i VDD VSS bb0 bb180 OUTIP OUTIN vcm ib_i trim_ip trim_in bb_amp
xamp_q VDD VSS bb270 bb90 OUTQP OUTQN vcm ib_q trim_qp trim_qn bb_amp

* OFFSET TRIM
xdac_i VDD VSS DAC_I0 DAC_I1 DAC_I2 DAC_I3 DAC_I4 DAC_I5 trim_ip trim_in ib_dac_i cal_dac
xdac_q VDD VSS DAC_Q0 DAC_Q1 DAC_Q2 DAC_Q3 DAC_Q4 DAC_Q5 trim_qp trim_qn ib_dac_q cal_dac
xmux VDD VSS OUTIP OUTIN OUTQP OUTQN SEL_Q cmp_p cmp_n cal_mux
xcomparator VDD VSS cmp_p cmp_n CMP_CLK CMP_OUT ib_cmp comparator

.ends rx_analog
