// nyala_sar_model.sv -----------------------------------------------------
// Real-number model of the Nyala-SAR analog macro
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module nyala_sar_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       sample,
    input  logic       park,
    input  logic       comp_en,
    input  logic       lownoise,
    input  logic [8:0] up_p,
    input  logic [8:0] dn_p,
    input  logic [8:0] up_n,
    input  logic [8:0] dn_n,
    input  logic [7:0] trim,
    output logic       decision
);

    localparam int GROUPS    = 9;
    localparam int TRIM_BITS = 7;

    // Latch output settles this long after the evaluation edge
    parameter real DECISION_NS = 2.5;

    // --------------------------------------------------------------------
    // Parameters, read from the file named by +model_params=, or by a
    // bench through read_params
    // --------------------------------------------------------------------
    real vrefp, vrefn, vcm;

    // Group capacitance, the sum of its units (F), and the dummy unit
    real c_group_p [0:GROUPS-1];
    real c_group_n [0:GROUPS-1];
    real c_dummy_p, c_dummy_n;

    // Top-plate parasitic to ground (F), which sets the DAC gain
    real c_par_p, c_par_n;

    // Sampling pedestal, top plate minus input after the switch opens (V)
    // at vcm, and its change with the input (V/V)
    real pedestal_p, pedestal_n;
    real pedestal_slope_p, pedestal_slope_n;

    // Comparator trip point and input-referred rms noise (V), per mode
    real offset_fast, offset_low_noise;
    real noise_fast, noise_low_noise;
    integer noise_on;
    integer seed;

    // Trim weights per mode (V), zero when the file gives none
    real trim_raise_fast      [0:TRIM_BITS-1];
    real trim_lower_fast      [0:TRIM_BITS-1];
    real trim_raise_low_noise [0:TRIM_BITS-1];
    real trim_lower_low_noise [0:TRIM_BITS-1];
    real trim_zero_fast, trim_zero_low_noise;

    // Compression of each sign's shift (1/V), zero when the file gives none
    real trim_compress_raise_fast, trim_compress_lower_fast;
    real trim_compress_raise_low_noise, trim_compress_lower_low_noise;

    // Units declared and read, so a short or garbled file is caught
    integer units_p, units_n, declared_p, declared_n;

    logic loaded = 1'b0;

    task automatic read_params(input string path);
        string  key, side;
        integer file, count, group, position;
        real    value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "nyala_sar_model: cannot open %s", path);

        for (int k = 0; k < GROUPS; k++) begin
            c_group_p[k] = 0.0;
            c_group_n[k] = 0.0;
        end
        c_dummy_p = 0.0;
        c_dummy_n = 0.0;
        for (int k = 0; k < TRIM_BITS; k++) begin
            trim_raise_fast[k]      = 0.0;
            trim_lower_fast[k]      = 0.0;
            trim_raise_low_noise[k] = 0.0;
            trim_lower_low_noise[k] = 0.0;
        end
        trim_zero_fast      = 0.0;
        trim_zero_low_noise = 0.0;
        trim_compress_raise_fast      = 0.0;
        trim_compress_lower_fast      = 0.0;
        trim_compress_raise_low_noise = 0.0;
        trim_compress_lower_low_noise = 0.0;
        units_p    = 0;
        units_n    = 0;
        declared_p = -1;
        declared_n = -1;
        noise_on  = 0;

        while (!$feof(file)) begin
            count = $fscanf(file, "%s", key);
            if (count != 1)
                break;
            if (key == "unit")                     begin
                count = $fscanf(file, "%s %d %g", side, group, value);
                if (count != 3 || group < -1 || group >= GROUPS)
                    $fatal(1, "nyala_sar_model: bad unit line in %s", path);
                // group -1 is the dummy unit, whose plate rests at vcm
                if (side == "p") begin
                    units_p++;
                    if (group < 0) c_dummy_p += value;
                    else           c_group_p[group] += value;
                end else if (side == "n") begin
                    units_n++;
                    if (group < 0) c_dummy_n += value;
                    else           c_group_n[group] += value;
                end else
                    $fatal(1, "nyala_sar_model: unit of side %s", side);
            end else if (key == "trim_raise_fast" || key == "trim_lower_fast" ||
                         key == "trim_raise_low_noise" || key == "trim_lower_low_noise") begin
                count = $fscanf(file, "%d %g", position, value);
                if (count != 2 || position < 0 || position >= TRIM_BITS)
                    $fatal(1, "nyala_sar_model: bad %s line in %s", key, path);
                if (key == "trim_raise_fast")           trim_raise_fast[position] = value;
                else if (key == "trim_lower_fast")      trim_lower_fast[position] = value;
                else if (key == "trim_raise_low_noise") trim_raise_low_noise[position] = value;
                else                                    trim_lower_low_noise[position] = value;
            end else begin
                count = $fscanf(file, "%g", value);
                if (count != 1)
                    $fatal(1, "nyala_sar_model: no value for %s", key);
                if (key == "vrefp")                    vrefp = value;
                else if (key == "vrefn")               vrefn = value;
                else if (key == "vcm")                 vcm = value;
                else if (key == "c_par_p")             c_par_p = value;
                else if (key == "c_par_n")             c_par_n = value;
                else if (key == "pedestal_p")          pedestal_p = value;
                else if (key == "pedestal_n")          pedestal_n = value;
                else if (key == "pedestal_slope_p")    pedestal_slope_p = value;
                else if (key == "pedestal_slope_n")    pedestal_slope_n = value;
                else if (key == "offset_fast")         offset_fast = value;
                else if (key == "offset_low_noise")    offset_low_noise = value;
                else if (key == "noise_fast")          noise_fast = value;
                else if (key == "noise_low_noise")     noise_low_noise = value;
                else if (key == "trim_zero_fast")      trim_zero_fast = value;
                else if (key == "trim_zero_low_noise") trim_zero_low_noise = value;
                else if (key == "trim_compress_raise_fast")      trim_compress_raise_fast = value;
                else if (key == "trim_compress_lower_fast")      trim_compress_lower_fast = value;
                else if (key == "trim_compress_raise_low_noise") trim_compress_raise_low_noise = value;
                else if (key == "trim_compress_lower_low_noise") trim_compress_lower_low_noise = value;
                else if (key == "units_p")             declared_p = $rtoi(value);
                else if (key == "units_n")             declared_n = $rtoi(value);
                else if (key == "noise_on")            noise_on = $rtoi(value);
                else if (key == "seed")                seed = $rtoi(value);
                else $fatal(1, "nyala_sar_model: unknown key %s", key);
            end
        end
        $fclose(file);

        if (units_p != declared_p || units_n != declared_n || units_p == 0 || units_n == 0)
            $fatal(1, "nyala_sar_model: %0d and %0d units read, %0d and %0d declared",
                   units_p, units_n, declared_p, declared_n);
        loaded = 1'b1;
    endtask

    initial begin
        string path;
        if ($value$plusargs("model_params=%s", path))
            read_params(path);
    end

    // --------------------------------------------------------------------
    // Bottom plates
    // --------------------------------------------------------------------
    // up drives a group to vrefp, dn to vrefn, neither to vcm
    function automatic real plate(input logic up, input logic dn);
        if (up === 1'b1) return vrefp;
        if (dn === 1'b1) return vrefn;
        return vcm;
    endfunction

    // Both up and dn on one group would short the references
    function automatic logic plates_valid();
        if ((^{up_p, dn_p, up_n, dn_n}) === 1'bx) return 1'b0;
        return !(|(up_p & dn_p) || |(up_n & dn_n));
    endfunction

    function automatic real array_p();
        real sum = 0.0;
        for (int k = 0; k < GROUPS; k++) sum += c_group_p[k];
        return sum + c_dummy_p;
    endfunction

    function automatic real array_n();
        real sum = 0.0;
        for (int k = 0; k < GROUPS; k++) sum += c_group_n[k];
        return sum + c_dummy_n;
    endfunction

    // Charge on the bottom plates, sum of C_k V_k, dummy at vcm
    function automatic real plate_charge_p();
        real sum = c_dummy_p * vcm;
        for (int k = 0; k < GROUPS; k++) sum += c_group_p[k] * plate(up_p[k], dn_p[k]);
        return sum;
    endfunction

    function automatic real plate_charge_n();
        real sum = c_dummy_n * vcm;
        for (int k = 0; k < GROUPS; k++) sum += c_group_n[k] * plate(up_n[k], dn_n[k]);
        return sum;
    endfunction

    // --------------------------------------------------------------------
    // Top plates
    // --------------------------------------------------------------------
    // When the switch opens the top plate holds
    //   q = (C_array + C_par) v_sampled - sum C_k V_k,
    //   v_sampled = v_in + pedestal + slope (v_in - vcm),
    // and afterwards
    //   v_top = (q + sum C_k V_k) / (C_array + C_par).
    // The park switch holds the top plate at vcm, settled at once, and
    // leaves it there with q = (C_array + C_par) vcm - sum C_k V_k.
    real q_p, q_n;
    real top_p, top_n;

    initial begin
        q_p = 0.0;
        q_n = 0.0;
    end

    always @(negedge sample) begin
        q_p = (array_p() + c_par_p) * (vinp + pedestal_p + pedestal_slope_p * (vinp - vcm))
              - plate_charge_p();
        q_n = (array_n() + c_par_n) * (vinn + pedestal_n + pedestal_slope_n * (vinn - vcm))
              - plate_charge_n();
    end

    always @(negedge park) if (sample !== 1'b1) begin
        q_p = (array_p() + c_par_p) * vcm - plate_charge_p();
        q_n = (array_n() + c_par_n) * vcm - plate_charge_n();
    end

    function automatic real top_plate_p();
        if (sample === 1'b1) return vinp;
        if (park === 1'b1) return vcm;
        return (q_p + plate_charge_p()) / (array_p() + c_par_p);
    endfunction

    function automatic real top_plate_n();
        if (sample === 1'b1) return vinn;
        if (park === 1'b1) return vcm;
        return (q_n + plate_charge_n()) / (array_n() + c_par_n);
    endfunction

    // --------------------------------------------------------------------
    // Comparator trip and its trim
    // --------------------------------------------------------------------
    // With t_k the magnitude bits of trim, each sign's weights add up to a
    // linear shift x, which the integration node compresses to
    // x / (1 + beta x) as its capacitance grows:
    //   trip = offset + compress(sum t_k raise_k)           trim[7] = 1
    //   trip = offset - zero - compress(sum t_k lower_k)    trim[7] = 0
    function automatic real compress(input real x, input real beta);
        return x / (1.0 + beta * x);
    endfunction

    function automatic real trim_shift(input logic [7:0] code, input logic low_noise);
        real sum = 0.0;
        if (code[7]) begin
            for (int k = 0; k < TRIM_BITS; k++)
                if (code[k]) sum += low_noise ? trim_raise_low_noise[k] : trim_raise_fast[k];
            return compress(sum, low_noise ? trim_compress_raise_low_noise : trim_compress_raise_fast);
        end
        for (int k = 0; k < TRIM_BITS; k++)
            if (code[k]) sum += low_noise ? trim_lower_low_noise[k] : trim_lower_fast[k];
        return -(low_noise ? trim_zero_low_noise : trim_zero_fast)
               - compress(sum, low_noise ? trim_compress_lower_low_noise : trim_compress_lower_fast);
    endfunction

    function automatic real trip_point(input logic low_noise);
        return (low_noise ? offset_low_noise : offset_fast) + trim_shift(trim, low_noise);
    endfunction

    // --------------------------------------------------------------------
    // Comparator, clock gate and latch
    // --------------------------------------------------------------------
    // The comparator evaluates while clk is low and comp_en is high, as
    // the clock gate lets it. The latch holds the last decision while
    // the comparator is in reset.
    logic evaluate;
    assign evaluate = !clk && comp_en;

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    always @(posedge evaluate) begin
        real difference, trip, sigma;
        if (!loaded)
            $fatal(1, "nyala_sar_model: no parameters read");
        top_p      = top_plate_p();
        top_n      = top_plate_n();
        difference = top_p - top_n;
        trip       = trip_point(lownoise);
        sigma      = lownoise ? noise_low_noise  : noise_fast;
        if (noise_on != 0)
            difference += sigma * gauss();

        if (!plates_valid() || (^{lownoise, sample, park, trim}) === 1'bx)
            decision <= #(DECISION_NS) 1'bx;
        else
            decision <= #(DECISION_NS) difference > trip;
    end

    // --------------------------------------------------------------------
    // Transition levels
    // --------------------------------------------------------------------
    // The differential input, centred on vcm, at which the code steps
    // from code - 1 to code, noise off. The step is decided at the lowest
    // set bit b of code, after the groups of the higher bits have moved as
    // their decisions say, with the trim code at the input. A high decision
    // moves the p group to vrefn and the n group to vrefp. The sampled
    // difference is
    //   v_d (1 + (slope_p + slope_n) / 2) + pedestal_p - pedestal_n.
    function automatic real transition_level(input int code, input logic low_noise);
        int  b;
        real shift;

        b = 0;
        while (((code >> b) & 1) == 0) b++;

        shift = 0.0;
        for (int bit_index = 9; bit_index > b; bit_index--) begin
            int group = bit_index - 1;
            if ((code >> bit_index) & 1)
                shift += c_group_p[group] * (vrefn - vcm) / (array_p() + c_par_p)
                       - c_group_n[group] * (vrefp - vcm) / (array_n() + c_par_n);
            else
                shift += c_group_p[group] * (vrefp - vcm) / (array_p() + c_par_p)
                       - c_group_n[group] * (vrefn - vcm) / (array_n() + c_par_n);
        end

        return (trip_point(low_noise) - (pedestal_p - pedestal_n) - shift)
               / (1.0 + (pedestal_slope_p + pedestal_slope_n) / 2.0);
    endfunction

endmodule
