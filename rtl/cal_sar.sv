// Power-up offset calibration of the I and Q baseband amplifiers by successive approximation.
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] dac_i,
    output logic [5:0] dac_q,
    output logic       sel_q,
    output logic       cmp_clk,
    output logic       lo_hold,
    output logic       lna_en,
    output logic       done
);

    localparam logic [5:0] MID_CODE = 6'd32;

    logic [1:0] reset_sync;
    logic       run_n;
    logic       active;
    logic [3:0] trial;     // 0 to 5: I bits 5..0, 6 to 11: Q bits 5..0
    logic [2:0] bit_index;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // Strobe in the low half of CALCLK. active only changes just after a
    // rising edge, while ~clk is low, so the gated strobe has no glitch.
    assign cmp_clk = active & ~clk;

    assign bit_index = (trial < 4'd6) ? 3'd5 - trial[2:0] : 3'd5 - (trial[2:0] - 3'd6);

    // SEARCH
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            active  <= 1'b0;
            trial   <= 4'd0;
            dac_i   <= MID_CODE;
            dac_q   <= MID_CODE;
            sel_q   <= 1'b0;
            lo_hold <= 1'b1;
            lna_en  <= 1'b0;
            done    <= 1'b0;
        end else if (!active && !done) begin
            active <= 1'b1;
        end else if (active) begin
            if (trial < 4'd6) dac_i[bit_index] <= cmp;
            else              dac_q[bit_index] <= cmp;

            if (trial == 4'd11) begin
                active  <= 1'b0;
                done    <= 1'b1;
                lo_hold <= 1'b0;
                lna_en  <= 1'b1;
            end else begin
                trial <= trial + 4'd1;
                if (trial < 4'd5)       dac_i[bit_index - 3'd1] <= 1'b1;
                else if (trial == 4'd5) sel_q <= 1'b1;
                else                    dac_q[bit_index - 3'd1] <= 1'b1;
            end
        end
    end

endmodule
