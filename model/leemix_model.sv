// Real-number model of the Leemix receiver front end around the unchanged calibration logic.
// Defaults are the block simulations at tt_1v20_27C; the model bench writes them for each corner.
`timescale 1ns / 1ps

module leemix_model #(
    // LNA, Thevenin at its output from the pin voltage about its DC level
    parameter real LNA_GAIN   = 9.83,     // open-circuit output over RFIN below the output pole, inverting
    parameter real LNA_A3     = -69.0,    // third-order term, 1/V^2, held at its peak beyond the turning point
    parameter real LNA_ROUT   = 158.2,    // ohm
    parameter real LNA_COUT   = 0.376e-12, // at the mixer's RF node
    parameter real RFIN_DC    = 0.6375,   // V, the pin's own bias

    // mixer
    parameter real RSW        = 27.1,     // ohm
    parameter real CBB        = 81.4e-12, // floating, across each pair
    parameter real CSHUNT     = 20.7e-12, // each baseband node to VSS

    // baseband amplifier
    parameter real R1         = 514.0,    // ohm, each input
    parameter real AMP_GAIN   = 3.11,     // closed loop, output over input at R1
    parameter real AMP_POLE   = 14.6e6,   // Hz
    parameter real VCM_RATIO  = 0.3,      // VCM over VDD
    parameter real SWING_RATIO = 0.505,   // largest differential output over VDD
    parameter real KNEE       = 0.8,      // fraction of the swing that stays linear

    // offsets and trim
    parameter real OFFSET_I   = 0.0,      // input-referred, V
    parameter real OFFSET_Q   = 0.0,
    parameter real DAC_LSB    = -0.142e-3, // input-referred, V per code, codes 0 to 63 about 32
    parameter real CMP_OFFSET = 0.0,      // at the amplifier outputs, V

    // time steps
    parameter real STEP       = 20e-12,   // longest integration step, s
    parameter real TICK       = 0.5e-9    // s between output updates with no event
) (
    input  real  VDD,
    input  real  VSS,
    input  real  RFIN,                    // pin voltage
    input  logic CLK2X,
    input  logic CALCLK,
    input  logic RST_N,
    /* verilator lint_off UNUSEDSIGNAL */
    // The blocks were not characterised over the bias trim
    input  logic BIAS1,
    input  logic BIAS0,
    /* verilator lint_on UNUSEDSIGNAL */
    output real  OUTIP,
    output real  OUTIN,
    output real  OUTQP,
    output real  OUTQN,
    output logic CAL_DONE
);

    localparam int  MID_CODE = 32;
    localparam real PI = 3.14159265358979;
    localparam real VDD_MIN = 1.08;
    localparam real VDD_MAX = 1.32;
    localparam real VSS_LIMIT = 1e-3;     // V, largest VSS taken as ground
    localparam real RFIN_WARNING = 0.25;  // V from RFIN_DC that marks a pin not driven at its bias

    // The cubic turns over at TURN and is held at its peak beyond it
    localparam real TURN = (LNA_A3 < 0.0) ? 1.0 / $sqrt(-3.0 * LNA_A3) : 0.0;
    localparam real PEAK = 2.0 * TURN / 3.0;

    // CALIBRATION LOGIC
    // A testbench that waits on these by level while cal_sar flops them asynchronously draws
    // SYNCASYNCNET from Verilator, which does not apply to a behavioural model.
    /* verilator lint_off SYNCASYNCNET */
    logic [5:0] dac_i, dac_q;
    logic       sel_q, cmp_clk, lo_hold, lna_en, cmp;
    /* verilator lint_on SYNCASYNCNET */

    cal_sar logic_core (
        .clk(CALCLK), .rst_n(RST_N), .cmp(cmp),
        .dac_i(dac_i), .dac_q(dac_q), .sel_q(sel_q), .cmp_clk(cmp_clk),
        .lo_hold(lo_hold), .lna_en(lna_en), .done(CAL_DONE)
    );

    // STATE
    // Baseband nodes as common and differential parts of each pair (I: BB0 and BB180,
    // Q: BB270 and BB90), amplifier outputs as differential voltages.
    real common_i, diff_i, common_q, diff_q;
    real out_i, out_q;
    real rf;
    real supply, ground;                  // VDD and VSS as last seen
    real last_time;

    // Inputs as they stood since last_time
    real rfin_held;
    int  quarter;                         // switch on: 0, 1, 2, 3 for LO0, LO90, LO180, LO270, -1 none
    bit  clock_held;
    bit  hold_held;
    bit  lna_held;
    int  code_i_held, code_q_held;

    initial begin
        common_i = 0.0;
        diff_i = 0.0;
        common_q = 0.0;
        diff_q = 0.0;
        out_i = 0.0;
        out_q = 0.0;
        rf = 0.0;
        last_time = 0.0;
        rfin_held = RFIN_DC;
        quarter = -1;
        clock_held = 1'b0;
        hold_held = 1'b1;
        lna_held = 1'b0;
        code_i_held = MID_CODE;
        code_q_held = MID_CODE;
        if (LNA_A3 > 0.0) $fatal(1, "leemix_model: LNA_A3 is %g per V^2, but the LNA compresses (LNA_A3 <= 0)", LNA_A3);
        if (SWING_RATIO <= 0.0 || KNEE <= 0.0 || KNEE >= 1.0)
            $fatal(1, "leemix_model: SWING_RATIO %g and KNEE %g must be positive, KNEE below 1", SWING_RATIO, KNEE);
    end

    // LARGE SIGNAL
    function automatic real lna_source(input real pin);
        real v;
        v = pin - RFIN_DC;
        if (LNA_A3 < 0.0 && v > TURN) return -LNA_GAIN * PEAK;
        if (LNA_A3 < 0.0 && v < -TURN) return LNA_GAIN * PEAK;
        return -LNA_GAIN * (v + LNA_A3 * v * v * v);
    endfunction

    // Linear up to KNEE of the swing, then a tanh onto the swing with matching slope
    function automatic real limit(input real value, input real swing);
        real knee, room, size, fall;
        if (swing <= 0.0) return 0.0;
        knee = KNEE * swing;
        room = swing - knee;
        size = (value < 0.0) ? -value : value;
        if (size <= knee) return value;
        fall = $exp(-2.0 * (size - knee) / room);
        size = knee + room * (1.0 - fall) / (1.0 + fall);
        return (value < 0.0) ? -size : size;
    endfunction

    function automatic real clamp(input real value, input real low, input real high);
        return (value < low) ? low : (value > high) ? high : value;
    endfunction

    // INTEGRATION
    // The network is linear between events, so its inputs stay as held while it is stepped
    // forward by Euler steps of at most STEP.
    task automatic advance(input real now);
        real span, step, source, vos_i, vos_q, node, swing;
        real v0, v90, v180, v270, i0, i90, i180, i270;
        real dcommon_i, ddiff_i, dcommon_q, ddiff_q;
        int steps;

        span = (now - last_time) * 1e-9;
        last_time = now;
        if (span <= 0.0) return;
        steps = $rtoi(span / STEP) + 1;
        step = span / steps;

        source = lna_held ? lna_source(rfin_held) : 0.0;
        vos_i = OFFSET_I + (code_i_held - MID_CODE) * DAC_LSB;
        vos_q = OFFSET_Q + (code_q_held - MID_CODE) * DAC_LSB;
        swing = SWING_RATIO * (supply - ground);

        repeat (steps) begin
            v0 = common_i + diff_i / 2;
            v180 = common_i - diff_i / 2;
            v270 = common_q + diff_q / 2;
            v90 = common_q - diff_q / 2;

            // switch currents into the baseband nodes
            // The RF node settles within a few ps, so it takes a backward Euler step, which
            // keeps the charge that LNA_COUT carries from one path into the next.
            i0 = 0.0; i90 = 0.0; i180 = 0.0; i270 = 0.0;
            if (hold_held) begin
                rf = (v0 + v90 + v180 + v270) / 4;
                i0 = (rf - v0) / RSW;
                i90 = (rf - v90) / RSW;
                i180 = (rf - v180) / RSW;
                i270 = (rf - v270) / RSW;
            end else begin
                case (quarter)
                    0: node = v0;
                    1: node = v90;
                    2: node = v180;
                    3: node = v270;
                    default: node = 0.0;
                endcase
                if (quarter >= 0)
                    rf = (LNA_COUT / step * rf + source / LNA_ROUT + node / RSW) / (LNA_COUT / step + 1 / LNA_ROUT + 1 / RSW);
                else
                    rf = (LNA_COUT / step * rf + source / LNA_ROUT) / (LNA_COUT / step + 1 / LNA_ROUT);
                case (quarter)
                    0: i0 = (rf - v0) / RSW;
                    1: i90 = (rf - v90) / RSW;
                    2: i180 = (rf - v180) / RSW;
                    3: i270 = (rf - v270) / RSW;
                    default: ;
                endcase
            end

            // nodes: shunt and floating capacitors, R1 into the summing nodes at +/- vos/2
            dcommon_i = ((i0 + i180) / 2 - common_i / R1) / CSHUNT;
            ddiff_i = (i0 - i180 - (diff_i - vos_i) / R1) / (CSHUNT + 2 * CBB);
            dcommon_q = ((i270 + i90) / 2 - common_q / R1) / CSHUNT;
            ddiff_q = (i270 - i90 - (diff_q - vos_q) / R1) / (CSHUNT + 2 * CBB);

            // amplifier: inverting gain about its input offset, one pole, limited at the swing
            out_i += step * 2 * PI * AMP_POLE * (limit(-AMP_GAIN * (diff_i - vos_i) + vos_i, swing) - out_i);
            out_q += step * 2 * PI * AMP_POLE * (limit(-AMP_GAIN * (diff_q - vos_q) + vos_q, swing) - out_q);

            common_i += step * dcommon_i;
            diff_i += step * ddiff_i;
            common_q += step * dcommon_q;
            diff_q += step * ddiff_q;
        end
    endtask

    task automatic drive_outputs;
        real vcm;
        vcm = VCM_RATIO * (supply - ground) + ground;
        OUTIP = clamp(vcm + out_i / 2, ground, supply);
        OUTIN = clamp(vcm - out_i / 2, ground, supply);
        OUTQP = clamp(vcm + out_q / 2, ground, supply);
        OUTQN = clamp(vcm - out_q / 2, ground, supply);
    endtask

    // SUPPLY CHECK
    // Only while RST_N is high, so that a supply may ramp during reset, and never at time zero,
    // where RST_N may arrive before VDD. A logic 1 on a real port reads 1.0, which this refuses.
    task automatic check_supply;
        if (RST_N === 1'b1 && (supply < VDD_MIN || supply > VDD_MAX || ground > VSS_LIMIT || ground < -VSS_LIMIT))
            $fatal(1, "leemix_model: VDD %g V, VSS %g V with RST_N high, outside 1.08 to 1.32 V and 0 V (a supply tied to logic 1 reads 1.0 V)",
                   supply, ground);
    endtask

    always @(VDD or VSS or RST_N) begin
        advance($realtime);
        supply = VDD;
        ground = VSS;
        if ($realtime > 0.0) check_supply();
        drive_outputs();
    end

    // EVENTS
    always @(RFIN or CLK2X or lo_hold or lna_en or dac_i or dac_q) begin
        advance($realtime);

        // phase generator: HOLD closes every switch, then LO0 and LO180 start on rising CLK2X
        if (lo_hold) quarter = -1;
        else if (CLK2X !== clock_held) begin
            if (CLK2X === 1'b1) quarter = (quarter == 1) ? 2 : 0;
            else if (CLK2X === 1'b0 && quarter >= 0) quarter = (quarter == 0) ? 1 : (quarter == 2) ? 3 : quarter;
        end
        clock_held = (CLK2X === 1'b1);
        hold_held = (lo_hold !== 1'b0);
        if (lna_en === 1'b1 && !lna_held && (RFIN - RFIN_DC > RFIN_WARNING || RFIN_DC - RFIN > RFIN_WARNING))
            $warning("leemix_model: RFIN is %g V as the LNA turns on; it is the pin voltage, biased at %g V", RFIN, RFIN_DC);
        lna_held = (lna_en === 1'b1);
        code_i_held = {26'd0, dac_i};
        code_q_held = {26'd0, dac_q};
        rfin_held = RFIN;
        drive_outputs();
    end

    // Between events the outputs still follow the amplifier's pole
    always begin
        #(TICK * 1e9);
        advance($realtime);
        supply = VDD;
        ground = VSS;
        check_supply();
        drive_outputs();
    end

    // COMPARATOR
    // StrongARM decision at the strobe, held by its latch
    initial cmp = 1'b0;
    always @(posedge cmp_clk) begin
        advance($realtime);
        drive_outputs();
        cmp <= ((sel_q ? out_q : out_i) + CMP_OFFSET) > 0.0;
    end

    initial drive_outputs();

endmodule
