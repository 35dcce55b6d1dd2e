// islquad model self-check

`timescale 1ps / 1fs

module tb_islquad;

    localparam real PI = 3.14159265358979323846;
    localparam real RADIAN = PI / 180.0;
    localparam real LO_HZ = 1.52e9;
    localparam real SAMPLE_HZ = 2.0 * LO_HZ;
    localparam real CARRIER_HZ = LO_HZ / 4.0;
    localparam real TONE_HZ = 500e3;
    localparam real HALF_PS = 1e12 / SAMPLE_HZ;
    localparam real AMPLITUDE = 1.3;
    localparam real GAIN = 0.2;

    // One whole tone period of samples after reset and settling
    localparam int RESET_EDGES = 8;
    localparam int SETTLE_EDGES = 16;
    localparam int FIRST = RESET_EDGES + SETTLE_EDGES;
    localparam int RECORD = 6080;

    // Cases, and the bins read from each
    localparam int IDEAL = 0, SKEW = 1, SWAPPED = 2, COMPRESS = 3, EXPAND = 4, LEAKY = 5, TRIMMED = 6, DISABLED = 7;
    localparam int CASES = 8;
    localparam int WANTED = 0, IMAGE = 1, THIRD = 2, CARRIER = 3, BINS = 4;

    // Known parameters
    localparam real SKEW_RATIO = 1.02, SKEW_DEG = 1.0, SKEW_PHASE_DEG = 30.0;
    localparam real SWAPPED_DEG = 175.0;
    localparam real COMPRESS_C3 = -0.05;
    localparam real EXPAND_C3 = 0.03, EXPAND_C5 = -0.01;
    localparam real LEAKY_OFFSET_I = 0.010, LEAKY_OFFSET_Q = -0.005;
    localparam real LEAKY_RE = 0.001, LEAKY_IM = -0.003;
    localparam real STEP_I = 0.5e-3, STEP_Q = 0.4e-3;
    localparam logic [6:0] CODE_I = -7'sd20, CODE_Q = 7'sd12;

    logic lo = 1'b0;
    logic reset_n;
    real bb_i = 0.0, bb_q = 0.0;
    real out [CASES];
    real out_unreset;
    real bins_re [CASES][BINS];
    real bins_im [CASES][BINS];
    real bin_hz [BINS];
    int failures = 0;
    int unknowns = 0;
    int nans_unreset = 0;
    int disabled_moves = 0;

    // Models under test
    islquad #(.GAIN_I(GAIN)) ideal (.lo, .reset_n, .en(1'b1), .ti(7'd0), .tq(7'd0), .bb_i, .bb_q, .if_out(out[IDEAL]));
    islquad #(.GAIN_I(GAIN), .PHASE_I_DEG(SKEW_PHASE_DEG), .GAIN_RATIO(SKEW_RATIO), .QUADRATURE_ERROR_DEG(SKEW_DEG))
        skew (.lo, .reset_n, .en(1'b1), .ti(7'd0), .tq(7'd0), .bb_i, .bb_q, .if_out(out[SKEW]));
    islquad #(.GAIN_I(GAIN), .QUADRATURE_ERROR_DEG(SWAPPED_DEG))
        swapped (.lo, .reset_n, .en(1'b1), .ti(7'd0), .tq(7'd0), .bb_i, .bb_q, .if_out(out[SWAPPED]));
    islquad #(.GAIN_I(GAIN), .C3_I(COMPRESS_C3), .C3_Q(COMPRESS_C3))
        compress (.lo, .reset_n, .en(1'b1), .ti(7'd0), .tq(7'd0), .bb_i, .bb_q, .if_out(out[COMPRESS]));
    islquad #(.GAIN_I(GAIN), .C3_I(EXPAND_C3), .C5_I(EXPAND_C5), .C3_Q(EXPAND_C3), .C5_Q(EXPAND_C5))
        expand (.lo, .reset_n, .en(1'b1), .ti(7'd0), .tq(7'd0), .bb_i, .bb_q, .if_out(out[EXPAND]));
    islquad #(.GAIN_I(GAIN), .OFFSET_I(LEAKY_OFFSET_I), .OFFSET_Q(LEAKY_OFFSET_Q),
              .LEAKAGE_RE(LEAKY_RE), .LEAKAGE_IM(LEAKY_IM))
        leaky (.lo, .reset_n, .en(1'b1), .ti(7'd0), .tq(7'd0), .bb_i, .bb_q, .if_out(out[LEAKY]));
    islquad #(.GAIN_I(GAIN), .OFFSET_I(LEAKY_OFFSET_I), .OFFSET_Q(LEAKY_OFFSET_Q),
              .LEAKAGE_RE(LEAKY_RE), .LEAKAGE_IM(LEAKY_IM), .TRIM_STEP_I(STEP_I), .TRIM_STEP_Q(STEP_Q))
        trimmed (.lo, .reset_n, .en(1'b1), .ti(CODE_I), .tq(CODE_Q), .bb_i, .bb_q, .if_out(out[TRIMMED]));
    islquad #(.GAIN_I(GAIN), .OFFSET_I(LEAKY_OFFSET_I), .LEAKAGE_RE(LEAKY_RE))
        disabled (.lo, .reset_n, .en(1'b0), .ti(CODE_I), .tq(CODE_Q), .bb_i, .bb_q, .if_out(out[DISABLED]));

    // A model whose reset is never asserted, so the NaN check is seen to fire
    islquad #(.GAIN_I(GAIN)) unreset (.lo, .reset_n(1'b1), .en(1'b1), .ti(7'd0), .tq(7'd0), .bb_i, .bb_q, .if_out(out_unreset));

    function automatic real magnitude(input int index, input int bin);
        return $sqrt(bins_re[index][bin] ** 2 + bins_im[index][bin] ** 2) * 2.0 / RECORD;
    endfunction

    function automatic real decibels(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    function automatic bit state_unknown();
        // Test each state on its own, because iverilog 13 reads $isunknown of a concatenation wrongly
        return $isunknown(ideal.phase) || $isunknown(skew.phase) || $isunknown(swapped.phase)
            || $isunknown(compress.phase) || $isunknown(expand.phase) || $isunknown(leaky.phase)
            || $isunknown(trimmed.phase) || $isunknown(disabled.phase);
    endfunction

    task automatic check(input string name, input real found, input real expected, input real tolerance);
        if (found != found || (found - expected > tolerance) || (expected - found > tolerance)) begin
            $display("FAIL %s: %g, expected %g within %g", name, found, expected, tolerance);
            failures++;
        end else
            $display("PASS %s: %g, expected %g", name, found, expected);
    endtask

    task automatic record(input int step);
        real theta;
        if (state_unknown()) unknowns++;
        for (int index = 0; index < CASES; index++)
            if (out[index] != out[index]) unknowns++;
        if (out_unreset != out_unreset) nans_unreset++;
        if (out[DISABLED] != 0.0 || disabled.phase !== 3'd0) disabled_moves++;
        if (step < FIRST) return;
        for (int bin = 0; bin < BINS; bin++) begin
            theta = 2.0 * PI * bin_hz[bin] * step / SAMPLE_HZ;
            for (int index = 0; index < CASES; index++) begin
                bins_re[index][bin] += out[index] * $cos(theta);
                bins_im[index][bin] -= out[index] * $sin(theta);
            end
        end
    endtask

    // Expected figures, from the closed forms of the model's equations
    function automatic real sideband(input real sign, input real ratio, input real error_deg);
        real re, im;
        re = 1.0 + sign * ratio * $cos(error_deg * RADIAN);
        im = sign * ratio * $sin(error_deg * RADIAN);
        return $sqrt(re * re + im * im) / 2.0;
    endfunction

    function automatic real fundamental(input real c3, input real c5);
        real square;
        square = AMPLITUDE * AMPLITUDE;
        return 1.0 + 0.75 * c3 * square + 0.625 * c5 * square * square;
    endfunction

    function automatic real third(input real c3, input real c5);
        real square;
        square = AMPLITUDE * AMPLITUDE;
        return 0.25 * c3 * square + 0.3125 * c5 * square * square;
    endfunction

    initial begin
        real wanted, image, expected, leak_re, leak_im;

        bin_hz[WANTED] = CARRIER_HZ - TONE_HZ;
        bin_hz[IMAGE] = CARRIER_HZ + TONE_HZ;
        bin_hz[THIRD] = CARRIER_HZ + 3.0 * TONE_HZ;
        bin_hz[CARRIER] = CARRIER_HZ;
        for (int index = 0; index < CASES; index++)
            for (int bin = 0; bin < BINS; bin++) begin
                bins_re[index][bin] = 0.0;
                bins_im[index][bin] = 0.0;
            end

        // Run the LO and the tones; reset is held for the first edges
        $display("tb_islquad: %0d LO edges of reset, then %0d samples at %g V peak", RESET_EDGES, RECORD, AMPLITUDE);
        reset_n = 1'b0;
        for (int step = 0; step <= FIRST + RECORD; step++) begin
            #(step * HALF_PS - $realtime);
            if (step > RESET_EDGES) record(step - 1);
            if (step == RESET_EDGES) reset_n = 1'b1;
            bb_i = AMPLITUDE * $cos(2.0 * PI * TONE_HZ * step / SAMPLE_HZ);
            bb_q = AMPLITUDE * $sin(2.0 * PI * TONE_HZ * step / SAMPLE_HZ);
            lo = ~lo;
        end

        // Reset
        check("unknown state or NaN output after reset release", unknowns, 0, 0);
        check("NaN output of the model never reset, in samples", nans_unreset, FIRST + RECORD - RESET_EDGES, 0);

        // Ideal modulator
        check("ideal wanted sideband (V)", magnitude(IDEAL, WANTED), GAIN * AMPLITUDE, 1e-9);
        check("ideal image (V)", magnitude(IDEAL, IMAGE), 0.0, 1e-9);
        check("ideal carrier (V)", magnitude(IDEAL, CARRIER), 0.0, 1e-9);
        check("ideal third-order sideband (V)", magnitude(IDEAL, THIRD), 0.0, 1e-9);

        // Gain ratio and quadrature error
        wanted = GAIN * AMPLITUDE * sideband(1.0, SKEW_RATIO, SKEW_DEG);
        image = GAIN * AMPLITUDE * sideband(-1.0, SKEW_RATIO, SKEW_DEG);
        check("skewed wanted sideband (V)", magnitude(SKEW, WANTED), wanted, 1e-9);
        check("skewed image (V)", magnitude(SKEW, IMAGE), image, 1e-9);
        check("skewed image figure (dBc)", decibels(magnitude(SKEW, WANTED) / magnitude(SKEW, IMAGE)),
              decibels(wanted / image), 1e-3);

        // Q leading: the image figure turns negative
        expected = decibels(sideband(1.0, 1.0, SWAPPED_DEG) / sideband(-1.0, 1.0, SWAPPED_DEG));
        check("leading Q image figure (dBc)", decibels(magnitude(SWAPPED, WANTED) / magnitude(SWAPPED, IMAGE)),
              expected, 1e-3);

        // Third-order sideband of a compressing and of an expanding transfer
        check("compressing wanted sideband (V)", magnitude(COMPRESS, WANTED),
              GAIN * AMPLITUDE * fundamental(COMPRESS_C3, 0.0), 1e-9);
        check("compressing third-order sideband (dBc)", decibels(magnitude(COMPRESS, WANTED) / magnitude(COMPRESS, THIRD)),
              decibels(fundamental(COMPRESS_C3, 0.0) / -third(COMPRESS_C3, 0.0)), 1e-3);
        check("compressing image (V)", magnitude(COMPRESS, IMAGE), 0.0, 1e-9);
        check("expanding wanted sideband (V)", magnitude(EXPAND, WANTED),
              GAIN * AMPLITUDE * fundamental(EXPAND_C3, EXPAND_C5), 1e-9);
        check("expanding third-order sideband (dBc)", decibels(magnitude(EXPAND, WANTED) / magnitude(EXPAND, THIRD)),
              decibels(fundamental(EXPAND_C3, EXPAND_C5) / third(EXPAND_C3, EXPAND_C5)), 1e-3);

        // Carrier from the offsets along each path's gain, plus the residual
        leak_re = GAIN * LEAKY_OFFSET_I + LEAKY_RE;
        leak_im = -GAIN * LEAKY_OFFSET_Q + LEAKY_IM;
        check("carrier from offsets and residual (V)", magnitude(LEAKY, CARRIER), $sqrt(leak_re ** 2 + leak_im ** 2), 1e-9);
        check("leaky wanted sideband (V)", magnitude(LEAKY, WANTED), GAIN * AMPLITUDE, 1e-9);

        // Trim codes add their steps to each path's offset, with the sign bit negative
        leak_re = GAIN * (LEAKY_OFFSET_I - 20 * STEP_I) + LEAKY_RE;
        leak_im = -GAIN * (LEAKY_OFFSET_Q + 12 * STEP_Q) + LEAKY_IM;
        check("carrier at trim codes -20 and +12 (V)", magnitude(TRIMMED, CARRIER), $sqrt(leak_re ** 2 + leak_im ** 2), 1e-9);
        check("trimmed wanted sideband (V)", magnitude(TRIMMED, WANTED), GAIN * AMPLITUDE, 1e-9);

        // EN low: zero output and a divider that holds its reset state
        check("samples with output or divider moving while disabled", disabled_moves, 0, 0);

        if (failures > 0) $fatal(1, "FAIL tb_islquad: %0d checks failed", failures);
        $display("PASS tb_islquad: every check passed");
        $finish;
    end

endmodule
