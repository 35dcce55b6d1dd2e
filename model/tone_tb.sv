// islquad model tone run

`timescale 1ps / 1fs

module tone_tb #(
    parameter real GAIN_I = 0.19,
    parameter real PHASE_I_DEG = 0.0,
    parameter real GAIN_RATIO = 1.0,
    parameter real QUADRATURE_ERROR_DEG = 0.0,
    parameter real OFFSET_I = 0.0,
    parameter real OFFSET_Q = 0.0,
    parameter real C3_I = 0.0,
    parameter real C5_I = 0.0,
    parameter real C3_Q = 0.0,
    parameter real C5_Q = 0.0,
    parameter real LEAKAGE_RE = 0.0,
    parameter real LEAKAGE_IM = 0.0,
    parameter real TRIM_STEP_I = 0.0,
    parameter real TRIM_STEP_Q = 0.0,
    parameter real LO_HZ = 1.52e9,
    parameter real TONE_HZ = 500e3
);

    localparam real PI = 3.14159265358979323846;
    localparam real SAMPLE_HZ = 2.0 * LO_HZ;
    localparam real HALF_PS = 1e12 / SAMPLE_HZ;
    localparam int RESET_EDGES = 8;
    localparam int FIRST = 32;

    logic lo = 1'b0;
    logic reset_n;
    real bb_i = 0.0, bb_q = 0.0, if_out;
    real amplitude;
    int record, file;
    string path;

    islquad #(
        .GAIN_I(GAIN_I), .PHASE_I_DEG(PHASE_I_DEG), .GAIN_RATIO(GAIN_RATIO),
        .QUADRATURE_ERROR_DEG(QUADRATURE_ERROR_DEG), .OFFSET_I(OFFSET_I), .OFFSET_Q(OFFSET_Q),
        .C3_I(C3_I), .C5_I(C5_I), .C3_Q(C3_Q), .C5_Q(C5_Q),
        .LEAKAGE_RE(LEAKAGE_RE), .LEAKAGE_IM(LEAKAGE_IM), .TRIM_STEP_I(TRIM_STEP_I), .TRIM_STEP_Q(TRIM_STEP_Q)
    ) dut (.lo, .reset_n, .en(1'b1), .ti(7'd0), .tq(7'd0), .bb_i, .bb_q, .if_out);

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("samples=%s", path))
            $fatal(1, "tone_tb needs +amplitude=VOLTS and +samples=FILE");

        // Take whole tone periods: two samples a LO period
        record = $rtoi(SAMPLE_HZ / TONE_HZ + 0.5);
        if ($abs(record * TONE_HZ - SAMPLE_HZ) > 1e-6 * SAMPLE_HZ)
            $fatal(1, "the tone at %g Hz spans no whole number of LO half periods", TONE_HZ);
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $display("tone_tb: I = cos, Q = sin at %g V peak, %g Hz, %0d samples", amplitude, TONE_HZ, record);

        // Echo the parameters, because iverilog can pass over a bad -P value
        $display("parameter GAIN_I %.17g", GAIN_I);
        $display("parameter PHASE_I_DEG %.17g", PHASE_I_DEG);
        $display("parameter GAIN_RATIO %.17g", GAIN_RATIO);
        $display("parameter QUADRATURE_ERROR_DEG %.17g", QUADRATURE_ERROR_DEG);
        $display("parameter OFFSET_I %.17g", OFFSET_I);
        $display("parameter OFFSET_Q %.17g", OFFSET_Q);
        $display("parameter C3_I %.17g", C3_I);
        $display("parameter C5_I %.17g", C5_I);
        $display("parameter C3_Q %.17g", C3_Q);
        $display("parameter C5_Q %.17g", C5_Q);
        $display("parameter LEAKAGE_RE %.17g", LEAKAGE_RE);
        $display("parameter LEAKAGE_IM %.17g", LEAKAGE_IM);
        $display("parameter TRIM_STEP_I %.17g", TRIM_STEP_I);
        $display("parameter TRIM_STEP_Q %.17g", TRIM_STEP_Q);

        // Write each sample as the output held after its LO edge
        $fdisplay(file, "step time bb_i bb_q if_out");
        reset_n = 1'b0;
        for (int step = 0; step <= FIRST + record; step++) begin
            #(step * HALF_PS - $realtime);
            if (step > FIRST)
                $fdisplay(file, "%0d %.17g %.17g %.17g %.17g", step - 1, (step - 1) / SAMPLE_HZ, bb_i, bb_q, if_out);
            if (step == RESET_EDGES) reset_n = 1'b1;
            bb_i = amplitude * $cos(2.0 * PI * TONE_HZ * step / SAMPLE_HZ);
            bb_q = amplitude * $sin(2.0 * PI * TONE_HZ * step / SAMPLE_HZ);
            lo = ~lo;
        end
        $fclose(file);
        $finish;
    end

endmodule
