// model_levels.sv --------------------------------------------------------
// Transition levels of the model, one file per instance
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_levels;

    logic       low = 1'b0;
    logic [8:0] idle = 9'd0;
    logic       decision;
    real        zero = 0.0;

    nyala_sar_model adc (
        .vinp(zero), .vinn(zero), .clk(1'b1), .sample(1'b0), .park(1'b1), .comp_en(1'b0),
        .lownoise(low), .up_p(idle), .dn_p(idle), .up_n(idle), .dn_n(idle),
        .trim(8'h80), .decision
    );

    // +instances=N +params=PREFIX reads PREFIX_0.txt to PREFIX_<N-1>.txt
    // and writes each instance's 1023 levels (V) on one line of +levels=.
    initial begin
        string  prefix, path, out_path;
        integer instances, out;

        if (!$value$plusargs("instances=%d", instances) ||
            !$value$plusargs("params=%s", prefix) ||
            !$value$plusargs("levels=%s", out_path))
            $fatal(1, "model_levels: needs +instances=, +params= and +levels=");
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model_levels: cannot write %s", out_path);

        for (int index = 0; index < instances; index++) begin
            path = $sformatf("%s_%0d.txt", prefix, index);
            adc.read_params(path);
            for (int code = 1; code < 1024; code++)
                $fwrite(out, "%.9e ", adc.transition_level(code, low));
            $fwrite(out, "\n");
        end
        $fclose(out);
        $finish;
    end

endmodule
