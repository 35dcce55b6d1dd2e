// islquad serial control register

module islquad_ctrl (
    input  logic       RESETN,
    input  logic       SCLK,
    input  logic       CSB,
    input  logic       SDI,
    output logic       SDO,
    output logic       EN,
    output logic [6:0] TI,
    output logic [6:0] TQ
);

    localparam int FRAME = 16;

    logic        frame_clear_n;
    logic [4:0]  count;
    logic        writing;
    logic [13:0] shift;
    logic [14:0] contents;

    // Clear the frame state at once while CSB is high or RESETN low, so that an aborted frame
    // leaves nothing behind for the next one. The outputs see RESETN alone.
    assign frame_clear_n = RESETN & ~CSB;
    assign contents = {EN, TI, TQ};

    // Count edges of the frame, holding at 16
    always_ff @(posedge SCLK or negedge frame_clear_n)
        if (!frame_clear_n) count <= '0;
        else if (count != FRAME) count <= count + 5'd1;

    // Take the command bit, then shift in all data bits but the last
    always_ff @(posedge SCLK or negedge frame_clear_n)
        if (!frame_clear_n) begin
            writing <= 1'b0;
            shift <= '0;
        end else if (count == 0) begin
            writing <= SDI;
        end else if (count < FRAME - 1) begin
            shift <= {shift[12:0], SDI};
        end

    // Load every output together on the 16th edge of a write
    always_ff @(posedge SCLK or negedge RESETN)
        if (!RESETN) {EN, TI, TQ} <= '0;
        else if (writing && count == FRAME - 1) {EN, TI, TQ} <= {shift, SDI};

    // Launch one read-back bit an edge, EN on the first and TQ[0] on the 15th. The first edge
    // takes the command from SDI itself, since it is not registered yet.
    always_ff @(posedge SCLK or negedge frame_clear_n)
        if (!frame_clear_n) SDO <= 1'b0;
        else if (count == 0) SDO <= ~SDI & EN;
        else if (count < FRAME - 1) SDO <= ~writing & contents[14 - count];
        else SDO <= 1'b0;

endmodule
