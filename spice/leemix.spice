* leemix: rx_analog with the calibration logic cal_sar
* The logic runs in Icarus through d_cosim. The deck defines its model, cal_sar_logic,
* because the compiled image lies in the build folder of the project that runs it.

.subckt leemix VDD VSS RFIN CLK2X CALCLK RST_N BIAS1 BIAS0 OUTIP OUTIN OUTQP OUTQN CAL_DONE

xanalog VDD VSS RFIN CLK2X lo_hold lna_en
+ dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0
+ sel_q cmp_clk cmp_out OUTIP OUTIN OUTQP OUTQN BIAS1 BIAS0 rx_analog

* LOGIC
aread [CALCLK RST_N cmp_out] [d_clk d_rst_n d_cmp] logic_in
alogic [d_clk d_rst_n d_cmp]
+ [d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_sel_q d_cmp_clk d_lo_hold d_lna_en d_done]
+ cal_sar_logic
adrive [d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_sel_q d_cmp_clk d_lo_hold d_lna_en d_done]
+ [dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0 sel_q cmp_clk lo_hold lna_en CAL_DONE]
+ logic_out

* Bridge edges of 100 ps stand in for the logic's output buffers.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12

.ends leemix
