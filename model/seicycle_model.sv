// Analog core, real-number model
`timescale 1ns / 1ps

module seicycle_model (
    input  logic clk,
    input  logic sel_in,
    input  real  vin,
    output logic cmp_hi,
    output logic cmp_lo
);

    // block parameters, ideal until a parameter file is read
    real vref_v        = 0.6;
    real sha_gain      = 1.0;
    real sha_offset_v  = 0.0;
    real mdac_a        = 1.0;
    real mdac_offset_v = 0.0;
    real mdac_settle   = 0.0;
    real trip_hi_v     = 0.15;
    real trip_lo_v     = -0.15;

    // Thermal noise is an estimate from .noise, in V rms: the sampling noise of each
    // SHA sample, the hold-phase noise at the held value, and the MDAC amplify noise
    // referred to the MDAC input.
    real noise_sample_v = 0.0;
    real noise_hold_v   = 0.0;
    real noise_amp_v    = 0.0;

    integer seed = 1;

    real held;
    real mdac_input;
    real residue;
    real sampled;
    int  digit;

    // read the parameters of one corner
    initial begin
        string path;
        string name;
        real   value;
        int    file;
        int    count;

        held = 0.0;
        mdac_input = 0.0;
        residue = 0.0;
        cmp_hi = 1'b0;
        cmp_lo = 1'b1;
        void'($value$plusargs("seed=%d", seed));

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model: cannot open %s", path);
            count = 0;
            while ($fscanf(file, "%s %f\n", name, value) == 2) begin
                // Icarus cannot case on a string, so the names are compared in turn
                if      (name == "vref_v")         vref_v = value;
                else if (name == "sha_gain")       sha_gain = value;
                else if (name == "sha_offset_v")   sha_offset_v = value;
                else if (name == "mdac_a")         mdac_a = value;
                else if (name == "mdac_offset_v")  mdac_offset_v = value;
                else if (name == "mdac_settle")    mdac_settle = value;
                else if (name == "trip_hi_v")      trip_hi_v = value;
                else if (name == "trip_lo_v")      trip_lo_v = value;
                else if (name == "noise_sample_v") noise_sample_v = value;
                else if (name == "noise_hold_v")   noise_hold_v = value;
                else if (name == "noise_amp_v")    noise_amp_v = value;
                else $fatal(1, "model: unknown parameter %s in %s", name, path);
                count++;
            end
            if (!$feof(file)) $fatal(1, "model: unparsed line in %s after %0d parameters", path, count);
            if (count != 11) $fatal(1, "model: %s holds %0d of 11 parameters", path, count);
            $fclose(file);
        end
    end

    // draw a normal deviate of the given rms
    function automatic real gauss(input real rms);
        if (rms == 0.0) return 0.0;
        return rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // thermometer digit, the impossible (1, 0) as 0
    function automatic int digit_of(input logic hi, input logic lo);
        return (hi && lo) ? 1 : (!hi && !lo) ? -1 : 0;
    endfunction

    // phi1: SHA holds, MDAC samples the held value, comparators latch at phi1e
    always @(negedge clk) begin
        mdac_input = held;
        cmp_hi <= held > trip_hi_v;
        cmp_lo <= held > trip_lo_v;
    end

    // phi2: MDAC amplifies, r' = (1 + a) r - a d Vref, and the SHA samples
    always @(posedge clk) begin
        digit = digit_of(cmp_hi, cmp_lo);
        residue = (1.0 - mdac_settle)
                  * ((1.0 + mdac_a) * (mdac_input + gauss(noise_amp_v)) - mdac_a * digit * vref_v)
                  + mdac_offset_v;
        sampled = (sel_in ? vin : residue) + gauss(noise_sample_v);
        held = sha_gain * sampled + sha_offset_v + gauss(noise_hold_v);
    end

    // ideal transfer: D = sum of d(k) 2^(10-k), code = clamp(floor((D + 1024)/2))
    function automatic int ideal_code(input real input_v, input real reference_v);
        real x;
        int  total;
        int  step;
        int  d;

        x = input_v;
        total = 0;
        for (step = 0; step < 10; step++) begin
            d = (x > reference_v / 4) ? 1 : (x > -reference_v / 4) ? 0 : -1;
            total = 2 * total + d;
            x = 2 * x - d * reference_v;
        end
        total = (total + 1024) >>> 1;
        return (total < 0) ? 0 : (total > 1023) ? 1023 : total;
    endfunction

endmodule
