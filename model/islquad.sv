// islquad real-number model

`timescale 1ps / 1fs

module islquad #(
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
    parameter real TRIM_STEP_Q = 0.0
) (
    input  logic lo,
    input  logic reset_n,
    input  logic en,
    input  logic [6:0] ti,
    input  logic [6:0] tq,
    input  real  bb_i,
    input  real  bb_q,
    output real  if_out
);

    localparam real PI = 3.14159265358979323846;
    localparam real RADIAN = PI / 180.0;

    // Complex gains: Q lags I by 90 degrees less its quadrature error
    localparam real GAIN_I_RE = GAIN_I * $cos(PHASE_I_DEG * RADIAN);
    localparam real GAIN_I_IM = GAIN_I * $sin(PHASE_I_DEG * RADIAN);
    localparam real Q_TURN = (QUADRATURE_ERROR_DEG - 90.0) * RADIAN;
    localparam real GAIN_Q_RE = GAIN_RATIO * (GAIN_I_RE * $cos(Q_TURN) - GAIN_I_IM * $sin(Q_TURN));
    localparam real GAIN_Q_IM = GAIN_RATIO * (GAIN_I_RE * $sin(Q_TURN) + GAIN_I_IM * $cos(Q_TURN));

    // Divider by four: eight carrier phases, one per LO edge
    logic [2:0] phase;

    // Give NaN, the real-valued X, for an unknown divider state
    function automatic real unknown();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    // Odd polynomial per path, y = u + c3 u^3 + c5 u^5
    function automatic real compress(input real u, input real c3, input real c5);
        real square;
        square = u * u;
        return u * (1.0 + square * (c3 + c5 * square));
    endfunction

    // Trim code in steps, two's complement
    function automatic real code(input logic [6:0] bits);
        return real'($signed(bits));
    endfunction

    // Output phasor P = A_I y_I + A_Q y_Q + R, put on the carrier as Re{P exp(j theta)}
    function automatic real carrier(input logic [2:0] step);
        real y_i, y_q, p_re, p_im, theta;
        y_i = compress(bb_i + OFFSET_I + code(ti) * TRIM_STEP_I, C3_I, C5_I);
        y_q = compress(bb_q + OFFSET_Q + code(tq) * TRIM_STEP_Q, C3_Q, C5_Q);
        p_re = GAIN_I_RE * y_i + GAIN_Q_RE * y_q + LEAKAGE_RE;
        p_im = GAIN_I_IM * y_i + GAIN_Q_IM * y_q + LEAKAGE_IM;
        theta = PI / 4.0 * step;
        return p_re * $cos(theta) - p_im * $sin(theta);
    endfunction

    // Step the divider and resample the output on both LO edges. Reset, LO, enable, codes and
    // state are tested for X one by one, because iverilog 13 misreads $isunknown of a
    // concatenation here. With EN low the divider holds its state and the output is zero.
    always @(posedge lo, negedge lo, negedge reset_n) begin
        if (reset_n === 1'b0) begin
            phase <= 3'd0;
            if_out <= 0.0;
        end else if ($isunknown(reset_n) || $isunknown(lo) || $isunknown(phase) || $isunknown(en)
                     || $isunknown(ti) || $isunknown(tq)) begin
            phase <= 3'bxxx;
            if_out <= unknown();
        end else if (!en) begin
            if_out <= 0.0;
        end else begin
            phase <= phase + 3'd1;
            if_out <= carrier(phase + 3'd1);
        end
    end

    // Hold NaN until the divider has a known state
    initial if_out = unknown();

endmodule
