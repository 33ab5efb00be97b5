// ---------------------------------------------------------------------------
// menta_decimator_tb.sv      decimator against a direct sinc-squared sum
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module menta_decimator_tb;

    localparam int MAX_MESSAGES = 20;

    logic        strobe, bit_out, bit_in;
    logic        rst_n, osr_sel;
    logic [24:0] count;
    logic        valid, ready;

    // The decimator takes strobe and bit straight from the model, so it sees
    // the model's own timing. Stimulus moves only while strobe is high, away
    // from the falling edge that the decimator uses.
    menta_loop loop (
        .chop    (1'b0),
        .strobe  (strobe),
        .bit_out (bit_out)
    );

    // full-scale runs in place of the model's bit
    logic hold_active;
    logic hold_value;
    assign bit_in = hold_active ? hold_value : bit_out;

    menta_decimator dut (
        .strobe  (strobe),
        .rst_n   (rst_n),
        .osr_sel (osr_sel),
        .chop_en (1'b0),
        .bit_in  (bit_in),
        .count   (count),
        .valid   (valid),
        .ready   (ready),
        .chop    ()
    );

    // -----------------------------------------------------------------------
    // Strobe timing of the model
    // -----------------------------------------------------------------------
    realtime rise_time, high_time, first_edge, period;

    always @(posedge strobe) rise_time = $realtime;
    always @(negedge strobe) high_time = $realtime - rise_time;

    // -----------------------------------------------------------------------
    // Reference filter
    // -----------------------------------------------------------------------
    int          ratio;
    bit          history[$];
    int          outputs;
    logic [24:0] expect_count;
    logic        expect_valid;
    logic        expect_ready;
    logic [24:0] last_count;

    int failures;
    int counts_compared;
    int strobes;
    int valid_outputs[2];
    int restarts_mid_window[2];
    int mode_changes;
    int dropped_ones;
    int full_counts[2];
    int empty_counts[2];

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at strobe %0d: %s", strobes, message);
    endtask

    // Triangular weights 1 .. N .. 1 over the last 2N - 1 bits
    function automatic logic [24:0] sinc_squared(input int span);
        longint sum;
        int     distance;
        sum = 0;
        for (int index = history.size() - 1; index >= 0; index--) begin
            distance = history.size() - 1 - index;
            if (distance >= 2 * span - 1)
                break;
            if (history[index])
                sum += (distance < span) ? distance + 1 : 2 * span - 1 - distance;
        end
        return sum[24:0];
    endfunction

    task automatic clear_reference(input logic new_mode);
        ratio        = new_mode ? 4096 : 64;
        history.delete();
        outputs      = 0;
        expect_valid = 1'b0;
        expect_ready = 1'b0;
    endtask

    initial clear_reference(1'b0);

    always @(negedge rst_n) begin
        clear_reference(1'b0);
        expect_count = '0;
    end

    // -----------------------------------------------------------------------
    // Check and step at every falling edge of strobe
    // -----------------------------------------------------------------------
    // The outputs read here are still those of the previous edge, because
    // the decimator's nonblocking updates of this edge come later.
    always @(negedge strobe) begin
        strobes++;

        if (rst_n === 1'b1 || rst_n === 1'b0) begin
            if (ready !== expect_ready)
                fail($sformatf("ready %b, expected %b", ready, expect_ready));
            if (valid !== expect_valid)
                fail($sformatf("valid %b, expected %b", valid, expect_valid));
            if (expect_valid && expect_ready) begin
                counts_compared++;
                full_counts[ratio == 4096]  += expect_count == ratio * ratio;
                empty_counts[ratio == 4096] += expect_count == 0;
                if (count !== expect_count)
                    fail($sformatf("count %0d, expected %0d (N = %0d, output %0d)",
                                   count, expect_count, ratio, outputs));
            end
            if (expect_valid && !expect_ready && count !== last_count)
                fail($sformatf("count moved from %0d to %0d between outputs",
                               last_count, count));
            last_count = count;
        end

        if (rst_n === 1'b1) begin
            if (osr_sel !== (ratio == 4096)) begin
                if (history.size() % ratio != 0 && expect_valid)
                    restarts_mid_window[osr_sel]++;
                mode_changes++;
                dropped_ones += bit_in === 1'b1;
                clear_reference(osr_sel);
            end else begin
                if (bit_in !== 1'b0 && bit_in !== 1'b1)
                    fail($sformatf("model bit %b", bit_in));
                history.push_back(bit_in === 1'b1);
                expect_ready = history.size() % ratio == 0;
                if (expect_ready) begin
                    outputs++;
                    expect_valid = outputs >= 2;
                    expect_count = sinc_squared(ratio);
                    if (expect_valid)
                        valid_outputs[ratio == 4096]++;
                end
            end
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    task automatic wait_bits(input int bits);
        while (history.size() < bits)
            @(posedge strobe);
    endtask

    task automatic wait_strobes(input int periods);
        repeat (periods) @(posedge strobe);
    endtask

    // A dropped bit of 1 is the one that a restart which keeps the bit would
    // show, so the change waits up to 64 periods for a decision of 1, read
    // halfway through the high phase of strobe.
    task automatic change_mode(input logic new_mode);
        for (int tries = 0; tries < 64; tries++) begin
            @(posedge strobe);
            #(high_time / 2);
            if (bit_in === 1'b1)
                break;
        end
        osr_sel = new_mode;
    endtask

    // A run of 3N bits holds one whole window of 2N - 1 bits at any phase.
    // All ones give N * N, which needs every bit of the count at N = 4096.
    task automatic hold_bit(input logic value);
        int start;
        start       = history.size();
        hold_value  = value;
        hold_active = 1'b1;
        wait_bits(start + 3 * ratio);
        hold_active = 1'b0;
    endtask

    initial begin
        rst_n       = 1'bx;
        osr_sel     = 1'b0;
        hold_active = 1'b0;
        hold_value  = 1'b0;

        // power-up reset
        #1 rst_n = 1'b0;
        wait_strobes(3);
        rst_n = 1'b1;

        // N = 64, then a reset mid-conversion
        wait_bits(4 * 64 + 21);
        rst_n = 1'b0;
        wait_strobes(2);
        rst_n = 1'b1;

        // N = 64 to 4096 mid-window
        wait_bits(5 * 64 + 37);
        change_mode(1'b1);

        // N = 4096 to 64 mid-window
        wait_strobes(1);
        wait_bits(4 * 4096 + 1500);
        hold_bit(1'b1);
        hold_bit(1'b0);
        change_mode(1'b0);

        wait_strobes(1);
        wait_bits(6 * 64 + 5);
        hold_bit(1'b1);
        hold_bit(1'b0);

        // one more edge to check the last step
        @(negedge strobe);
        finish_bench();
    end

    // -----------------------------------------------------------------------
    // Coverage and result
    // -----------------------------------------------------------------------
    task automatic finish_bench();
        if (valid_outputs[0] < 8)
            fail($sformatf("only %0d valid outputs at N = 64", valid_outputs[0]));
        if (valid_outputs[1] < 3)
            fail($sformatf("only %0d valid outputs at N = 4096", valid_outputs[1]));
        if (restarts_mid_window[1] < 1)
            fail("no change from N = 64 to 4096 mid-window");
        if (restarts_mid_window[0] < 1)
            fail("no change from N = 4096 to 64 mid-window");
        for (int mode = 0; mode < 2; mode++) begin
            if (full_counts[mode] < 1)
                fail($sformatf("no full-scale count at N = %0d", mode ? 4096 : 64));
            if (empty_counts[mode] < 1)
                fail($sformatf("no zero count at N = %0d", mode ? 4096 : 64));
        end
        $display("mode changes dropping a bit of 1: %0d of %0d", dropped_ones, mode_changes);
        $display("strobes = %0d", strobes);
        $display("counts_compared = %0d", counts_compared);
        $display("failures = %0d", failures);
        $display("menta_decimator_tb done");
        $finish;
    endtask

    // A model that stops its strobe ends the run without the result lines.
    int strobes_seen;
    initial begin
        @(negedge strobe) first_edge = $realtime;
        @(negedge strobe) period = $realtime - first_edge;
        forever begin
            strobes_seen = strobes;
            #(4 * period);
            if (strobes == strobes_seen) begin
                $display("strobe stopped after %0d falling edges", strobes);
                $finish;
            end
        end
    end

endmodule
