// Testbench of the model's baseband response: calibration, then a tone of +amplitude (V) at the LO plus +offset (Hz).
`timescale 1ns / 1fs
`include "model_params.svh"

module model_response_tb;

    localparam real LO_PERIOD = 1e9 / `FLO;         // ns
    localparam real SAMPLE = LO_PERIOD / 32;
    localparam real SETTLE = 400.0;                  // ns after DONE

    real  vdd = `SUPPLY;
    real  rfin = 0.0;
    logic clk2x = 1'b0, calclk = 1'b0, rst_n = 1'b0;
    real  outip, outin, outqp, outqn;
    logic done;
    real  offset, amplitude, window, start, elapsed;
    integer record;

    leemix_model #(`MODEL_PARAMETERS) dut (
        .VDD(vdd), .VSS(0.0), .RFIN(rfin), .CLK2X(clk2x), .CALCLK(calclk), .RST_N(rst_n),
        .BIAS1(1'b0), .BIAS0(1'b0), .OUTIP(outip), .OUTIN(outin), .OUTQP(outqp), .OUTQN(outqn),
        .CAL_DONE(done)
    );

    initial begin
        #100 calclk = 1'b1;
        forever #50 calclk = ~calclk;
    end
    initial #120 rst_n = 1'b1;

    // LO AND TONE
    // Records whole periods of the offset, at least 400 ns, after the settling time.
    initial begin : reception
        integer edge_count, sample_count, decimation;
        real next_edge, next_sample, stop;

        if (!$value$plusargs("offset=%f", offset) || !$value$plusargs("amplitude=%f", amplitude)) begin
            $display("+offset and +amplitude must be given");
            $fatal(1);
        end
        window = 1e9 / offset;
        window = window * $ceil(400.0 / window);
        decimation = 1 + $rtoi(window / 4000.0 / SAMPLE);
        stop = SETTLE + window + 2 * decimation * SAMPLE;

        @(posedge done);
        start = $realtime;
        record = $fopen("model_response.dat", "w");
        $fwrite(record, "time outi outq\n");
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
            rfin = amplitude * $cos(2 * 3.14159265358979 * elapsed * (1e-9 * `FLO + 1e-9 * offset));
            #0 if (elapsed >= SETTLE && sample_count % decimation == 0)
                $fwrite(record, "%.9e %.9e %.9e\n", elapsed * 1e-9, outip - outin, outqp - outqn);
        end
        $fclose(record);
        $finish;
    end

endmodule
