// Testbench of the model's conversion gain: calibration, then a tone at the LO stepped through 0, 90 and 180 degrees.
`timescale 1ns / 1fs
`include "model_params.svh"

module model_gain_tb;

    localparam real LO_PERIOD = 1e9 / `FLO;         // ns
    localparam real SAMPLE = LO_PERIOD / 32;
    localparam real AMPLITUDE = 0.5e-3;             // V at RFIN
    localparam real STOP = 800.0;                    // ns after DONE

    real  vdd = `SUPPLY;
    real  rfin = 0.0;
    logic clk2x = 1'b0, calclk = 1'b0, rst_n = 1'b0;
    real  outip, outin, outqp, outqn;
    logic done;
    real  start, elapsed, phase;
    integer record;

    leemix_model #(`MODEL_PARAMETERS) dut (
        .VDD(vdd), .VSS(0.0), .RFIN(rfin), .CLK2X(clk2x), .CALCLK(calclk), .RST_N(rst_n),
        .BIAS1(1'b0), .BIAS0(1'b0), .OUTIP(outip), .OUTIN(outin), .OUTQP(outqp), .OUTQN(outqn),
        .CAL_DONE(done)
    );

    // CALCLK 10 MHz, first rising edge at 100 ns, RST_N released at 120 ns
    initial begin
        #100 calclk = 1'b1;
        forever #50 calclk = ~calclk;
    end
    initial #120 rst_n = 1'b1;

    // LO AND TONE
    // Edges are scheduled from DONE on absolute times, so rounding never shifts the LO.
    initial begin : reception
        integer edge_count, sample_count;
        real next_edge, next_sample;

        @(posedge done);
        start = $realtime;
        record = $fopen("model_gain.dat", "w");
        $fwrite(record, "time rfin outi outq\n");
        edge_count = 0;
        sample_count = 0;
        while ($realtime < start + STOP) begin
            next_edge = start + (edge_count + 1) * LO_PERIOD / 4;
            next_sample = start + (sample_count + 1) * SAMPLE;
            if (next_edge <= next_sample) begin
                #(next_edge - $realtime);
                clk2x = ~clk2x;
                edge_count += 1;
            end else begin
                #(next_sample - $realtime);
                sample_count += 1;
            end
            elapsed = $realtime - start;
            phase = (elapsed < 300.0) ? 0.0 : (elapsed < 550.0) ? 3.14159265358979 / 2 : 3.14159265358979;
            rfin = AMPLITUDE * $cos(2 * 3.14159265358979 * elapsed / LO_PERIOD + phase);
            #0 $fwrite(record, "%.6e %.9e %.9e %.9e\n", elapsed * 1e-9, rfin, outip - outin, outqp - outqn);
        end
        $fclose(record);
        $finish;
    end

    initial begin
        #20000 $display("DONE never rose");
        $fatal(1);
    end

endmodule
