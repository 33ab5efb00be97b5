// ---------------------------------------------------------------------------
// menta_decimator_reset_tb.sv      unknown decimator outputs after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module menta_decimator_reset_tb;

    localparam real HALF_PERIOD = 5.0;

    logic        strobe = 1'b0;
    logic        rst_n, osr_sel, chop_en, bit_in;
    logic [24:0] count;
    logic        valid, ready, chop;
    logic [15:0] lfsr = 16'hACE1;

    menta_decimator dut (
        .strobe  (strobe),
        .rst_n   (rst_n),
        .osr_sel (osr_sel),
        .chop_en (chop_en),
        .bit_in  (bit_in),
        .count   (count),
        .valid   (valid),
        .ready   (ready),
        .chop    (chop)
    );

    always #(HALF_PERIOD) strobe = ~strobe;

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------
    bit checking;
    int unknown_outputs;
    int samples;

    task automatic sample_outputs(input string where);
        samples++;
        if ($isunknown(count) || $isunknown(valid) || $isunknown(ready) || $isunknown(chop)) begin
            if (unknown_outputs < 20)
                $display("unknown output %s at %0t: count %b valid %b ready %b chop %b",
                         where, $time, count, valid, ready, chop);
            unknown_outputs += $isunknown(count) + $isunknown(valid) + $isunknown(ready)
                             + $isunknown(chop);
        end
    endtask

    always @(strobe) begin
        #1;
        if (checking)
            sample_outputs(rst_n ? "after reset" : "in reset");
    end

    // While reset is held the bit is left unknown, as from a loop that has
    // not settled. Reset is released in the low half of strobe, so the
    // first edge after it already sees a known bit.
    always @(posedge strobe) begin
        if (rst_n === 1'b1) begin
            lfsr   <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            bit_in <= lfsr[0];
        end else begin
            bit_in <= 1'bx;
        end
    end

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    // Reset between edges, mid-conversion, then a run in the new mode
    task automatic reset_into(input logic new_osr, input logic new_chop, input int periods);
        #2 rst_n = 1'b0;
        #1 sample_outputs("as reset falls");
        osr_sel = new_osr;
        chop_en = new_chop;
        repeat (4) @(posedge strobe);
        @(negedge strobe) #2 rst_n = 1'b1;
        repeat (periods) @(posedge strobe);
    endtask

    initial begin
        rst_n   = 1'bx;
        osr_sel = 1'b0;
        chop_en = 1'b0;

        // power-up, reset held over eight periods
        #2 rst_n = 1'b0;
        #1 checking = 1'b1;
        sample_outputs("as reset falls");
        repeat (8) @(posedge strobe);
        @(negedge strobe) #2 rst_n = 1'b1;

        // N = 64 through three outputs
        repeat (3 * 64 + 10) @(posedge strobe);

        // N = 4096, then both ratios chopped
        reset_into(1'b1, 1'b0, 2 * 4096 + 10);
        reset_into(1'b0, 1'b1, 3 * 64 + 10);
        reset_into(1'b1, 1'b1, 2 * 4096 + 10);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("menta_decimator_reset_tb done");
        $finish;
    end

endmodule
