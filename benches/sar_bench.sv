`timescale 1ns / 1ps

// Testbench code: blocking assignments in clocked blocks, variables set where declared and again at reset
/* verilator lint_off BLKSEQ */
/* verilator lint_off PROCASSINIT */
/* verilator lint_off DECLFILENAME */

package sar_bench_setup;

    // MODEL AT tt_1v20_27C
    localparam real LNA_GAIN  = 9.83;
    localparam real LNA_A3    = -69.0;
    localparam real LNA_ROUT  = 158.2;
    localparam real RSW       = 27.13;
    localparam real CBB       = 81.45e-12;
    localparam real CSHUNT    = 20.66e-12;
    localparam real R1        = 514.0;
    localparam real AMP_GAIN  = 3.108;
    localparam real AMP_POLE  = 14.60e6;
    localparam real VCM_RATIO = 0.300;
    localparam real DAC_LSB   = -0.1423e-3;
    localparam real RFIN_DC   = 0.6375;

    // The model runs at 50 ps steps to keep the bench near 5 s. The reference below solves the
    // same network exactly, and DECISION_MARGIN covers the difference from the Euler steps.
    localparam real STEP = 50e-12;

    // TIMING
    localparam real PERIOD     = 100.0;   // ns, CALCLK
    localparam real FIRST_EDGE = 100.0;   // ns, first rising CALCLK edge
    localparam real SAMPLE     = 0.001;   // ns after an edge
    localparam int  DONE_EDGE  = 15;
    localparam int  AFTER_DONE = 4;       // clocks checked after DONE
    localparam int  TIMEOUT    = 25;      // clocks to wait for DONE

    // SEARCH
    localparam int  MID_CODE  = 32;
    localparam logic [5:0] MID_WORD = 6'd32;
    localparam real CODE      = -DAC_LSB;                        // V of input offset per code
    localparam real NG_CAL    = 1 + AMP_GAIN * R1 / (R1 + RSW);
    localparam real DECISION_MARGIN = 2e-6;                      // V at the amplifier output
    localparam real PI        = 3.14159265358979;

endpackage


module sar_unit #(
    parameter int  UNIT         = 0,
    parameter real OFFSET_I     = 0.0,
    parameter real OFFSET_Q     = 0.0,
    parameter real CMP_OFFSET   = 0.0,
    parameter real FIRST_PHASE  = 20.0,   // ns after a rising CALCLK edge
    parameter real ASSERT_PHASE = 30.0,
    parameter real SECOND_PHASE = 20.0,
    parameter int  ABORT_EDGE   = 0       // edge after release on which the first run is cut short, 0 for none
) (
    input  logic calclk,
    output int   checks,
    output int   failures,
    output int   calibrations,
    output bit   finished
);

    import sar_bench_setup::*;

    logic rst_n = 1'b1;
    /* verilator lint_off UNUSEDSIGNAL */
    real  outip, outin, outqp, outqn;
    /* verilator lint_on UNUSEDSIGNAL */
    logic done;
    wire  [16:0] outputs = {dut.dac_i, dut.dac_q, dut.sel_q, dut.cmp_clk, dut.lo_hold, dut.lna_en, done};

    // RFIN names its package, because Icarus takes an imported name in a port connection for an
    // implicit one-bit wire
    leemix_model #(
        .LNA_GAIN(LNA_GAIN), .LNA_A3(LNA_A3), .LNA_ROUT(LNA_ROUT), .RSW(RSW), .CBB(CBB), .CSHUNT(CSHUNT),
        .R1(R1), .AMP_GAIN(AMP_GAIN), .AMP_POLE(AMP_POLE), .VCM_RATIO(VCM_RATIO), .RFIN_DC(RFIN_DC),
        .OFFSET_I(OFFSET_I), .OFFSET_Q(OFFSET_Q), .DAC_LSB(DAC_LSB), .CMP_OFFSET(CMP_OFFSET), .STEP(STEP)
    ) dut (
        .VDD(1.2), .VSS(0.0), .RFIN(sar_bench_setup::RFIN_DC), .CLK2X(1'b0), .CALCLK(calclk), .RST_N(rst_n),
        .BIAS1(1'b0), .BIAS0(1'b0), .OUTIP(outip), .OUTIN(outin), .OUTQP(outqp), .OUTQN(outqn),
        .CAL_DONE(done)
    );

`ifdef SAR_BENCH_CMP_UNKNOWN
    initial force dut.cmp = 1'bx;
