// Testbench of the model at its supply and RF pins and of its outputs with every input still.
`timescale 1ns / 1ps

module model_pins_tb;

    localparam real OFFSET = 1e-3;        // V, input-referred on I

    real  vdd = 1.2;
    real  vss = 0.0;
    real  rfin = 0.6375;
    logic calclk = 1'b0, rst_n = 1'b1;
    real  outip, outin, outqp, outqn;
    logic done;

    leemix_model #(.OFFSET_I(OFFSET)) dut (
`ifdef LOGIC_SUPPLY
        .VDD(1'b1),
`else
        .VDD(vdd),
`endif
        .VSS(vss), .RFIN(rfin), .CLK2X(1'b0), .CALCLK(calclk), .RST_N(rst_n),
        .BIAS1(1'b0), .BIAS0(1'b0), .OUTIP(outip), .OUTIN(outin), .OUTQP(outqp), .OUTQN(outqn),
        .CAL_DONE(done)
    );

    // RST_N falls at 1 ns. +calibrate then runs CALCLK and releases RST_N, otherwise every input stays.
    initial begin
        #1 rst_n = 1'b0;
        if ($value$plusargs("vdd=%f", vdd)) $display("model_pins_tb: VDD %g V", vdd);
        if ($value$plusargs("vss=%f", vss)) $display("model_pins_tb: VSS %g V", vss);
        if ($value$plusargs("rfin=%f", rfin)) $display("model_pins_tb: RFIN %g V", rfin);
        if ($test$plusargs("calibrate")) begin
            fork
                begin
                    #100 calclk = 1'b1;
                    forever #50 calclk = ~calclk;
                end
                #119 rst_n = 1'b1;
            join_none
            #2119 $display("model_pins_tb: DONE %b, outputs %g %g %g %g", done, outip, outin, outqp, outqn);
        end else begin
            repeat (20) begin
                #10 $display("model_pins_tb: at %0.0f ns out_i %.9e", $realtime, outip - outin);
            end
        end
        $finish;
    end

endmodule
