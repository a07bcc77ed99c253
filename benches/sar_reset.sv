`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD     = 100.0;   // ns, CALCLK
    localparam real FIRST_EDGE = 100.0;
    localparam real SAMPLE     = 0.001;   // ns after an event
    localparam int  EDGES      = 8;       // CALCLK edges sampled in reset, rising and falling
    localparam int  UNITS      = 3;

    logic calclk = 1'b0;
    logic [UNITS-1:0] rst_n;
    logic [16:0] outputs [0:UNITS-1];
    int samples = 0;
    int unknown = 0;
    bit [UNITS-1:0] finished = '0;

    initial begin
        #(FIRST_EDGE) calclk = 1'b1;
        forever #(PERIOD / 2) calclk = ~calclk;
    end

    // The comparator input is left unknown, as reset must not depend on it
    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        logic [5:0] dac_i, dac_q;
        logic sel_q, cmp_clk, lo_hold, lna_en, done;

        cal_sar dut (
            .clk(calclk), .rst_n(rst_n[unit]), .cmp(1'bx),
            .dac_i(dac_i), .dac_q(dac_q), .sel_q(sel_q), .cmp_clk(cmp_clk),
            .lo_hold(lo_hold), .lna_en(lna_en), .done(done)
        );

        assign outputs[unit] = {dac_i, dac_q, sel_q, cmp_clk, lo_hold, lna_en, done};
    end

    // Bit by bit with !==, as Icarus misreads $isunknown on a bit of an array element
    function automatic int unknown_bits(input logic [16:0] value);
        int bits;
        bits = 0;
        for (int index = 0; index < 17; index++) bits += (value[index] !== 1'b0 && value[index] !== 1'b1);
        return bits;
    endfunction

    task automatic count(input int unit, input string when);
        int bits;
        bits = unknown_bits(outputs[unit]);
        samples += 1;
        unknown += bits;
        if (bits > 0) $display("unit %0d %s at %0.3f ns: %0d outputs unknown (%b)", unit, when, $realtime, bits,
                               outputs[unit]);
    endtask

    task automatic hold_in_reset(input int unit);
        repeat (EDGES) begin
            @(calclk);
            #(SAMPLE) count(unit, calclk ? "after a rising edge" : "after a falling edge");
        end
        finished[unit] = 1'b1;
    endtask

    task automatic expect_unknown_before(input int unit);
        if (unknown_bits(outputs[unit]) == 0) begin
            $display("sar_reset: unit %0d has known outputs before its reset, so the test shows nothing", unit);
            $fatal(1);
        end
    endtask

    task automatic fall_after(input int unit, input logic start, input real delay, input string when);
        rst_n[unit] = start;
        #(delay) expect_unknown_before(unit);
        rst_n[unit] = 1'b0;
        #(SAMPLE) count(unit, when);
        hold_in_reset(unit);
    endtask

    // FALLING EDGES FROM 1 IN THE HIGH HALF OF CALCLK, AND FROM X IN THE LOW HALF
    initial fall_after(0, 1'b1, 130, "as RST_N fell from 1");
    initial fall_after(1, 1'bx, 260, "as RST_N fell from x");

    // LOW FROM TIME ZERO, CALCLK RUNNING
    initial begin
        rst_n[2] = 1'b0;
        #(SAMPLE) count(2, "with RST_N low from time zero");
        hold_in_reset(2);
    end

    initial begin
        wait (&finished);
        $display("sar_reset: %0d samples of 17 outputs", samples);
        $display("unknown_outputs = %0d", unknown);
        $display("end of sar_reset");
        $finish;
    end

endmodule