`endif

    int  run = 0;
    bit  released = 1'b0;
    bit  reset_seen = 1'b0;
    real reset_time;
    int  edge_count = 0;                  // rising CALCLK edges since RST_N rose
    int  strobes = 0;
    int  done_edge;
    int  decision [1:12];                 // 0 or 1 from the reference, -1 for either
    logic [5:0]  expected_i = MID_WORD, expected_q = MID_WORD;
    logic [63:0] allowed_i, allowed_q;
    real worst_model_error = 0.0;

    initial begin
        checks = 0;
        failures = 0;
        calibrations = 0;
        finished = 1'b0;
    end

    // CHECKS
    function automatic void expect_true(input bit condition, input string what);
        checks += 1;
        if (!condition) begin
            failures += 1;
            $display("FAIL unit %0d run %0d edge %0d at %0.3f ns: %s", UNIT, run, edge_count, $realtime, what);
        end
    endfunction

    function automatic void expect_outputs(input logic [5:0] code_i, input logic [5:0] code_q, input logic select,
                                           input logic hold, input logic finished_search, input string phase);
        expect_true(dut.dac_i === code_i, $sformatf("%s: dac_i %b, expected %b", phase, dut.dac_i, code_i));
        expect_true(dut.dac_q === code_q, $sformatf("%s: dac_q %b, expected %b", phase, dut.dac_q, code_q));
        expect_true(dut.sel_q === select, $sformatf("%s: sel_q %b, expected %b", phase, dut.sel_q, select));
        expect_true(dut.lo_hold === hold, $sformatf("%s: lo_hold %b, expected %b", phase, dut.lo_hold, hold));
        expect_true(dut.lna_en === !hold, $sformatf("%s: lna_en %b, expected %b", phase, dut.lna_en, !hold));
        expect_true(done === finished_search, $sformatf("%s: done %b, expected %b", phase, done, finished_search));
    endfunction

    function automatic void expect_reset_state(input string phase);
        expect_outputs(MID_WORD, MID_WORD, 1'b0, 1'b1, 1'b0, phase);
        expect_true(dut.cmp_clk === 1'b0, $sformatf("%s: cmp_clk %b in reset", phase, dut.cmp_clk));
    endfunction

    // REFERENCE
    // The differential baseband node and the amplifier output of each channel, solved exactly
    // between changes of code or HOLD. With HOLD high the switches short each pair through RSW;
    // after DONE with CLK2X held low every switch is open.
    real ref_diff [0:1] = '{0.0, 0.0};
    real ref_out  [0:1] = '{0.0, 0.0};
    real ref_time = 0.0;
    int  ref_code [0:1] = '{MID_CODE, MID_CODE};
    bit  ref_hold = 1'b1;

    function automatic real input_offset(input int channel, input int code);
        return ((channel != 0) ? OFFSET_Q : OFFSET_I) + (code - MID_CODE) * DAC_LSB;
    endfunction

    task automatic settle(inout real diff, inout real out, input real offset, input bit hold, input real span);
        real conductance, rate, pole, diff_end, out_end, start, coupling;
        conductance = 1.0 / R1 + (hold ? 1.0 / RSW : 0.0);
        rate = conductance / (CSHUNT + 2 * CBB);
        pole = 2 * PI * AMP_POLE;
        diff_end = offset / R1 / conductance;
        out_end = -AMP_GAIN * diff_end + (1 + AMP_GAIN) * offset;
        start = diff - diff_end;
        coupling = -AMP_GAIN * pole * start / (pole - rate);
        out = out_end + (out - out_end - coupling) * $exp(-pole * span) + coupling * $exp(-rate * span);
        diff = diff_end + start * $exp(-rate * span);
    endtask

    // Array elements go through locals, as Icarus crashes on them as inout arguments
    task automatic reference_advance();
        real span, diff, out;
        span = ($realtime - ref_time) * 1e-9;
        for (int channel = 0; channel < 2; channel++) begin
            diff = ref_diff[channel];
            out = ref_out[channel];
            settle(diff, out, input_offset(channel, ref_code[channel]), ref_hold, span);
            ref_diff[channel] = diff;
            ref_out[channel] = out;
        end
        ref_time = $realtime;
    endtask

    always @(dut.dac_i or dut.dac_q or dut.lo_hold) begin
        reference_advance();
        if (!$isunknown(dut.dac_i)) ref_code[0] = {26'd0, dut.dac_i};
        if (!$isunknown(dut.dac_q)) ref_code[1] = {26'd0, dut.dac_q};
        ref_hold = (dut.lo_hold !== 1'b0);
    end

    // IDEAL SEARCH
    // Successive approximation on the settled output. A trial whose settled output lies within
    // twice the amplifier's settling error of zero may go either way, which leaves one code open.
    real settling;

    initial begin : settling_error
        /* verilator lint_off UNUSEDSIGNAL */
        real diff, out;
        /* verilator lint_on UNUSEDSIGNAL */
        diff = 0.0;
        out = 0.0;
        settle(diff, out, 1.0, 1'b1, PERIOD / 2 * 1e-9);
        settling = (out > NG_CAL ? out - NG_CAL : NG_CAL - out) / NG_CAL;
    end

    function automatic logic [63:0] settled_codes(input int channel, input int bit_index, input int trial,
                                                  input int previous);
        real settled, tolerance;
        logic [63:0] found;
        int next;
        found = '0;
        settled = NG_CAL * input_offset(channel, trial) + CMP_OFFSET;
        tolerance = 2 * settling * NG_CAL * CODE * (trial > previous ? trial - previous : previous - trial)
                    + DECISION_MARGIN;
        for (int keep = 0; keep < 2; keep++) begin
            if ((keep != 0) ? settled > -tolerance : settled < tolerance) begin
                next = (keep != 0) ? trial : trial & ~(1 << bit_index);
                if (bit_index == 0) found[next] = 1'b1;
                else found |= settled_codes(channel, bit_index - 1, next | (1 << (bit_index - 1)), trial);
            end
        end
        return found;
    endfunction

    function automatic string code_list(input logic [63:0] codes);
        string text;
        text = "";
        for (int code = 0; code < 64; code++)
            if (codes[code]) text = {text, (text == "") ? "" : " ", $sformatf("%0d", code)};
        return text;
    endfunction

    initial begin
        #0;
        allowed_i = settled_codes(0, 5, MID_CODE, MID_CODE);
        allowed_q = settled_codes(1, 5, MID_CODE, MID_CODE);
        if (OFFSET_I / CODE > MID_CODE) expect_true(allowed_i == 64'd1 << 63, "reference I code not saturated at 63");
        if (OFFSET_I / CODE < -MID_CODE) expect_true(allowed_i == 64'd1, "reference I code not saturated at 0");
        if (OFFSET_Q / CODE > MID_CODE) expect_true(allowed_q == 64'd1 << 63, "reference Q code not saturated at 63");
        if (OFFSET_Q / CODE < -MID_CODE) expect_true(allowed_q == 64'd1, "reference Q code not saturated at 0");
    end

    // RESET
    always @(negedge rst_n) begin
        released = 1'b0;
        edge_count = 0;
        strobes = 0;
        expected_i = MID_WORD;
        expected_q = MID_WORD;
        if (!reset_seen) reset_time = $realtime;
        reset_seen = 1'b1;
        #(SAMPLE) expect_reset_state("RST_N fall");
        expect_true(!$isunknown(outputs), $sformatf("outputs %b after RST_N fell", outputs));
    end

    always @(posedge rst_n) begin
        released = 1'b1;
        done_edge = 0;
        for (int index = 1; index <= 12; index++) decision[index] = -1;
    end

    always @(outputs) begin
        if (reset_seen && $realtime > reset_time)
            expect_true(!$isunknown(outputs), $sformatf("outputs %b", outputs));
    end

    // STROBES
    // Only after the first reset, because flops that start at random values in Verilator may
    // raise a strobe at time zero.
    always @(posedge dut.cmp_clk) if (reset_seen) begin : strobe
        bit  channel;
        real value;
        strobes += 1;
        expect_true(calclk === 1'b0, "strobe while CALCLK is high");
        expect_true(released && edge_count >= 3 && edge_count <= 14 && strobes <= 12,
                    $sformatf("strobe %0d outside the search", strobes));
        channel = (strobes > 6);
        expect_true(dut.sel_q === channel, $sformatf("strobe %0d with sel_q %b", strobes, dut.sel_q));
        reference_advance();
        value = ref_out[channel] + CMP_OFFSET;
        if (strobes >= 1 && strobes <= 12)
            decision[strobes] = (value > DECISION_MARGIN) ? 1 : (value < -DECISION_MARGIN) ? 0 : -1;

        #(SAMPLE) value = (channel ? dut.out_q : dut.out_i) - ref_out[channel];
        if (value < 0) value = -value;
        if (value > worst_model_error) worst_model_error = value;
        expect_true(value <= DECISION_MARGIN,
                    $sformatf("model output %0.3f uV from the reference at strobe %0d", value * 1e6, strobes));
    end

    always @(negedge calclk) begin
        #(SAMPLE) expect_true(dut.cmp_clk === (released && edge_count >= 3 && edge_count <= 14),
                              $sformatf("cmp_clk %b in the low half after edge %0d", dut.cmp_clk, edge_count));
    end

    // RISING EDGES
    task automatic take_decision(input int index);
        bit channel;
        int bit_index;
        logic observed;
        logic [5:0] code;
        channel = (index > 6);
        bit_index = 5 - (index - 1) % 6;
        code = channel ? expected_q : expected_i;
        observed = channel ? dut.dac_q[bit_index] : dut.dac_i[bit_index];
        if (decision[index] < 0) begin
            expect_true(!$isunknown(observed), $sformatf("decision %0d unknown", index));
            code[bit_index] = observed;
        end else begin
            expect_true(observed === decision[index][0],
                        $sformatf("decision %0d kept %b, reference %0d", index, observed, decision[index]));
            code[bit_index] = decision[index][0];
        end
        if (bit_index > 0) code[bit_index - 1] = 1'b1;
        if (channel) expected_q = code;
        else expected_i = code;
    endtask

    always @(posedge calclk) begin
        if (released) edge_count += 1;
        #(SAMPLE);
        if (!released) begin
            expect_reset_state("reset");
        end else begin
            if (edge_count >= 4 && edge_count <= DONE_EDGE) take_decision(edge_count - 3);
            expect_outputs(expected_i, expected_q, edge_count >= 9, edge_count < DONE_EDGE, edge_count >= DONE_EDGE,
                           edge_count <= 2 ? "synchroniser" : edge_count < DONE_EDGE ? "search" : "after DONE");
            expect_true(dut.cmp_clk === 1'b0, "cmp_clk high after a rising edge");
            expect_true(strobes == (edge_count <= 3 ? 0 : edge_count < DONE_EDGE ? edge_count - 3 : 12),
                        $sformatf("%0d strobes by edge %0d", strobes, edge_count));
            if (edge_count == DONE_EDGE) begin
                expect_true(allowed_i[dut.dac_i] === 1'b1,
                            $sformatf("dac_i %0d, ideal search gives %s", dut.dac_i, code_list(allowed_i)));
                expect_true(allowed_q[dut.dac_q] === 1'b1,
                            $sformatf("dac_q %0d, ideal search gives %s", dut.dac_q, code_list(allowed_q)));
            end
        end
        expect_true(!$isunknown(outputs), $sformatf("outputs %b at a rising edge", outputs));
    end

    always @(posedge done) done_edge = edge_count;

    // STIMULUS
    task automatic release_after_edge(input real phase);
        @(posedge calclk);
        #(phase) rst_n = 1'b1;
    endtask

    // disable fork ends this unit's own waits only. Verilator's disable of a named block in a
    // task ends that block in every unit.
    task automatic complete_run();
        fork
            @(posedge done);
            repeat (TIMEOUT) @(posedge calclk);
        join_any
        disable fork;
        #(SAMPLE);
        expect_true(done === 1'b1 && done_edge == DONE_EDGE,
                    $sformatf("DONE %b, rose on edge %0d", done, done_edge));
        calibrations += 1;
        $display("unit %0d run %0d: codes %0d %0d, ideal I %s, Q %s", UNIT, run, dut.dac_i, dut.dac_q,
                 code_list(allowed_i), code_list(allowed_q));
        repeat (AFTER_DONE) @(posedge calclk);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        release_after_edge(FIRST_PHASE);
        if (ABORT_EDGE > 0) begin
            repeat (ABORT_EDGE) @(posedge calclk);
        end else begin
            complete_run();
            @(posedge calclk);
        end
        #(ASSERT_PHASE) rst_n = 1'b0;

        run = 1;
        repeat (2) @(posedge calclk);
        release_after_edge(SECOND_PHASE);
        complete_run();
        $display("unit %0d: model within %0.3f uV of the reference at the strobes, settling error %0.2e",
                 UNIT, worst_model_error * 1e6, settling);
        finished = 1'b1;
    end

endmodule


module sar_bench;

    import sar_bench_setup::*;

    localparam int UNITS = 7;
    localparam real STOP = 12000.0;       // ns

    logic calclk = 1'b0;
    int   checks [0:UNITS-1];
    int   failures [0:UNITS-1];
    int   calibrations [0:UNITS-1];
    bit   finished [0:UNITS-1];

    initial begin
        #(FIRST_EDGE) calclk = 1'b1;
        forever #(PERIOD / 2) calclk = ~calclk;
    end

    // CASES
    // Offsets in trim codes of input offset, comparator offset in V at the amplifier output,
    // RST_N released and asserted at the given ns after a rising CALCLK edge.
    sar_unit #(.UNIT(0), .OFFSET_I(0.0), .OFFSET_Q(1 * CODE), .CMP_OFFSET(0.0),
               .FIRST_PHASE(20.0), .ASSERT_PHASE(30.0), .SECOND_PHASE(0.01))
        unit0 (.calclk(calclk), .checks(checks[0]), .failures(failures[0]), .calibrations(calibrations[0]),
               .finished(finished[0]));

    sar_unit #(.UNIT(1), .OFFSET_I(-1 * CODE), .OFFSET_Q(16 * CODE), .CMP_OFFSET(0.0),
               .FIRST_PHASE(49.99), .ASSERT_PHASE(75.0), .SECOND_PHASE(50.01))
        unit1 (.calclk(calclk), .checks(checks[1]), .failures(failures[1]), .calibrations(calibrations[1]),
               .finished(finished[1]));

    sar_unit #(.UNIT(2), .OFFSET_I(-16 * CODE), .OFFSET_Q(32 * CODE), .CMP_OFFSET(0.0),
               .FIRST_PHASE(75.0), .ASSERT_PHASE(0.01), .SECOND_PHASE(99.99))
        unit2 (.calclk(calclk), .checks(checks[2]), .failures(failures[2]), .calibrations(calibrations[2]),
               .finished(finished[2]));

    sar_unit #(.UNIT(3), .OFFSET_I(-32 * CODE), .OFFSET_Q(48 * CODE), .CMP_OFFSET(0.0),
               .FIRST_PHASE(0.01), .ASSERT_PHASE(99.99), .SECOND_PHASE(25.0))
        unit3 (.calclk(calclk), .checks(checks[3]), .failures(failures[3]), .calibrations(calibrations[3]),
               .finished(finished[3]));

    sar_unit #(.UNIT(4), .OFFSET_I(-48 * CODE), .OFFSET_Q(0.37 * CODE), .CMP_OFFSET(1.5e-3),
               .FIRST_PHASE(99.99), .ASSERT_PHASE(50.01), .SECOND_PHASE(75.0))
        unit4 (.calclk(calclk), .checks(checks[4]), .failures(failures[4]), .calibrations(calibrations[4]),
               .finished(finished[4]));

    sar_unit #(.UNIT(5), .OFFSET_I(2.6 * CODE), .OFFSET_Q(-5.5 * CODE), .CMP_OFFSET(-1.5e-3),
               .FIRST_PHASE(50.01), .ASSERT_PHASE(49.99), .SECOND_PHASE(20.0))
        unit5 (.calclk(calclk), .checks(checks[5]), .failures(failures[5]), .calibrations(calibrations[5]),
               .finished(finished[5]));

    // The first run is cut short by RST_N during the sixth strobe
    sar_unit #(.UNIT(6), .OFFSET_I(1e-3), .OFFSET_Q(-2e-3), .CMP_OFFSET(0.0),
               .FIRST_PHASE(20.0), .ASSERT_PHASE(70.0), .SECOND_PHASE(49.99), .ABORT_EDGE(8))
        unit6 (.calclk(calclk), .checks(checks[6]), .failures(failures[6]), .calibrations(calibrations[6]),
               .finished(finished[6]));

    initial begin : summary
        int total_checks, total_failures, total_calibrations;
        bit all_finished;
        all_finished = 1'b0;
        while (!all_finished && $realtime < STOP) begin
            #(PERIOD);
            all_finished = 1'b1;
            for (int unit = 0; unit < UNITS; unit++) all_finished &= finished[unit];
        end

        total_checks = 0;
        total_failures = 0;
        total_calibrations = 0;
        for (int unit = 0; unit < UNITS; unit++) begin
            total_checks += checks[unit];
            total_failures += failures[unit];
            total_calibrations += calibrations[unit];
            if (!finished[unit]) begin
                total_failures += 1;
                $display("FAIL unit %0d still running at %0.1f ns", unit, $realtime);
            end
        end
        $display("sar_bench: %0d checks over %0d calibrations", total_checks, total_calibrations);
        $display("failures = %0d", total_failures);
        $display("end of sar_bench");
        $finish;
    end

endmodule
