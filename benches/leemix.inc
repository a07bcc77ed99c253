* leemix from reset: CALCLK at 10 MHz, RST_N released at 120 ns, CLK2X stopped until DONE
.include spice/rx_analog.spice
.include spice/leemix.spice
.option reltol=1e-3
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]

* SUPPLY AND CLOCKS
* DONE rises on the 15th CALCLK edge, at 1.6 us, and CLK2X starts with it
VDD vdd 0 {vdd}
Vcalclk calclk 0 pulse(0 {vdd} 100n 100p 100p 49.9n 100n)
Vreset rst_n 0 pwl(0 0 120n 0 120.1n {vdd})
Vclock clock_source 0 pulse(0 {vdd} 1.601u 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
Rclock clock_source clk2x 50

* DUT
xchip vdd 0 rfin clk2x calclk rst_n 0 0 outip outin outqp outqn done leemix

* ADC LOAD
Cload_ip outip 0 1p
Cload_in outin 0 1p
Cload_qp outqp 0 1p
Cload_qn outqn 0 1p
