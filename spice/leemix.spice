* leemix: rx_analog with the calibration logic cal_sar
* The logic runs in Icarus through d_cosim. The deck defines its model, cal_sar_logic,
* because the compiled image lies in the build folder of the project that runs it. The output
* buffers are sg13g2_stdcell cells, whose netlist the configuration includes from the PDK.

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
+ [cell_i5 cell_i4 cell_i3 cell_i2 cell_i1 cell_i0 cell_q5 cell_q4 cell_q3 cell_q2 cell_q1 cell_q0
+ cell_sel_q cell_cmp_clk cell_lo_hold cell_lna_en CAL_DONE]
+ logic_out

* The bridges stand for the logic's flops and feed the output buffers. DONE leaves the IP, so its
* load is the chip's and it keeps the bridge alone.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12

* OUTPUT BUFFERS
* The port buffers (X A VDD VSS) of the routed cal_sar. The flow sizes each to the smallest kit
* buffer whose 20-80% edge into its load and placed wire is at most 0.1 ns at the slow corner
* (flow/cal_sar/output_buffers.tcl), so a few take one size above what the load alone needs.
* They come after xanalog, so the analog blocks draw the same mismatch as in the decks without
* the logic.
xbuf_i5 dac_i5 cell_i5 VDD VSS sg13g2_buf_4
xbuf_i4 dac_i4 cell_i4 VDD VSS sg13g2_buf_2
xbuf_i3 dac_i3 cell_i3 VDD VSS sg13g2_buf_4
xbuf_i2 dac_i2 cell_i2 VDD VSS sg13g2_buf_4
xbuf_i1 dac_i1 cell_i1 VDD VSS sg13g2_buf_4
xbuf_i0 dac_i0 cell_i0 VDD VSS sg13g2_buf_2
xbuf_q5 dac_q5 cell_q5 VDD VSS sg13g2_buf_8
xbuf_q4 dac_q4 cell_q4 VDD VSS sg13g2_buf_8
xbuf_q3 dac_q3 cell_q3 VDD VSS sg13g2_buf_8
xbuf_q2 dac_q2 cell_q2 VDD VSS sg13g2_buf_8
xbuf_q1 dac_q1 cell_q1 VDD VSS sg13g2_buf_8
xbuf_q0 dac_q0 cell_q0 VDD VSS sg13g2_buf_8
xbuf_sel_q sel_q cell_sel_q VDD VSS sg13g2_buf_16
xbuf_cmp_clk cmp_clk cell_cmp_clk VDD VSS sg13g2_buf_8
xbuf_lo_hold lo_hold cell_lo_hold VDD VSS sg13g2_buf_16
xbuf_lna_en lna_en cell_lna_en VDD VSS sg13g2_buf_16

* WIRE LOADS
* Each element is the route alone, at 0.173 fF/um (the platform's signal wire in the flow) over a
* length estimated from the drawn cells' sizes with cal_sar above the I amplifier, beside phase_gen.
* The pin itself is in rx_analog, measured by `make logic-loads` at tt with lna and phase_gen
* extracted. Pin plus route is the total that sized the buffers and that set_load gives the flow
* in flow/cal_sar/constraint.sdc, which must stay equal to this table.
*   output       pin fF   route um   route fF   total fF
*   dac_i5..0     4.4      100        17         22
*   dac_q5..0     4.4      400        69         74
*   sel_q        16.9      500        87        103
*   cmp_clk       6.0      500        87         92
*   lo_hold     112.7      210        36        149
*   lna_en        5.7      800       138        144
xwire_i5 dac_i5 VSS cparasitic c=17f
xwire_i4 dac_i4 VSS cparasitic c=17f
xwire_i3 dac_i3 VSS cparasitic c=17f
xwire_i2 dac_i2 VSS cparasitic c=17f
xwire_i1 dac_i1 VSS cparasitic c=17f
xwire_i0 dac_i0 VSS cparasitic c=17f
xwire_q5 dac_q5 VSS cparasitic c=69f
xwire_q4 dac_q4 VSS cparasitic c=69f
xwire_q3 dac_q3 VSS cparasitic c=69f
xwire_q2 dac_q2 VSS cparasitic c=69f
xwire_q1 dac_q1 VSS cparasitic c=69f
xwire_q0 dac_q0 VSS cparasitic c=69f
xwire_sel_q sel_q VSS cparasitic c=87f
xwire_cmp_clk cmp_clk VSS cparasitic c=87f
xwire_lo_hold lo_hold VSS cparasitic c=36f
xwire_lna_en lna_en VSS cparasitic c=138f

.ends leemix
