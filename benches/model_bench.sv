// model_bench.sv ---------------------------------------------------------
// Conversions of sar_ctrl around the model, from an input list
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_bench;

    localparam real FAST_PERIOD_NS      = 31.25;
    localparam real LOW_NOISE_PERIOD_NS = 125.0;
    localparam int  MAX_CONVERSIONS     = 200000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       lownoise = 1'b0;
    logic       decision;
    logic       sample, park, comp_en, lownoise_reg, valid, cal_busy;
    logic [8:0] up_p, dn_p, up_n, dn_n;
    logic [9:0] data;
    logic [7:0] trim;
    real        vinp, vinn;
    real        half_period_ns = FAST_PERIOD_NS / 2.0;

    sar_ctrl ctrl (
        .clk, .rst_n, .start, .lownoise, .decision, .cal(1'b0),
        .sample, .park, .comp_en, .lownoise_reg,
        .up_p, .dn_p, .up_n, .dn_n, .data, .valid, .cal_busy, .trim
    );

    nyala_sar_model adc (
        .vinp, .vinn, .clk, .sample, .park, .comp_en, .lownoise(lownoise_reg),
        .up_p, .dn_p, .up_n, .dn_n, .trim, .decision
    );

    // --------------------------------------------------------------------
    // Input list: differential input (V) and mode, one conversion a line
    // --------------------------------------------------------------------
    real    input_v   [0:MAX_CONVERSIONS-1];
    logic   input_low [0:MAX_CONVERSIONS-1];
    integer count;

    initial begin
        string  path;
        integer file, fields, mode;
        real    value;

        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "model_bench: no +inputs= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_bench: cannot open %s", path);
        count = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%g %d\n", value, mode);
            if (fields == -1)
                break;
            if (fields != 2 || (mode != 0 && mode != 1))
                $fatal(1, "model_bench: unreadable line %0d of %s", count + 1, path);
            if (count == MAX_CONVERSIONS)
                $fatal(1, "model_bench: more than %0d inputs", MAX_CONVERSIONS);
            input_v[count]   = value;
            input_low[count] = mode[0];
            count++;
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "model_bench: %s holds no input", path);
    end

    // --------------------------------------------------------------------
    // Clock
    // --------------------------------------------------------------------
    always #(half_period_ns) clk = !clk;

    // --------------------------------------------------------------------
    // Stimulus
    // --------------------------------------------------------------------
    // Mode and clock of the next conversion change in cycle 15, while
    // valid is high. The input of a conversion is applied as it starts
    // tracking, and held until the next one tracks.
    integer next_input = 0;
    integer next_mode  = 1;

    function automatic real period_of(input logic low_noise);
        return low_noise ? LOW_NOISE_PERIOD_NS : FAST_PERIOD_NS;
    endfunction

    initial begin
        #1;
        lownoise       = input_low[0];
        half_period_ns = period_of(input_low[0]) / 2.0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        start = 1'b1;
    end

    always @(posedge sample) begin
        vinp = adc.vcm + input_v[next_input] / 2.0;
        vinn = adc.vcm - input_v[next_input] / 2.0;
        next_input++;
    end

    always @(posedge valid) begin
        if (next_mode < count) begin
            lownoise       = input_low[next_mode];
            half_period_ns = period_of(input_low[next_mode]) / 2.0;
            next_mode++;
        end
    end

    // --------------------------------------------------------------------
    // Codes
    // --------------------------------------------------------------------
    integer codes_file, done = 0;

    initial begin
        string path;
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "model_bench: no +codes= file");
        codes_file = $fopen(path, "w");
        if (codes_file == 0)
            $fatal(1, "model_bench: cannot write %s", path);
    end

    always @(posedge clk) begin
        if (valid) begin
            if ($isunknown(data))
                $fatal(1, "model_bench: unknown code in conversion %0d", done + 1);
            $fdisplay(codes_file, "%0d", data);
            done++;
            if (done == count) begin
                $fclose(codes_file);
                $finish;
            end
        end
    end

endmodule
