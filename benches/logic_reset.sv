// logic_reset.sv ---------------------------------------------------------
// Unknown outputs of sar_ctrl after reset from power-up
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset;

    localparam real HALF_PERIOD_NS = 62.5;
    localparam int  UNKNOWN_EDGES  = 2;
    localparam int  RESET_EDGES    = 3;
    localparam int  CONVERT_CYCLES = 64;
    localparam int  CAL_CYCLES     = 256;
    localparam int  LAST_CYCLES    = 20;
    localparam int  OUTPUT_BITS    = 60;

    // No initial values: every input is unknown until reset
    logic       clk, rst_n, start, lownoise, cal;
    logic       decision;
    logic       sample, park, comp_en, lownoise_reg, valid, cal_busy;
    logic [8:0] up_p, dn_p, up_n, dn_n;
    logic [9:0] data;
    logic [7:0] trim;
    real        vinp, vinn;

    sar_ctrl ctrl (
        .clk, .rst_n, .start, .lownoise, .decision, .cal,
        .sample, .park, .comp_en, .lownoise_reg,
        .up_p, .dn_p, .up_n, .dn_n, .data, .valid, .cal_busy, .trim
    );

    nyala_sar_model adc (
        .vinp, .vinn, .clk, .sample, .park, .comp_en, .lownoise(lownoise_reg),
        .up_p, .dn_p, .up_n, .dn_n, .trim, .decision
    );

    wire [OUTPUT_BITS-1:0] outputs = {sample, park, comp_en, lownoise_reg,
                                      up_p, dn_p, up_n, dn_n, data, valid, cal_busy, trim};

    // --------------------------------------------------------------------
    // Clock, unknown for its first half period
    // --------------------------------------------------------------------
    initial begin
        #(HALF_PERIOD_NS) clk = 1'b0;
        forever #(HALF_PERIOD_NS) clk = !clk;
    end

    task automatic next_cycle();
        @(posedge clk);
        #0.5;
    endtask

    // --------------------------------------------------------------------
    // Reset, two conversions back to back and one from idle, a calibration
    // and a fast-mode conversion, which brings out the other mode's code
    // --------------------------------------------------------------------
    logic checking;
    int   unknown_outputs, bits_checked, conversions, calibrations, cycles;

    initial begin
        real vin;

        checking        = 1'b0;
        unknown_outputs = 0;
        bits_checked    = 0;
        conversions     = 0;
        calibrations    = 0;
        cycles          = 0;

        repeat (UNKNOWN_EDGES) next_cycle();
        if (!adc.loaded)
            $fatal(1, "logic_reset: the model has no parameters, give +model_params=");

        rst_n    = 1'b0;
        start    = 1'b1;
        lownoise = 1'b1;
        cal      = 1'b0;
        repeat (RESET_EDGES) next_cycle();

        // Input at the centre of code 341
        vin      = (341 - 512 + 0.5) * 2.0 * (adc.vrefp - adc.vrefn) / 1024.0;
        vinp     = adc.vcm + vin / 2.0;
        vinn     = adc.vcm - vin / 2.0;
        rst_n    = 1'b1;
        checking = 1'b1;

        // Start drops in cycle 15 of the second conversion
        repeat (32) next_cycle();
        start = 1'b0;
        repeat (4) next_cycle();
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        repeat (CONVERT_CYCLES - 37) next_cycle();

        cal = 1'b1;
        next_cycle();
        cal = 1'b0;
        repeat (CAL_CYCLES - 1) next_cycle();

        lownoise = 1'b0;
        start    = 1'b1;
        next_cycle();
        start = 1'b0;
        repeat (LAST_CYCLES - 1) next_cycle();

        $display("conversions = %0d", conversions);
        $display("calibrations = %0d", calibrations);
        $display("output_bits = %0d", bits_checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // --------------------------------------------------------------------
    // Every output bit in the middle of each cycle
    // --------------------------------------------------------------------
    always @(negedge clk) if (checking) begin
        int unknown;

        unknown = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        if (unknown != 0)
            $display("unknown at %.1f ns: %0d output bits in %b", $realtime, unknown, outputs);

        unknown_outputs += unknown;
        bits_checked    += OUTPUT_BITS;
        cycles++;
        if (valid === 1'b1)
            conversions++;
    end

    always @(negedge cal_busy)
        if (checking)
            calibrations++;

endmodule
