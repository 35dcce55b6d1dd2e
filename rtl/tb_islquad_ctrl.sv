// islquad_ctrl self-check

`timescale 1ns / 1ps

module tb_islquad_ctrl;

    // 25 MHz SCLK; the master moves SDI and CSB on falling edges
    localparam time HALF = 20ns;
    localparam int FRAME = 16;
    localparam int LONG = 48;

    // Inputs start unknown, so that the reset below is an edge as at power-on
    logic RESETN, SCLK, CSB, SDI;
    wire SDO, EN;
    wire [6:0] TI, TQ;

    int checks = 0;
    int failures = 0;
    int unknown_after_reset = 0;

    islquad_ctrl dut (.RESETN, .SCLK, .CSB, .SDI, .SDO, .EN, .TI, .TQ);

    function automatic logic [14:0] contents();
        return {EN, TI, TQ};
    endfunction

    task automatic expect_word(string what, logic [14:0] found, logic [14:0] expected);
        checks++;
        if (found !== expected) begin
            failures++;
            $display("FAIL %s: %b, expected %b", what, found, expected);
        end
    endtask

    task automatic expect_bit(string what, logic found, logic expected);
        checks++;
        if (found !== expected) begin
            failures++;
            $display("FAIL %s: %b, expected %b", what, found, expected);
        end
    endtask

    // One SCLK period: SDI set on the falling edge, SDO sampled just ahead of the rising edge,
    // the outputs read 1 ns past it
    task automatic clock_bit(logic value, output logic sdo_seen, output logic [14:0] outputs_seen);
        SDI = value;
        #HALF;
        sdo_seen = SDO;
        SCLK = 1'b1;
        #1ns;
        outputs_seen = contents();
        #(HALF - 1ns);
        SCLK = 1'b0;
    endtask

    task automatic end_frame(string what);
        SDI = 1'b0;
        CSB = 1'b1;
        #1ns;
        expect_bit({what, ": SDO with CSB high"}, SDO, 1'b0);
        #(2 * HALF - 1ns);
    endtask

    // Send a frame of any length, MSB first, checking SDO ahead of every edge and the outputs
    // past every edge against the protocol
    task automatic transfer(string what, logic [63:0] bits, int length);
        logic [14:0] old_word, new_word, outputs_seen;
        logic command, sdo_seen, sdo_expected;
        old_word = contents();
        command = bits[length - 1];
        new_word = (command && length >= FRAME) ? bits[length - 2 -: 15] : old_word;
        CSB = 1'b0;
        for (int edge_number = 1; edge_number <= length; edge_number++) begin
            clock_bit(bits[length - edge_number], sdo_seen, outputs_seen);
            sdo_expected = (!command && edge_number >= 2 && edge_number <= FRAME) ? old_word[FRAME - edge_number] : 1'b0;
            expect_bit($sformatf("%s: SDO ahead of edge %0d", what, edge_number), sdo_seen, sdo_expected);
            expect_word($sformatf("%s: outputs past edge %0d", what, edge_number), outputs_seen,
                        edge_number < FRAME ? old_word : new_word);
        end
        end_frame(what);
        expect_word({what, ": outputs at the end"}, contents(), new_word);
    endtask

    task automatic write_word(logic [14:0] word);
        transfer($sformatf("write %h", word), {48'b0, 1'b1, word}, FRAME);
    endtask

    // Read with other data bits in the frame, which must not reach the outputs
    task automatic read_back(logic [14:0] expected);
        expect_word("outputs ahead of a read", contents(), expected);
        transfer($sformatf("read %h", expected), {48'b0, 1'b0, ~expected}, FRAME);
    endtask

    task automatic expect_known(string what);
        if ($isunknown(EN)) begin unknown_after_reset++; $display("FAIL %s: EN is %b", what, EN); end
        if ($isunknown(TI)) begin unknown_after_reset++; $display("FAIL %s: TI is %b", what, TI); end
        if ($isunknown(TQ)) begin unknown_after_reset++; $display("FAIL %s: TQ is %b", what, TQ); end
        if ($isunknown(SDO)) begin unknown_after_reset++; $display("FAIL %s: SDO is %b", what, SDO); end
    endtask

    logic [14:0] patterns [$] = '{15'h7fff, 15'h0000, 15'h5555, 15'h2aaa, 15'h4000, 15'h0001,
                                   15'h0040, 15'h0080, 15'h3f80, 15'h007f, 15'h1234, 15'h6ed9};
    logic sdo_seen;
    logic [14:0] outputs_seen;

    initial begin
        $display("tb_islquad_ctrl: SCLK period %0d ns, frame of %0d bits", 2 * HALF / 1ns, FRAME);

        // Power-on reset with SCLK still
        $display("reset at power-on");
        #1ns;
        RESETN = 1'b0;
        CSB = 1'b1;
        SCLK = 1'b0;
        SDI = 1'b0;
        #(3 * HALF);
        expect_known("in power-on reset");
        expect_word("outputs in power-on reset", contents(), 15'h0000);
        expect_bit("SDO in power-on reset", SDO, 1'b0);
        RESETN = 1'b1;
        #(2 * HALF);
        expect_known("past reset release");
        read_back(15'h0000);

        // Patterns
        $display("write %0d patterns and read each back", patterns.size());
        foreach (patterns[index]) begin
            write_word(patterns[index]);
            read_back(patterns[index]);
        end

        // Every bit of the frame alone, set and cleared
        $display("walk a one and a zero through the 15 data bits");
        for (int position = 0; position < 15; position++) begin
            write_word(15'h0001 << position);
            read_back(15'h0001 << position);
            write_word(~(15'h0001 << position));
            read_back(~(15'h0001 << position));
        end

        // Aborted frames
        $display("abort write frames after 5 and after 15 bits, and a read after 4");
        write_word(15'h1a5c);
        transfer("write aborted after 5 bits", {48'b0, 1'b1, 15'h65a3} >> 11, 5);
        read_back(15'h1a5c);
        transfer("write aborted after 15 bits", {48'b0, 1'b1, 15'h65a3} >> 1, 15);
        read_back(15'h1a5c);
        transfer("read aborted after 4 bits, SDO high", {48'b0, 1'b0, 15'h65a3} >> 12, 4);
        read_back(15'h1a5c);
        write_word(15'h65a3);
        read_back(15'h65a3);

        // Frames of more than 16 bits, the extra bits set, long enough to wrap a 5-bit count
        $display("write and read frames of %0d bits", LONG);
        transfer("long write", {16'b0, 1'b1, 15'h2b4d, 32'hffffffff}, LONG);
        read_back(15'h2b4d);
        transfer("long read", {16'b0, 1'b0, 15'h54b2, 32'hffffffff}, LONG);
        read_back(15'h2b4d);

        // Reset while idle, outputs set
        $display("reset while idle");
        write_word(15'h7fff);
        RESETN = 1'b0;
        #1ns;
        expect_known("in reset while idle");
        expect_word("outputs in reset while idle", contents(), 15'h0000);
        #(2 * HALF);
        RESETN = 1'b1;
        #(2 * HALF);
        read_back(15'h0000);

        // Reset in the middle of a write frame, released with CSB still low: the 8 edges left
        // must not complete a frame
        $display("reset in the middle of a write frame");
        write_word(15'h3c3c);
        CSB = 1'b0;
        for (int edge_number = 1; edge_number <= 8; edge_number++)
            clock_bit(edge_number == 1 ? 1'b1 : edge_number[0], sdo_seen, outputs_seen);
        RESETN = 1'b0;
        #1ns;
        expect_known("in reset within a frame");
        expect_word("outputs in reset within a frame", contents(), 15'h0000);
        expect_bit("SDO in reset within a frame", SDO, 1'b0);
        #(HALF - 1ns);
        RESETN = 1'b1;
        for (int edge_number = 9; edge_number <= FRAME; edge_number++) begin
            clock_bit(1'b1, sdo_seen, outputs_seen);
            expect_word($sformatf("outputs past edge %0d of the frame cut by reset", edge_number), outputs_seen, 15'h0000);
        end
        end_frame("frame cut by reset");
        read_back(15'h0000);
        write_word(15'h4a21);
        read_back(15'h4a21);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #1ms;
        $fatal(1, "tb_islquad_ctrl did not finish");
    end

endmodule
