// logic_bench.sv ---------------------------------------------------------
// Self-checking bench of sar_ctrl around the ideal model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam real FAST_PERIOD_NS      = 31.25;
    localparam real LOW_NOISE_PERIOD_NS = 125.0;
    localparam int  MAX_EDGES           = 100000;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b0;
    logic       start    = 1'b0;
    logic       lownoise = 1'b0;
    logic       decision;
    logic       sample, park, comp_en, lownoise_reg, valid;
    logic [8:0] up_p, dn_p, up_n, dn_n;
    logic [9:0] data;
    real        vinp = 0.0;
    real        vinn = 0.0;
    real        half_period_ns = FAST_PERIOD_NS / 2.0;

    sar_ctrl ctrl (
        .clk, .rst_n, .start, .lownoise, .decision,
        .sample, .park, .comp_en, .lownoise_reg,
        .up_p, .dn_p, .up_n, .dn_n, .data, .valid
    );

    nyala_sar_model adc (
        .vinp, .vinn, .clk, .sample, .comp_en, .lownoise(lownoise_reg),
        .up_p, .dn_p, .up_n, .dn_n, .decision
    );

    // --------------------------------------------------------------------
    // Tally
    // --------------------------------------------------------------------
    integer failures = 0;
    integer checks   = 0;

    task automatic check(input logic pass, input string what);
        checks++;
        if (pass !== 1'b1) begin
            failures++;
            $display("fail at %.1f ns: %s", $realtime, what);
        end
    endtask

    // --------------------------------------------------------------------
    // Clock
    // --------------------------------------------------------------------
    // Each phase takes the half period in force as it begins, so a change
    // made while clk is high stretches or shortens only the low phase.
    initial forever begin
        #(half_period_ns) clk = 1'b1;
        #(half_period_ns) clk = 1'b0;
    end

    // --------------------------------------------------------------------
    // Expected sequence
    // --------------------------------------------------------------------
    int         pending [$];
    logic       checking        = 1'b0;
    logic       busy_expected   = 1'b0;
    int         cycle_expected  = 0;
    logic       low_expected    = 1'b0;
    logic [9:0] data_expected   = 10'd0;
    int         code_expected   = 0;
    logic       back_to_back    = 1'b0;

    int         edges           = 0;
    real        last_rise_ns    = 0.0;
    int         begin_edge      = 0;
    int         last_valid_edge = 0;
    int         begun           = 0;
    int         conversions     = 0;
    int         valid_rises     = 0;
    int         valid_owner     = -1;
    int         evaluations     = 0;

    function automatic real lsb_v();
        return 2.0 * (adc.vrefp - adc.vrefn) / 1024.0;
    endfunction

    // Differential input at the centre of a code
    task automatic apply_code(input int code);
        real vin;
        vin  = (code - 512 + 0.5) * lsb_v();
        vinp = adc.vcm + vin / 2.0;
        vinn = adc.vcm - vin / 2.0;
    endtask

    always @(posedge clk) begin
        edges++;
        last_rise_ns = $realtime;
        if (edges > MAX_EDGES)
            $fatal(1, "logic_bench: no end after %0d clock edges", MAX_EDGES);

        if (rst_n === 1'b0) begin
            checking       = 1'b1;
            busy_expected  = 1'b0;
            cycle_expected = 0;
            low_expected   = 1'b0;
            data_expected  = 10'd0;
        end else if (!busy_expected || cycle_expected == 15) begin
            if (start === 1'b1) begin
                if (pending.size() == 0)
                    $fatal(1, "logic_bench: a conversion started with no code queued");
                back_to_back   = busy_expected;
                busy_expected  = 1'b1;
                cycle_expected = 0;
                low_expected   = lownoise;
                code_expected  = pending.pop_front();
                begin_edge     = edges;
                evaluations    = 0;
                begun++;
                apply_code(code_expected);
            end else
                busy_expected = 1'b0;
        end else begin
            cycle_expected++;
            if (cycle_expected == 15)
                data_expected = code_expected[9:0];
        end
    end

    // --------------------------------------------------------------------
    // Outputs in the middle of each cycle
    // --------------------------------------------------------------------
    // Bit b is decided in cycle 13 - b and moves group b - 1 from cycle
    // 14 - b on. Bit 0 moves no group.
    function automatic logic [8:0] moved_groups(input int cycle);
        logic [8:0] mask = 9'd0;
        for (int bit_index = 1; bit_index <= 9; bit_index++)
            if (cycle >= 14 - bit_index)
                mask[bit_index - 1] = 1'b1;
        return mask;
    endfunction

    function automatic string where();
        if (!busy_expected)
            return "idle";
        return $sformatf("conversion %0d cycle %0d (code %0d, %0s)", begun, cycle_expected,
                         code_expected, low_expected ? "low-noise" : "fast");
    endfunction

    always @(negedge clk) if (checking) begin
        logic [8:0] moved, high, up_p_expected, dn_p_expected;
        logic       sample_expected, comp_en_expected, valid_expected;

        moved            = busy_expected ? moved_groups(cycle_expected) : 9'd0;
        high             = code_expected[9:1];
        dn_p_expected    = moved & high;
        up_p_expected    = moved & ~high;
        sample_expected  = busy_expected && cycle_expected <= 3;
        comp_en_expected = busy_expected && cycle_expected >= 4 && cycle_expected <= 13;
        valid_expected   = busy_expected && cycle_expected == 15;

        check(sample === sample_expected,
              $sformatf("%s: sample %b, expected %b", where(), sample, sample_expected));
        check(park === !busy_expected,
              $sformatf("%s: park %b, expected %b", where(), park, !busy_expected));
        check(comp_en === comp_en_expected,
              $sformatf("%s: comp_en %b, expected %b", where(), comp_en, comp_en_expected));
        check(valid === valid_expected,
              $sformatf("%s: valid %b, expected %b", where(), valid, valid_expected));
        check(lownoise_reg === low_expected,
              $sformatf("%s: lownoise_reg %b, expected %b", where(), lownoise_reg, low_expected));
        check(dn_p === dn_p_expected && up_n === dn_p_expected,
              $sformatf("%s: dn_p %b and up_n %b, expected %b", where(), dn_p, up_n, dn_p_expected));
        check(up_p === up_p_expected && dn_n === up_p_expected,
              $sformatf("%s: up_p %b and dn_n %b, expected %b", where(), up_p, dn_n, up_p_expected));

        if (valid_expected) begin
            conversions++;
            check(data === data_expected,
                  $sformatf("%s: code %0d read as %0d", where(), data_expected, data));
            check(evaluations == 10,
                  $sformatf("%s: %0d evaluations, expected 10", where(), evaluations));
            // Follow a wrong code, so it counts once and not in every cycle it is held
            if (!$isunknown(data))
                data_expected = data;
        end else
            check(data === data_expected,
                  $sformatf("%s: data %0d, expected %0d held", where(), data, data_expected));
    end

    // --------------------------------------------------------------------
    // Outputs as they change
    // --------------------------------------------------------------------
    always @(sample, park, comp_en, lownoise_reg, up_p, dn_p, up_n, dn_n, data, valid)
        if (checking)
            check($realtime == last_rise_ns, "an output changed away from a rising clock edge");

    always @(comp_en)
        if (checking)
            check(clk === 1'b1, $sformatf("%s: comp_en changed while clk was low", where()));

    always @(up_p, dn_p, up_n, dn_n)
        if (checking)
            check(((up_p & dn_p) | (up_n & dn_n)) === 9'd0,
                  $sformatf("%s: up and dn both high on a group", where()));

    always @(sample, park)
        if (checking)
            check(!(sample === 1'b1 && park === 1'b1), $sformatf("%s: sample and park both high", where()));

    // Evaluations, as the clock gate passes them
    wire evaluating = !clk && comp_en;

    always @(posedge evaluating)
        if (checking)
            evaluations++;

    // Latency from idle and spacing back to back, measured on valid
    always @(posedge valid) if (checking) begin
        valid_rises++;
        check(valid_owner != begun, $sformatf("%s: a second valid in one conversion", where()));
        valid_owner = begun;
        if (back_to_back)
            check(edges - last_valid_edge == 16,
                  $sformatf("%s: valid %0d cycles after the last, expected 16", where(),
                            edges - last_valid_edge));
        else
            check(edges - begin_edge == 15,
                  $sformatf("%s: valid %0d edges after start was taken, expected 15", where(),
                            edges - begin_edge));
        last_valid_edge = edges;
    end

    // --------------------------------------------------------------------
    // Stimulus helpers
    // --------------------------------------------------------------------
    // Inputs change half a nanosecond after a clock edge, never on one.
    task automatic next_cycle();
        @(posedge clk);
        #0.5;
    endtask

    task automatic to_cycle(input int cycle);
        do next_cycle(); while (!(busy_expected && cycle_expected == cycle));
    endtask

    task automatic until_idle();
        do next_cycle(); while (busy_expected);
    endtask

    task automatic set_mode(input logic low_noise);
        lownoise       = low_noise;
        half_period_ns = (low_noise ? LOW_NOISE_PERIOD_NS : FAST_PERIOD_NS) / 2.0;
    endtask

    // Start held from idle until the queue is empty, dropped in the last cycle 15
    task automatic convert_held();
        start = 1'b1;
        do next_cycle(); while (pending.size() != 0);
        to_cycle(15);
        start = 1'b0;
        until_idle();
    endtask

    task automatic pulse(input int code, input int gap, input int width);
        repeat (gap - 1) next_cycle();
        pending.push_back(code);
        start = 1'b1;
        repeat (width) next_cycle();
        start = 1'b0;
        until_idle();
    endtask

    // Mode change in cycle 15: just after the rising edge, just after the
    // falling edge, or 1 ns before the edge that ends the cycle
    task automatic change_in_cycle_15(input int instant, input logic low_noise);
        to_cycle(15);
        if (instant >= 1)
            @(negedge clk) #0.5;
        if (instant == 2)
            #(half_period_ns - 1.5);
        set_mode(low_noise);
    endtask

    // Reset in cycle `cycle` of a conversion, two edges long, with start
    // held high or low through it
    task automatic reset_in(input int cycle, input logic held);
        pending.push_back(1023 - cycle);
        pending.push_back(cycle * 61);
        start = 1'b1;
        to_cycle(cycle);
        rst_n = 1'b0;
        start = held;
        repeat (2) next_cycle();
        rst_n = 1'b1;
        if (!held) begin
            next_cycle();
            start = 1'b1;
        end
        to_cycle(15);
        start = 1'b0;
        until_idle();
    endtask

    // --------------------------------------------------------------------
    // Stimulus
    // --------------------------------------------------------------------
    int special [12] = '{0, 1023, 511, 512, 341, 682, 1, 1022, 0, 1023, 170, 853};
    int gaps    [5]  = '{1, 2, 3, 5, 9};
    int widths  [5]  = '{1, 1, 3, 1, 2};

    task automatic queue_every_code();
        foreach (special[index])
            pending.push_back(special[index]);
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            pending.push_back(1 << bit_index);
            pending.push_back(1023 - (1 << bit_index));
        end
        for (int code = 0; code < 1024; code++)
            pending.push_back(code);
    endtask

    initial begin
        #0.1;
        if (!adc.loaded)
            $fatal(1, "logic_bench: the model has no parameters, give +model_params=");

        // Reset from power-up
        repeat (3) next_cycle();
        rst_n = 1'b1;
        repeat (2) next_cycle();

        // Every code back to back, fast mode
        queue_every_code();
        convert_held();

        // Start pulses from idle
        for (int index = 0; index < 5; index++)
            pulse(special[index + 2], gaps[index], widths[index]);

        // Start pulse set and cleared just after falling edges
        pending.push_back(300);
        @(negedge clk) #0.5 start = 1'b1;
        @(negedge clk) #0.5 start = 1'b0;
        until_idle();

        // Mode and clock changes in cycle 15, both ways at each instant
        for (int code = 0; code < 7; code++)
            pending.push_back(special[code + 1]);
        start = 1'b1;
        for (int instant = 0; instant < 3; instant++) begin
            change_in_cycle_15(instant, 1'b1);
            change_in_cycle_15(instant, 1'b0);
        end
        to_cycle(15);
        start = 1'b0;
        until_idle();

        // Mode and clock changes while idle, in the first idle cycle and
        // just before start is taken
        set_mode(1'b1);
        pulse(682, 2, 1);
        set_mode(1'b0);
        pulse(341, 3, 1);
        repeat (2) next_cycle();
        @(negedge clk) #0.5 set_mode(1'b1);
        pulse(1022, 1, 1);
        repeat (2) next_cycle();
        @(negedge clk) #0.5 set_mode(1'b0);
        pulse(1, 1, 1);

        // Every code back to back, low-noise mode
        set_mode(1'b1);
        next_cycle();
        queue_every_code();
        convert_held();

        // Reset in the middle of a conversion, low-noise then fast mode
        reset_in(6, 1'b1);
        set_mode(1'b0);
        next_cycle();
        reset_in(2, 1'b1);
        reset_in(9, 1'b0);
        reset_in(13, 1'b1);
        reset_in(15, 1'b1);
        repeat (4) next_cycle();

        check(pending.size() == 0, $sformatf("%0d codes left unconverted", pending.size()));
        check(valid_rises == conversions,
              $sformatf("%0d valid pulses for %0d conversions", valid_rises, conversions));

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
