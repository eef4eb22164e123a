// logic_activity.sv ------------------------------------------------------
// Switching activity of the routed sar_ctrl around the model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_activity;

    localparam real FAST_PERIOD_NS      = 31.25;
    localparam real LOW_NOISE_PERIOD_NS = 125.0;
    localparam int  CYCLES              = 16;
    localparam int  MAX_EDGES           = 100000;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b0;
    logic       start    = 1'b0;
    logic       lownoise = 1'b0;
    logic       cal      = 1'b0;
    logic       decision;
    logic       sample, park, comp_en, lownoise_reg, valid, cal_busy;
    logic [8:0] up_p, dn_p, up_n, dn_n;
    logic [9:0] data;
    wire  [7:0] trim;
    real        vinp = 0.0;
    real        vinn = 0.0;
    real        period_ns = FAST_PERIOD_NS;

    // Ports are joined by name, so the bench also runs a netlist without
    // the calibration ports. Its trim then rests weakly at code zero.
    assign (weak0, weak1) trim = 8'h80;

    sar_ctrl ctrl (.*);

    nyala_sar_model adc (.lownoise(lownoise_reg), .*);

    // --------------------------------------------------------------------
    // Run settings
    // --------------------------------------------------------------------
    string  mode = "fast";
    string  vcd_path;
    integer conversions = 20;
    integer seed        = 1;

    initial begin
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("seed=%d", seed));
        if (!$value$plusargs("vcd=%s", vcd_path))
            $fatal(1, "logic_activity: no +vcd= given");
        if (mode == "low_noise") begin
            lownoise  = 1'b1;
            period_ns = LOW_NOISE_PERIOD_NS;
        end else if (mode != "fast")
            $fatal(1, "logic_activity: mode %s is neither fast nor low_noise", mode);
    end

    // --------------------------------------------------------------------
    // Clock
    // --------------------------------------------------------------------
    integer edges = 0;

    initial forever begin
        #(period_ns / 2.0) clk = 1'b1;
        #(period_ns / 2.0) clk = 1'b0;
    end

    always @(posedge clk) begin
        edges++;
        if (edges > MAX_EDGES)
            $fatal(1, "logic_activity: no end after %0d clock edges", MAX_EDGES);
    end

    // --------------------------------------------------------------------
    // Input of each conversion
    // --------------------------------------------------------------------
    // A seeded random code, applied at its centre as sample rises
    integer code = 0;

    always @(posedge sample) begin
        real lsb_v, vin;
        code  = $random(seed) & 1023;
        lsb_v = 2.0 * (adc.vrefp - adc.vrefn) / 1024.0;
        vin   = (code - 512 + 0.5) * lsb_v;
        vinp  = adc.vcm + vin / 2.0;
        vinn  = adc.vcm - vin / 2.0;
    end

    // --------------------------------------------------------------------
    // Tally inside the window
    // --------------------------------------------------------------------
    logic   window        = 1'b0;
    integer valid_pulses  = 0;
    integer wrong_codes   = 0;
    integer unknown_edges = 0;

    // A reduction XOR finds unknown bits here, because $isunknown of this
    // concatenation reported unknowns in Icarus 13 where there were none.
    always @(negedge clk) if (window) begin
        if ((^{sample, park, comp_en, lownoise_reg, up_p, dn_p, up_n, dn_n, data, valid}) === 1'bx)
            unknown_edges++;
        if (valid === 1'b1) begin
            valid_pulses++;
            if (data !== code[9:0])
                wrong_codes++;
        end
    end

    // --------------------------------------------------------------------
    // Stimulus
    // --------------------------------------------------------------------
    // Start is held high and cal low, so conversions run back to back.
    // The window opens a quarter period after the second conversion
    // begins, away from every edge, and lasts exactly the given number of
    // conversions.
    initial begin
        #0.1;
        if (!adc.loaded)
            $fatal(1, "logic_activity: the model has no parameters, give +model_params=");

        repeat (3) @(posedge clk);
        #0.5 rst_n = 1'b1;
        @(posedge clk);
        #0.5 start = 1'b1;

        repeat (2) @(posedge sample);
        #(period_ns / 4.0);
        $dumpfile(vcd_path);
        $dumpvars(0, ctrl);
        window = 1'b1;

        #(conversions * CYCLES * period_ns);
        $display("mode = %s", mode);
        $display("period_ps = %0d", $rtoi(period_ns * 1000.0));
        $display("window_cycles = %0d", conversions * CYCLES);
        $display("conversions = %0d", valid_pulses);
        $display("wrong_codes = %0d", wrong_codes);
        $display("unknown_edges = %0d", unknown_edges);
        $finish;
    end

endmodule
