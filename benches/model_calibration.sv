// model_calibration.sv ---------------------------------------------------
// Seeded offset calibrations of sar_ctrl around the model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_calibration;

    localparam real FAST_PERIOD_NS      = 31.25;
    localparam real LOW_NOISE_PERIOD_NS = 125.0;
    localparam int  MAX_WAIT_CYCLES     = 1024;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b0;
    logic       start    = 1'b0;
    logic       lownoise = 1'b0;
    logic       cal      = 1'b0;
    logic       decision;
    logic       sample, park, comp_en, lownoise_reg, valid, cal_busy;
    logic [8:0] up_p, dn_p, up_n, dn_n;
    logic [9:0] data;
    logic [7:0] trim;
    real        vinp = 0.6;
    real        vinn = 0.6;
    real        half_period_ns = FAST_PERIOD_NS / 2.0;

    sar_ctrl ctrl (
        .clk, .rst_n, .start, .lownoise, .decision, .cal,
        .sample, .park, .comp_en, .lownoise_reg,
        .up_p, .dn_p, .up_n, .dn_n, .data, .valid, .cal_busy, .trim
    );

    nyala_sar_model adc (
        .vinp, .vinn, .clk, .sample, .park, .comp_en, .lownoise(lownoise_reg),
        .up_p, .dn_p, .up_n, .dn_n, .trim, .decision
    );

    // --------------------------------------------------------------------
    // Clock
    // --------------------------------------------------------------------
    // Each phase takes the half period in force as it begins. The clock
    // follows lownoise_reg, as the system is told to do.
    initial forever begin
        #(half_period_ns) clk = 1'b1;
        #(half_period_ns) clk = 1'b0;
    end

    always @(lownoise_reg)
        if (!$isunknown(lownoise_reg))
            half_period_ns = (lownoise_reg ? LOW_NOISE_PERIOD_NS : FAST_PERIOD_NS) / 2.0;

    // --------------------------------------------------------------------
    // Length of each calibration
    // --------------------------------------------------------------------
    int busy_cycles     = 0;
    int shortest_cycles = 0;
    int longest_cycles  = 0;
    int timed           = 0;

    always @(negedge clk) begin
        if (cal_busy === 1'b1)
            busy_cycles++;
        else if (busy_cycles != 0) begin
            if (timed == 0 || busy_cycles < shortest_cycles)
                shortest_cycles = busy_cycles;
            if (busy_cycles > longest_cycles)
                longest_cycles = busy_cycles;
            timed++;
            busy_cycles = 0;
        end
    end

    // --------------------------------------------------------------------
    // Stimulus helpers
    // --------------------------------------------------------------------
    // Inputs change half a nanosecond after a rising edge, never on one.
    task automatic next_cycle();
        @(posedge clk);
        #0.5;
    endtask

    // A wait that runs past MAX_WAIT_CYCLES ends the run
    int waited = 0;

    task automatic wait_cycle(input string what);
        next_cycle();
        if (++waited > MAX_WAIT_CYCLES)
            $fatal(1, "model_calibration: %s not seen after %0d cycles", what, MAX_WAIT_CYCLES);
    endtask

    // The fast code sits in the register behind trim while lownoise_reg
    // is high, so a fast conversion brings it to the port.
    task automatic read_codes(output logic [7:0] fast_code, output logic [7:0] low_noise_code);
        if (lownoise_reg !== 1'b1)
            $fatal(1, "model_calibration: lownoise_reg is %b after a calibration", lownoise_reg);
        low_noise_code = trim;

        lownoise = 1'b0;
        start    = 1'b1;
        waited   = 0;
        while (lownoise_reg !== 1'b0) wait_cycle("the fast conversion");
        start     = 1'b0;
        fast_code = trim;
        while (park !== 1'b1) wait_cycle("the end of the fast conversion");

        if ($isunknown({fast_code, low_noise_code}))
            $fatal(1, "model_calibration: unknown code %b %b", fast_code, low_noise_code);
    endtask

    // --------------------------------------------------------------------
    // Calibrations
    // --------------------------------------------------------------------
    integer     offsets_file, codes_file, count;
    string      offsets_path, codes_path;
    real        offset_fast, offset_low_noise;
    logic [7:0] fast_code, low_noise_code;
    int         calibrations = 0;

    initial begin
        #0.1;
        if (!adc.loaded)
            $fatal(1, "model_calibration: the model has no parameters, give +model_params=");
        if (!$value$plusargs("offsets=%s", offsets_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_calibration: give +offsets= and +codes=");
        offsets_file = $fopen(offsets_path, "r");
        if (offsets_file == 0)
            $fatal(1, "model_calibration: cannot open %s", offsets_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model_calibration: cannot open %s", codes_path);
        vinp = adc.vcm;
        vinn = adc.vcm;

        // Reset from power-up, the only one
        repeat (3) next_cycle();
        rst_n = 1'b1;
        repeat (2) next_cycle();

        forever begin
            count = $fscanf(offsets_file, "%g %g", offset_fast, offset_low_noise);
            if (count != 2)
                break;
            adc.offset_fast      = offset_fast;
            adc.offset_low_noise = offset_low_noise;

            cal    = 1'b1;
            waited = 0;
            while (cal_busy !== 1'b1) wait_cycle("cal_busy");
            cal = 1'b0;
            while (cal_busy !== 1'b0) wait_cycle("the end of the calibration");

            read_codes(fast_code, low_noise_code);
            $fdisplay(codes_file, "%0d %0d", fast_code, low_noise_code);
            calibrations++;
        end
        $fclose(offsets_file);
        $fclose(codes_file);

        if (timed != calibrations)
            $fatal(1, "model_calibration: %0d calibrations timed, %0d run", timed, calibrations);
        $display("calibrations = %0d", calibrations);
        $display("shortest_cycles = %0d", shortest_cycles);
        $display("longest_cycles = %0d", longest_cycles);
        $finish;
    end

endmodule
