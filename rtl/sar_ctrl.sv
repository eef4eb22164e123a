// sar_ctrl.sv ------------------------------------------------------------
// Conversion and offset calibration control of the SAR converter
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       lownoise,
    input  logic       decision,
    input  logic       cal,
    output logic       sample,
    output logic       park,
    output logic       comp_en,
    output logic       lownoise_reg,
    output logic [8:0] up_p,
    output logic [8:0] dn_p,
    output logic [8:0] up_n,
    output logic [8:0] dn_n,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_busy,
    output logic [7:0] trim
);

    // --------------------------------------------------------------------
    // Conversion cycles
    // --------------------------------------------------------------------
    localparam logic [3:0] LAST_TRACK    = 4'd3;
    localparam logic [3:0] FIRST_DECIDE  = 4'd4;
    localparam logic [3:0] LAST_MOVE     = 4'd12;
    localparam logic [3:0] LAST_DECIDE   = 4'd13;
    localparam logic [3:0] LOAD          = 4'd14;
    localparam logic [3:0] LAST_CYCLE    = 4'd15;

    // --------------------------------------------------------------------
    // Calibration steps, nine cycles each
    // --------------------------------------------------------------------
    // Steps 0 to 3 keep the top plates parked for 36 cycles. Step 14
    // replaces step 13 when the magnitude found is 127, so that every
    // mode takes 14 steps.
    localparam logic [3:0] SIGN          = 4'd4;
    localparam logic [3:0] FIRST_BIT     = 4'd5;
    localparam logic [3:0] LAST_BIT      = 4'd11;
    localparam logic [3:0] AT_CODE       = 4'd12;
    localparam logic [3:0] ABOVE_CODE    = 4'd13;
    localparam logic [3:0] AT_LIMIT      = 4'd14;
    localparam logic [3:0] LAST_SLOT     = 4'd8;

    localparam logic [7:0] TRIM_ZERO     = 8'h80;
    localparam logic [6:0] MAGNITUDE_TOP = 7'd127;

    // --------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------
    // park is high exactly when no conversion runs, so it doubles as the
    // idle flag. up_p and dn_n share the up bank, dn_p and up_n the down
    // bank, and the SAR result is the down bank plus the last decision.
    logic [3:0] cycle;
    logic [8:0] up;
    logic [8:0] down;
    logic       last_bit;
    logic [7:0] trim_other;

    assign up_p = up;
    assign dn_n = up;
    assign dn_p = down;
    assign up_n = down;

    // While cal_busy is high, cycle counts the slot within a step and the
    // data register holds the step and the count of high decisions.
    logic [3:0] slot;
    logic [3:0] step;
    logic [4:0] ones;

    assign slot = cycle;
    assign step = data[8:5];
    assign ones = data[4:0];

    // --------------------------------------------------------------------
    // Decoded conversion step
    // --------------------------------------------------------------------
    logic       converting;
    logic       can_begin;
    logic       begin_cal;
    logic       begin_conversion;
    logic       mode_change;
    logic       moving;
    logic [8:0] group_mask;
    logic [8:0] move_down;
    logic [8:0] move_up;

    assign converting       = !park;
    assign can_begin        = converting ? cycle == LAST_CYCLE : !cal_busy;
    assign begin_cal        = can_begin && cal;
    assign begin_conversion = can_begin && !cal && start;
    assign mode_change      = begin_conversion && lownoise != lownoise_reg;

    // The decision made in cycle c is bit 13 - c, and it moves group 12 - c.
    assign moving     = converting && cycle >= FIRST_DECIDE && cycle <= LAST_MOVE;
    assign group_mask = moving ? 9'h100 >> (cycle - FIRST_DECIDE) : 9'd0;
    assign move_down  = decision ? group_mask : 9'd0;
    assign move_up    = decision ? 9'd0 : group_mask;

    // --------------------------------------------------------------------
    // Decoded calibration step
    // --------------------------------------------------------------------
    logic       step_end;
    logic       mode_end;
    logic       sign;
    logic [4:0] ones_now;
    logic       majority;
    logic       above_wins;
    logic [6:0] magnitude;
    logic [6:0] trial;
    logic [6:0] magnitude_next;
    logic       sign_next;
    logic [3:0] step_next;
    logic [4:0] ones_next;

    assign step_end  = cal_busy && slot == LAST_SLOT;
    assign mode_end  = step_end && (step == ABOVE_CODE || step == AT_LIMIT);
    assign sign      = trim[7];
    assign magnitude = trim[6:0];

    // Nine decisions per search step, eighteen for the final choice
    assign ones_now   = ones + {4'd0, decision};
    assign majority   = ones_now >= 5'd5;
    assign above_wins = ones_now >= 5'd10;

    assign trial = step >= FIRST_BIT && step <= LAST_BIT ? 7'h01 << (LAST_BIT - step) : 7'd0;

    always_comb begin
        sign_next      = sign;
        magnitude_next = magnitude;
        step_next      = step;
        ones_next      = 5'd0;

        if (step_end) begin
            step_next = step + 4'd1;

            if (step == SIGN) begin
                sign_next      = majority;
                magnitude_next = 7'h40;
            end else if (trial != 7'd0) begin
                // Keep the bit on trial while the trip still lies on the sign's side
                if (majority != sign)
                    magnitude_next = magnitude & ~trial;
                magnitude_next = magnitude_next | (trial >> 1);
            end else if (step == AT_CODE) begin
                if (magnitude == MAGNITUDE_TOP)
                    step_next = AT_LIMIT;
                else begin
                    step_next      = ABOVE_CODE;
                    magnitude_next = magnitude + 7'd1;
                end
                ones_next = ones_now;
            end else if (step == ABOVE_CODE) begin
                if (above_wins != sign)
                    magnitude_next = magnitude - 7'd1;
            end

            if (mode_end)
                step_next = 4'd0;
        end else if (cal_busy && step >= SIGN)
            ones_next = ones_now;
    end

    // --------------------------------------------------------------------
    // Sequencer and switch controls
    // --------------------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            cycle   <= 4'd0;
            sample  <= 1'b0;
            park    <= 1'b1;
            comp_en <= 1'b0;
            valid   <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (can_begin) begin
                cycle  <= 4'd0;
                sample <= begin_conversion;
                park   <= !begin_conversion;
            end else if (converting) begin
                cycle <= cycle + 4'd1;

                if (cycle == LAST_TRACK) begin
                    sample  <= 1'b0;
                    comp_en <= 1'b1;
                end
                if (cycle == LAST_DECIDE)
                    comp_en <= 1'b0;
                if (cycle == LOAD)
                    valid <= 1'b1;
            end else if (cal_busy) begin
                cycle <= step_end ? 4'd0 : cycle + 4'd1;

                // Decisions run from the sign step to the end of each mode
                if (step_end)
                    comp_en <= step_next >= SIGN;
            end
        end
    end

    // --------------------------------------------------------------------
    // DAC bits, three gated banks of three groups
    // --------------------------------------------------------------------
    // Each bank is clocked only in the cycles that move one of its groups,
    // in cycle 15, which returns every group to vcm, and in reset. Bit 0
    // has no group and joins the low bank.
    logic [8:0] up_next;
    logic [8:0] down_next;
    logic       last_bit_next;
    logic [2:0] bank_enable;
    logic [2:0] bank_clock;

    always_comb begin
        if (!rst_n || can_begin) begin
            up_next   = 9'd0;
            down_next = 9'd0;
        end else begin
            up_next   = up | move_up;
            down_next = down | move_down;
        end
        last_bit_next = !rst_n ? 1'b0 : cycle == LAST_DECIDE && converting ? decision : last_bit;
    end

    assign bank_enable[2] = !rst_n || converting && (cycle == LAST_CYCLE ||
                            cycle >= FIRST_DECIDE && cycle <= FIRST_DECIDE + 4'd2);
    assign bank_enable[1] = !rst_n || converting && (cycle == LAST_CYCLE ||
                            cycle >= FIRST_DECIDE + 4'd3 && cycle <= FIRST_DECIDE + 4'd5);
    assign bank_enable[0] = !rst_n || converting && (cycle == LAST_CYCLE ||
                            cycle >= FIRST_DECIDE + 4'd6 && cycle <= LAST_DECIDE);

    for (genvar bank = 0; bank < 3; bank++) begin : dac_bank
        sar_clock_gate gate (.clk, .enable(bank_enable[bank]), .gated(bank_clock[bank]));

        always_ff @(posedge bank_clock[bank]) begin
            up[3*bank +: 3]   <= up_next[3*bank +: 3];
            down[3*bank +: 3] <= down_next[3*bank +: 3];
        end
    end

    always_ff @(posedge bank_clock[0])
        last_bit <= last_bit_next;

    // --------------------------------------------------------------------
    // Output register, also the calibration counters
    // --------------------------------------------------------------------
    // Both counters return to zero at the end of each mode, so data reads
    // zero from the end of a calibration until the next valid.
    logic [9:0] data_next;
    logic       data_enable;
    logic       data_clock;

    always_comb begin
        if (!rst_n || begin_cal)
            data_next = 10'd0;
        else if (cal_busy)
            data_next = {1'b0, step_next, ones_next};
        else
            data_next = {down, last_bit};
    end

    assign data_enable = !rst_n || begin_cal || cal_busy || converting && cycle == LOAD;

    sar_clock_gate data_gate (.clk, .enable(data_enable), .gated(data_clock));

    always_ff @(posedge data_clock)
        data <= data_next;

    // --------------------------------------------------------------------
    // Mode and trim codes
    // --------------------------------------------------------------------
    // trim carries the code of the mode in lownoise_reg and trim_other the
    // other mode's, so the two are exchanged whenever lownoise_reg changes.
    // Calibration runs fast mode first, then low-noise mode, and reads no
    // lownoise input. A reset during calibration abandons it and returns
    // both codes to 8'h80.
    logic       lownoise_next;
    logic       cal_busy_next;
    logic [7:0] trim_next;
    logic [7:0] trim_other_next;
    logic       code_enable;
    logic       code_clock;

    always_comb begin
        lownoise_next   = lownoise_reg;
        cal_busy_next   = cal_busy;
        trim_next       = {sign_next, magnitude_next};
        trim_other_next = trim_other;

        if (!rst_n) begin
            lownoise_next   = 1'b0;
            cal_busy_next   = 1'b0;
            trim_next       = TRIM_ZERO;
            trim_other_next = TRIM_ZERO;
        end else if (begin_cal) begin
            lownoise_next = 1'b0;
            cal_busy_next = 1'b1;
            trim_next     = TRIM_ZERO;
            if (lownoise_reg)
                trim_other_next = trim;
        end else if (begin_conversion) begin
            lownoise_next = lownoise;
            if (mode_change) begin
                trim_next       = trim_other;
                trim_other_next = trim;
            end
        end else if (mode_end && !lownoise_reg) begin
            lownoise_next   = 1'b1;
            trim_next       = TRIM_ZERO;
            trim_other_next = {sign_next, magnitude_next};
        end else if (mode_end)
            cal_busy_next = 1'b0;
    end

    assign code_enable = !rst_n || begin_cal || mode_change || step_end;

    sar_clock_gate code_gate (.clk, .enable(code_enable), .gated(code_clock));

    always_ff @(posedge code_clock) begin
        lownoise_reg <= lownoise_next;
        cal_busy     <= cal_busy_next;
        trim         <= trim_next;
        trim_other   <= trim_other_next;
    end

endmodule

// ------------------------------------------------------------------------
// Clock gate
// ------------------------------------------------------------------------
// The kit's latch-based gate is placed by hand because synthesis does not
// infer it. Icarus runs a latch and AND of the same function.
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 latch_gate (.GATE(enable), .CLK(clk), .GCLK(gated));
`else
    logic enable_held;

    always_latch
        if (!clk)
            enable_held <= enable;

    assign gated = clk && enable_held;
`endif

endmodule
