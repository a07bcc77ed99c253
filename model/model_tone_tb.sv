// Testbench of the model with a tone at RFIN, started once the calibration has finished.
`timescale 1ns / 1fs
`include "model_params.svh"

// Plusargs: +amplitude (V) and +offset (Hz from the LO) of the tone about the pin's bias, +stepped for
// phase steps of 90 degrees at 300 and 550 ns (+half: one step of 180 degrees at 300 ns), and the record from +from to +stop ns after DONE, every
// +every-th sample.
module model_tone_tb;

    localparam real LO_PERIOD = 1e9 / `FLO;         // ns
    localparam real SAMPLE = LO_PERIOD / 32;
    localparam real PI = 3.14159265358979;
    localparam int  CLOCKS_TO_DONE = 25;

    real  vdd = `SUPPLY;
    real  rfin = `RFIN_DC;
    logic clk2x = 1'b0, calclk = 1'b0, rst_n = 1'b0;
    real  outip, outin, outqp, outqn;
    logic done;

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

    initial begin
        repeat (CLOCKS_TO_DONE) @(posedge calclk);
        if (!done) begin
            $display("DONE never rose");
            $fatal(1);
        end
    end

    // LO AND TONE
    // Edges are scheduled from DONE on absolute times, so rounding never shifts the LO.
    initial begin : reception
        real amplitude, offset, from, stop, start, elapsed, phase, next_edge, next_sample;
        integer every, edge_count, sample_count, record;
        bit stepped, half;

        if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("offset=%f", offset)
                || !$value$plusargs("from=%f", from) || !$value$plusargs("stop=%f", stop)
                || !$value$plusargs("every=%d", every) || every < 1) begin
            $display("+amplitude, +offset, +from, +stop and +every must be given");
            $fatal(1);
        end
        stepped = $test$plusargs("stepped");
        half = $test$plusargs("half");

        @(posedge done);
        start = $realtime;
        record = $fopen("model_tone.dat", "w");
        $fwrite(record, "time rfin outi outq outip outin outqp outqn\n");
        edge_count = 0;
        sample_count = 0;
        while ($realtime < start + stop) begin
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
            phase = !stepped ? 0.0 : (elapsed < 300.0) ? 0.0 : (half || elapsed >= 550.0) ? PI : PI / 2;
            rfin = `RFIN_DC + amplitude * $cos(2 * PI * elapsed * 1e-9 * (`FLO + offset) + phase);
            #0 if (elapsed >= from && sample_count % every == 0)
                $fwrite(record, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", elapsed * 1e-9, rfin - `RFIN_DC,
                        outip - outin, outqp - outqn, outip, outin, outqp, outqn);
        end
        $fclose(record);
        $finish;
    end

endmodule
