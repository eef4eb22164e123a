// logic_bench.sv ---------------------------------------------------------
// Self-checking bench of sar_ctrl around the ideal model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam real FAST_PERIOD_NS      = 31.25;
    localparam real LOW_NOISE_PERIOD_NS = 125.0;
    localparam int  MAX_EDGES           = 150000;

    // Calibration: 14 steps of 9 cycles per mode, decisions from step 4
    localparam int  STEP_CYCLES         = 9;
    localparam int  MODE_STEPS          = 14;
    localparam int  MODE_CYCLES         = STEP_CYCLES * MODE_STEPS;
    localparam int  FIRST_DECISION_STEP = 4;
    localparam int  MODE_DECISIONS      = STEP_CYCLES * (MODE_STEPS - FIRST_DECISION_STEP);
    localparam int  MAX_CAL_CYCLES      = 1024;
    localparam int  MIN_PARKED_CYCLES   = 32;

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
    real        vinp = 0.0;
    real        vinn = 0.0;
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

    logic       cal_expected    = 1'b0;
    int         cal_cycle       = 0;
    int         cal_begun       = 0;
    int         calibrations    = 0;
    logic [7:0] fast_code       = 8'h80;
    logic [7:0] low_noise_code  = 8'h80;
    int         input_code      = 0;

    function automatic real lsb_v();
        return 2.0 * (adc.vrefp - adc.vrefn) / 1024.0;
    endfunction

    // --------------------------------------------------------------------
    // Trim reference
    // --------------------------------------------------------------------
    // The sums run in the model's order, so that equal codes give equal
    // trips to the last bit.
    function automatic real trim_shift(input logic [7:0] code, input logic low_noise);
        real sum;
        if (code[7]) begin
            sum = 0.0;
            for (int k = 0; k < 7; k++)
                if (code[k]) sum += low_noise ? adc.trim_raise_low_noise[k] : adc.trim_raise_fast[k];
            return sum;
        end
        sum = low_noise ? adc.trim_zero_low_noise : adc.trim_zero_fast;
        for (int k = 0; k < 7; k++)
            if (code[k]) sum += low_noise ? adc.trim_lower_low_noise[k] : adc.trim_lower_fast[k];
        return -sum;
    endfunction

    // Trip point left with a code, the input at which decision goes high
    function automatic real residual(input logic [7:0] code, input logic low_noise);
        return (low_noise ? adc.offset_low_noise : adc.offset_fast) + trim_shift(code, low_noise);
    endfunction

    // With the plates parked the comparator sees no difference.
    function automatic logic decides_high(input logic [7:0] code, input logic low_noise);
        return 0.0 > residual(code, low_noise);
    endfunction

    function automatic real trim_step(input logic low_noise);
        return low_noise ? adc.trim_raise_low_noise[0] : adc.trim_raise_fast[0];
    endfunction

    // Code that a noiseless search stores, from the weights and offset
    function automatic logic [7:0] predicted_code(input logic low_noise);
        logic       sign;
        logic [6:0] magnitude;
        int         ones;

        sign      = decides_high(8'h80, low_noise);
        magnitude = 7'd0;
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            magnitude[bit_index] = 1'b1;
            if (decides_high({sign, magnitude}, low_noise) != sign)
                magnitude[bit_index] = 1'b0;
        end

        // Nine decisions at m and nine at m + 1, unless m is the top code
        if (magnitude != 7'd127) begin
            ones = 9 * decides_high({sign, magnitude}, low_noise)
                 + 9 * decides_high({sign, magnitude + 7'd1}, low_noise);
            if ((ones > 9) == sign)
                magnitude = magnitude + 7'd1;
        end
        return {sign, magnitude};
    endfunction

    // The same search run on the decisions that the comparator makes, step
    // by step, gives the code expected on the port in every cycle.
    logic [7:0] search_code     = 8'h80;
    logic       search_at_limit = 1'b0;
    int         search_ones     = 0;
    int         close_steps     = 0;
    logic [7:0] found     [0:1];
    logic [7:0] predicted [0:1];
    logic       noisy = 1'b0;

    task automatic search_edge();
        int         position, step, slot;
        logic       majority;
        logic [7:0] code;

        position = cal_cycle % MODE_CYCLES;
        step     = position / STEP_CYCLES;
        slot     = position % STEP_CYCLES;
        code     = search_code;
        if (step < FIRST_DECISION_STEP)
            return;

        check(!$isunknown(decision), $sformatf("%s: decision unknown", where()));
        search_ones += decision === 1'b1;
        if (slot != STEP_CYCLES - 1)
            return;

        majority = search_ones >= 5;
        if (step <= 11 && (search_ones == 4 || search_ones == 5) ||
            step == 13 && (search_ones == 9 || search_ones == 10))
            close_steps++;

        if (step == FIRST_DECISION_STEP)
            code = {majority, 7'h40};
        else if (step <= 11) begin
            position = 11 - step;
            if (majority != code[7])
                code[position] = 1'b0;
            if (position > 0)
                code[position - 1] = 1'b1;
        end else if (step == 12) begin
            search_at_limit = code[6:0] == 7'd127;
            if (!search_at_limit)
                code[6:0] = code[6:0] + 7'd1;
        end else if (!search_at_limit && (search_ones > 9) != code[7])
            code[6:0] = code[6:0] - 7'd1;

        if (step != 12)
            search_ones = 0;
        search_code = code;
        if (step == MODE_STEPS - 1) begin
            found[cal_cycle >= MODE_CYCLES] = code;
            search_code = 8'h80;
        end
    endtask

    // The stored code leaves at most one step, or sits at the end of the
    // range that the offset lies beyond.
    task automatic check_found(input logic low_noise);
        string mode;
        real   offset;

        mode   = low_noise ? "low-noise" : "fast";
        offset = low_noise ? adc.offset_low_noise : adc.offset_fast;
        if (residual(8'hff, low_noise) < 0.0)
            check(found[low_noise] == 8'hff,
                  $sformatf("%s offset %.3f mV below the range, code %h", mode, offset * 1e3,
                            found[low_noise]));
        else if (residual(8'h7f, low_noise) > 0.0)
            check(found[low_noise] == 8'h7f,
                  $sformatf("%s offset %.3f mV above the range, code %h", mode, offset * 1e3,
                            found[low_noise]));
        else
            check($abs(residual(found[low_noise], low_noise)) <= 1.000001 * trim_step(low_noise),
                  $sformatf("%s offset %.3f mV left %.3f mV by code %h", mode, offset * 1e3,
                            residual(found[low_noise], low_noise) * 1e3, found[low_noise]));
    endtask

    // Code of an input at the centre of `code` with the trip left by the
    // mode's stored code
    function automatic int converted_code(input int code, input logic low_noise);
        int result;
        result = $rtoi($floor(code + 0.5
                              - residual(low_noise ? low_noise_code : fast_code, low_noise) / lsb_v()));
        return result < 0 ? 0 : result > 1023 ? 1023 : result;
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
            cal_expected   = 1'b0;
            fast_code      = 8'h80;
            low_noise_code = 8'h80;
        end else if (cal_expected) begin
            search_edge();
            cal_cycle++;
            if (cal_cycle == MODE_CYCLES) begin
                fast_code    = found[0];
                low_expected = 1'b1;
                check(evaluations == MODE_DECISIONS,
                      $sformatf("%s: %0d evaluations, expected %0d", where(), evaluations,
                                MODE_DECISIONS));
                evaluations = 0;
            end else if (cal_cycle == 2 * MODE_CYCLES) begin
                low_noise_code = found[1];
                cal_expected   = 1'b0;
                data_expected  = 10'd0;
                calibrations++;
                check(evaluations == MODE_DECISIONS,
                      $sformatf("%s: %0d evaluations, expected %0d", where(), evaluations,
                                MODE_DECISIONS));
                for (int mode = 0; mode < 2; mode++) begin
                    if (!noisy) begin
                        check(found[mode] == predicted[mode],
                              $sformatf("%s: %0s code %h stored, %h expected from the offset",
                                        where(), mode ? "low-noise" : "fast", found[mode],
                                        predicted[mode]));
                        check_found(mode);
                    end
                end
            end
        end else if (!busy_expected || cycle_expected == 15) begin
            // cal goes ahead of start
            if (cal === 1'b1) begin
                busy_expected = 1'b0;
                cal_expected  = 1'b1;
                cal_cycle     = 0;
                low_expected  = 1'b0;
                evaluations   = 0;
                search_code   = 8'h80;
                search_ones   = 0;
                noisy         = adc.noise_on != 0;
                predicted[0]  = predicted_code(1'b0);
                predicted[1]  = predicted_code(1'b1);
                cal_begun++;
            end else if (start === 1'b1) begin
                if (pending.size() == 0)
                    $fatal(1, "logic_bench: a conversion started with no code queued");
                back_to_back   = busy_expected;
                busy_expected  = 1'b1;
                cycle_expected = 0;
                low_expected   = lownoise;
                input_code     = pending.pop_front();
                code_expected  = converted_code(input_code, lownoise);
                begin_edge     = edges;
                evaluations    = 0;
                begun++;
                apply_code(input_code);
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
        if (cal_expected)
            return $sformatf("calibration %0d cycle %0d (%0s, step %0d)", cal_begun, cal_cycle,
                             cal_cycle < MODE_CYCLES ? "fast" : "low-noise",
                             cal_cycle % MODE_CYCLES / STEP_CYCLES);
        if (!busy_expected)
            return "idle";
        return $sformatf("conversion %0d cycle %0d (code %0d, %0s)", begun, cycle_expected,
                         code_expected, low_expected ? "low-noise" : "fast");
    endfunction

    always @(negedge clk) if (checking) begin
        logic [8:0] moved, high, up_p_expected, dn_p_expected;
        logic [7:0] trim_expected;
        logic       sample_expected, comp_en_expected, valid_expected;
        int         step;

        moved            = busy_expected ? moved_groups(cycle_expected) : 9'd0;
        high             = code_expected[9:1];
        dn_p_expected    = moved & high;
        up_p_expected    = moved & ~high;
        sample_expected  = busy_expected && cycle_expected <= 3;
        comp_en_expected = busy_expected && cycle_expected >= 4 && cycle_expected <= 13;
        valid_expected   = busy_expected && cycle_expected == 15;
        trim_expected    = low_expected ? low_noise_code : fast_code;

        if (cal_expected) begin
            step             = cal_cycle % MODE_CYCLES / STEP_CYCLES;
            comp_en_expected = step >= FIRST_DECISION_STEP;
            trim_expected    = search_code;
        end

        check(cal_busy === cal_expected,
              $sformatf("%s: cal_busy %b, expected %b", where(), cal_busy, cal_expected));
        check(trim === trim_expected,
              $sformatf("%s: trim %h, expected %h", where(), trim, trim_expected));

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

        if (cal_expected) begin
            // data holds the calibration's counters
        end else if (valid_expected) begin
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
    always @(sample, park, comp_en, lownoise_reg, up_p, dn_p, up_n, dn_n, data, valid, cal_busy, trim)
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

    // Cycles parked with every group at vcm before each search, and the
    // calibration's length, counted on the outputs alone
    int   parked_cycles = 0;
    int   busy_cycles   = 0;
    logic searching     = 1'b0;

    always @(negedge clk) if (checking) begin
        if (park === 1'b1 && sample === 1'b0 && comp_en === 1'b0
            && {up_p, dn_p, up_n, dn_n} === 36'd0)
            parked_cycles++;
        else begin
            if (cal_busy === 1'b1 && comp_en === 1'b1 && !searching)
                check(parked_cycles >= MIN_PARKED_CYCLES,
                      $sformatf("%s: search begun after %0d cycles parked, expected %0d or more",
                                where(), parked_cycles, MIN_PARKED_CYCLES));
            parked_cycles = 0;
        end
        searching = cal_busy === 1'b1 && comp_en === 1'b1;

        if (cal_busy === 1'b1)
            busy_cycles++;
        else if (busy_cycles != 0) begin
            check(busy_cycles <= MAX_CAL_CYCLES,
                  $sformatf("cal_busy high for %0d cycles, at most %0d", busy_cycles, MAX_CAL_CYCLES));
            busy_cycles = 0;
        end
    end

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

    // --------------------------------------------------------------------
    // Calibration helpers
    // --------------------------------------------------------------------
    // The clock follows lownoise_reg through a calibration, as the system
    // is told to do, unless a test holds it.
    logic follow_clock = 1'b1;

    always @(lownoise_reg)
        if (follow_clock && cal_busy === 1'b1 && !$isunknown(lownoise_reg))
            half_period_ns = (lownoise_reg ? LOW_NOISE_PERIOD_NS : FAST_PERIOD_NS) / 2.0;

    task automatic set_offsets(input real fast_v, input real low_noise_v);
        adc.offset_fast      = fast_v;
        adc.offset_low_noise = low_noise_v;
    endtask

    task automatic to_cal_cycle(input int cycle);
        do next_cycle(); while (!(cal_expected && cal_cycle == cycle));
    endtask

    task automatic until_calibrated();
        do next_cycle(); while (cal_expected);
    endtask

    // cal raised while idle and dropped once it is taken
    task automatic calibrate();
        cal = 1'b1;
        do next_cycle(); while (!cal_expected);
        cal = 1'b0;
        until_calibrated();
    endtask

    // One conversion of the same input in each mode, with the mode's clock
    task automatic convert_both(input int code);
        set_mode(1'b0);
        pulse(code, 2, 1);
        set_mode(1'b1);
        pulse(code, 2, 1);
    endtask

    // Reset at a cycle of a calibration, two edges long, with cal held
    // high or low through it
    task automatic reset_in_calibration(input int cycle, input logic held);
        cal = 1'b1;
        to_cal_cycle(cycle);
        rst_n = 1'b0;
        cal   = held;
        repeat (2) next_cycle();
        rst_n = 1'b1;
        if (held) begin
            next_cycle();
            cal = 1'b0;
            until_calibrated();
        end else
            next_cycle();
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

    // Offsets (V) for an ideal trim of 0.2 mV per step in fast mode and
    // 0.1 mV in low-noise mode, ranges of -25.4 to +25.6 mV and -12.7 to
    // +12.8 mV. Those beyond the range leave a whole number of LSB.
    localparam int OFFSET_CASES = 12;
    real offsets_fast      [OFFSET_CASES] = '{5.33e-3, -12.13e-3, 0.0, 0.03e-3, -0.17e-3, -0.07e-3,
                                              -25.31e-3, 25.53e-3, -25.37e-3, 25.47e-3,
                                              -30.1e-3, 31.86e-3};
    real offsets_low_noise [OFFSET_CASES] = '{-3.07e-3, 7.71e-3, 0.0, -0.04e-3, 0.07e-3, 0.02e-3,
                                              12.74e-3, -12.66e-3, 12.67e-3, -12.73e-3,
                                              14.36e-3, -14.26e-3};

    real noisy_offsets [6] = '{0.0, 0.11e-3, -0.23e-3, 1.05e-3, -3.31e-3, 7.9e-3};

    int mode_changes [4] = '{3, 60, 130, 200};
    int reset_cycles [5] = '{10, 60, 127, 200, 251};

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

        // Offsets over the trim range in both modes, both signs, near zero,
        // near the ends and beyond them, each calibration followed by one
        // conversion in each mode
        for (int index = 0; index < OFFSET_CASES; index++) begin
            set_offsets(offsets_fast[index], offsets_low_noise[index]);
            calibrate();
            repeat (index % 3) next_cycle();
            convert_both(special[index % 12]);
        end

        // Noisy decisions with offsets within a few steps of a trip, so that
        // majorities of 5 to 4 and final counts of 10 to 8 and 9 to 9 occur
        adc.noise_on        = 1;
        adc.noise_fast      = 0.2e-3;
        adc.noise_low_noise = 0.1e-3;
        for (int index = 0; index < 6; index++) begin
            set_offsets(noisy_offsets[index], -0.7 * noisy_offsets[index]);
            calibrate();
        end
        adc.noise_on = 0;

        // Codes after calibration, with offsets of several LSB that the
        // trim must cancel
        set_offsets(5.33e-3, -3.07e-3);
        set_mode(1'b0);
        calibrate();
        for (int index = 0; index < 12; index++)
            pending.push_back(special[index]);
        convert_held();
        set_mode(1'b1);
        next_cycle();
        for (int index = 0; index < 12; index++)
            pending.push_back(special[index]);
        convert_held();

        // cal raised in cycle 6 of a conversion is taken at its end
        set_offsets(-12.13e-3, 7.71e-3);
        set_mode(1'b0);
        pending.push_back(700);
        start = 1'b1;
        to_cycle(1);
        start = 1'b0;
        to_cycle(6);
        cal = 1'b1;
        do next_cycle(); while (!cal_expected);
        cal = 1'b0;
        until_calibrated();
        convert_both(333);

        // cal and start raised together: start waits for the calibration
        set_offsets(2.21e-3, -1.13e-3);
        set_mode(1'b0);
        pending.push_back(900);
        pending.push_back(100);
        start = 1'b1;
        cal   = 1'b1;
        do next_cycle(); while (!cal_expected);
        cal = 1'b0;
        until_calibrated();
        do next_cycle(); while (pending.size() != 0);
        to_cycle(15);
        start = 1'b0;
        until_idle();

        // cal held high through the end of a calibration starts another
        cal = 1'b1;
        do next_cycle(); while (!cal_expected);
        until_calibrated();
        cal = 1'b0;
        until_calibrated();
        convert_both(512);

        // lownoise changed during a calibration is taken at the next conversion
        set_offsets(-0.61e-3, 0.43e-3);
        set_mode(1'b0);
        cal = 1'b1;
        do next_cycle(); while (!cal_expected);
        cal = 1'b0;
        foreach (mode_changes[index]) begin
            to_cal_cycle(mode_changes[index]);
            lownoise = !lownoise;
        end
        until_calibrated();
        lownoise = 1'b0;
        pulse(40, 1, 1);

        // The clock held fast through a calibration, then changed early, in
        // the fast search: decisions are taken at whatever clock runs
        set_offsets(3.7e-3, -4.9e-3);
        set_mode(1'b0);
        follow_clock = 1'b0;
        calibrate();
        convert_both(613);
        set_mode(1'b0);
        cal = 1'b1;
        do next_cycle(); while (!cal_expected);
        cal = 1'b0;
        to_cal_cycle(80);
        half_period_ns = LOW_NOISE_PERIOD_NS / 2.0;
        until_calibrated();
        follow_clock = 1'b1;
        convert_both(411);

        // Reset during a calibration: in the first wait, the fast search,
        // the low-noise wait and search, and its last cycle
        set_offsets(-8.8e-3, 6.1e-3);
        set_mode(1'b0);
        calibrate();
        foreach (reset_cycles[index]) begin
            set_mode(1'b0);
            reset_in_calibration(reset_cycles[index], index % 2 == 1);
            convert_both(200 + index);
        end
        repeat (4) next_cycle();

        check(pending.size() == 0, $sformatf("%0d codes left unconverted", pending.size()));
        check(valid_rises == conversions,
              $sformatf("%0d valid pulses for %0d conversions", valid_rises, conversions));

        check(cal_begun == calibrations + $size(reset_cycles),
              $sformatf("%0d calibrations begun, %0d finished", cal_begun, calibrations));
        check(close_steps >= 10,
              $sformatf("%0d search steps decided by one decision, expected 10 or more", close_steps));

        $display("search steps decided by one decision: %0d", close_steps);
        $display("conversions = %0d", conversions);
        $display("calibrations = %0d", calibrations);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
