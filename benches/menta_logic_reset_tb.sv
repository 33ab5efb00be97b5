// ---------------------------------------------------------------------------
// menta_logic_reset_tb.sv      unknown logic outputs after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module menta_logic_reset_tb;

    localparam real HALF_PERIOD = 5.0;

    logic               strobe = 1'b0;
    logic               rst_n, osr_sel, chop_en, bit_in;
    logic signed [9:0]  trim;
    logic [24:0]        count;
    logic               valid, ready, chop;
    logic signed [15:0] temperature;
    logic               temperature_valid;
    logic [15:0]        lfsr = 16'hACE1;

    menta_logic dut (
        .strobe            (strobe),
        .rst_n             (rst_n),
        .osr_sel           (osr_sel),
        .chop_en           (chop_en),
        .bit_in            (bit_in),
        .trim              (trim),
        .count             (count),
        .valid             (valid),
        .ready             (ready),
        .chop              (chop),
        .temperature       (temperature),
        .temperature_valid (temperature_valid)
    );

    always #(HALF_PERIOD) strobe = ~strobe;

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------
    bit checking;
    int unknown_outputs;
    int samples;
    int temperatures;

    task automatic sample_outputs(input string where);
        int unknown;
        samples++;
        unknown = $isunknown(count) + $isunknown(valid) + $isunknown(ready) + $isunknown(chop)
                + $isunknown(temperature) + $isunknown(temperature_valid);
        if (unknown > 0) begin
            if (unknown_outputs < 20)
                $display("unknown output %s at %0t: count %b valid %b ready %b chop %b temperature %b temperature_valid %b",
                         where, $time, count, valid, ready, chop, temperature, temperature_valid);
            unknown_outputs += unknown;
        end
    endtask

    always @(strobe) begin
        #1;
        if (checking)
            sample_outputs(rst_n ? "after reset" : "in reset");
    end

    always @(posedge temperature_valid) temperatures++;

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
    // Reset between edges, in the middle of a conversion, then a run in the
    // new mode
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
        trim    = -10'sd5;

        // power-up, reset held over eight periods
        #2 rst_n = 1'b0;
        #1 checking = 1'b1;
        sample_outputs("as reset falls");
        repeat (8) @(posedge strobe);
        @(negedge strobe) #2 rst_n = 1'b1;

        // N = 64 through three outputs, reset 20 periods into a conversion
        repeat (3 * 64 + 20) @(posedge strobe);

        // N = 4096, then both ratios chopped
        reset_into(1'b1, 1'b0, 2 * 4096 + 64);
        reset_into(1'b0, 1'b1, 3 * 64 + 64);
        reset_into(1'b1, 1'b1, 2 * 4096 + 64);

        $display("samples = %0d", samples);
        $display("temperatures = %0d", temperatures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("menta_logic_reset_tb done");
        $finish(0);
    end

endmodule
