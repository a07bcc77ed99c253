`timescale 1ns / 1fs

// Testbench code: blocking assignments on clock edges, sums set where declared, delays computed
// from absolute times, and RST_N shared by the flops and the waits
/* verilator lint_off BLKSEQ */
/* verilator lint_off PROCASSINIT */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */

module model_calibration_tb;

    // model_draws.svh, written by tools/model_calibration.py, holds FLO, SUPPLY, RFIN_DC, RUNS, the model's
    // parameters without its offsets, and the functions offset_i, offset_q and comparator_offset.
`include "model_draws.svh"

    localparam real LO_PERIOD = 1e9 / `FLO;     // ns
    localparam real SETTLE = 500.0;              // ns of reception before the average, nine time constants
    localparam int  PERIODS = 100;               // whole LO periods averaged
    localparam real SAMPLE = 0.001;              // ns after a CLK2X edge
    localparam real TIMEOUT = 3000.0;            // ns for every DONE

    real  vdd = `SUPPLY;
    logic clk2x = 1'b0, calclk = 1'b0, rst_n = 1'b0;
    bit   measuring = 1'b0;
    bit   measured = 1'b0;
    bit   [`RUNS-1:0] done;
    integer record;

    // CALCLK 10 MHz, first rising edge at 100 ns, RST_N released at 120 ns
    initial begin
        #100 calclk = 1'b1;
        forever #50 calclk = ~calclk;
    end
    initial #120 rst_n = 1'b1;

    // RUNS
    // The offsets are parameters of the model, so each draw has its own instance. All share
    // CALCLK, RST_N and CLK2X.
    for (genvar run = 0; run < `RUNS; run++) begin : runs
        real  outip, outin, outqp, outqn;
        real  sum_i = 0.0, sum_q = 0.0;
        int   samples = 0;
        int   clocks = 0;
        logic cal_done;

        leemix_model #(`MODEL_PARAMETERS, .OFFSET_I(offset_i(run)), .OFFSET_Q(offset_q(run)),
                       .CMP_OFFSET(comparator_offset(run))) dut (
            .VDD(vdd), .VSS(0.0), .RFIN(`RFIN_DC), .CLK2X(clk2x), .CALCLK(calclk), .RST_N(rst_n),
            .BIAS1(1'b0), .BIAS0(1'b0), .OUTIP(outip), .OUTIN(outin), .OUTQP(outqp), .OUTQN(outqn),
            .CAL_DONE(cal_done)
        );

        assign done[run] = (cal_done === 1'b1);

        // Rising edges after RST_N rose, up to and including the one that raises DONE
        always @(posedge calclk) if (rst_n === 1'b1 && cal_done !== 1'b1) clocks += 1;

        always @(clk2x) if (measuring) begin
            #(SAMPLE);
            sum_i += outip - outin;
            sum_q += outqp - outqn;
            samples += 1;
        end

        initial begin
            wait (measured);
            $fwrite(record, "%0d %0d %0d %0d %b %0d %.12e %.12e\n", run, dut.dac_i, dut.dac_q, clocks, cal_done,
                    samples, sum_i / samples, sum_q / samples);
        end
    end

    // RECEPTION
    // CLK2X edges are scheduled on absolute times from the start, so rounding never shifts the LO.
    // The averages take the outputs just after each edge, four per LO period.
    initial begin : reception
        real start;
        int edges, settle_edges;
        record = $fopen("model_calibration.dat", "w");
        $fwrite(record, "run code_i code_q clocks done samples out_i out_q\n");

        fork : calibration
            wait (&done);
            #(TIMEOUT);
        join_any
        disable calibration;
        start = $realtime;
        settle_edges = $rtoi(4 * SETTLE / LO_PERIOD);
        for (edges = 1; edges <= settle_edges + 4 * PERIODS; edges++) begin
            #(start + edges * LO_PERIOD / 4 - $realtime);
            if (edges == settle_edges + 1) measuring = 1'b1;
            clk2x = ~clk2x;
        end
        #(LO_PERIOD / 8) measuring = 1'b0;
        measured = 1'b1;
        #1 $fclose(record);
        $display("model_calibration_tb: %0d runs", `RUNS);
        $finish;
    end

endmodule
