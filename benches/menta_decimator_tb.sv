// ---------------------------------------------------------------------------
// menta_decimator_tb.sv      decimator against a direct sinc-squared sum
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module menta_decimator_tb #(
    parameter int DROP = -1         // below 0 keeps the decimator's own default
);

    localparam int MAX_MESSAGES = 20;

    logic        strobe, decision, q, bit_in;
    logic        rst_n, osr_sel, chop_en;
    logic [24:0] count;
    logic        valid, ready, chop;

    // The decimator takes strobe from the model, so it sees the model's own
    // timing. Stimulus moves only while strobe is high, away from the
    // falling edge that the decimator uses.
    menta_loop loop (
        .enable  (1'b1),
        .chop    (1'b0),
        .strobe  (strobe),
        .bit_out (decision)
    );

    // -----------------------------------------------------------------------
    // Readout select
    // -----------------------------------------------------------------------
    // A full-scale run holds the select of every window, so the decision
    // that it stands for is the held value XOR the chop that follows the
    // next falling edge.
    logic hold_active;
    logic hold_value;
    logic upcoming_chop;

    assign q      = hold_active ? (hold_value ^ upcoming_chop) : decision;
    assign bit_in = q ^ chop;

    if (DROP < 0) begin : decimator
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
    end else begin : decimator
        menta_decimator #(.DROP(DROP)) dut (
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
    end

    int drop;
    initial drop = decimator.dut.DROP;

    // -----------------------------------------------------------------------
    // Strobe timing of the model
    // -----------------------------------------------------------------------
    realtime rise_time, high_time, first_edge, period;

    always @(posedge strobe) rise_time = $realtime;
    always @(negedge strobe) high_time = $realtime - rise_time;

    // -----------------------------------------------------------------------
    // Reference filter
    // -----------------------------------------------------------------------
    // history holds the counted select of every window since the last
    // restart, zero for a window left out after a toggle.
    int          ratio;
    bit          chopped;
    bit          history[$];
    int          outputs;
    bit          expect_chop;
    int          since_toggle;
    int          ones_run, zeros_run;
    logic [24:0] expect_count;
    logic        expect_valid;
    logic        expect_ready;
    logic [24:0] last_count;

    int failures;
    int strobes;
    int counts_compared[2][2];      // [precise][chopped]
    int full_counts[2][2];
    int empty_counts[2][2];
    int restarts;
    int restarts_dropping_one;
    int osr_changes[2][2];          // [new osr_sel][during a full-scale run]
    int chop_changes[2][2];         // [new chop_en][during a full-scale run]
    int resets_chopped;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at strobe %0d: %s", strobes, message);
    endtask

    // Triangular weights 1 .. N .. 1 over the last 2N - 1 windows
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

    task automatic clear_reference(input logic new_mode, input logic new_chopped);
        ratio        = new_mode ? 4096 : 64;
        chopped      = new_chopped;
        history.delete();
        outputs      = 0;
        expect_chop  = 1'b0;
        since_toggle = 1 << 30;
        ones_run     = 0;
        zeros_run    = 0;
        expect_valid = 1'b0;
        expect_ready = 1'b0;
    endtask

    initial clear_reference(1'b0, 1'b0);

    always @(negedge rst_n) begin
        clear_reference(1'b0, 1'b0);
        expect_count = '0;
        resets_chopped += chop_en === 1'b1;
    end

    // Full-scale counts by closed form, independent of the reference sum
    task automatic check_full_scale();
        int precise;
        precise = ratio == 4096;
        if (ones_run >= 2 * ratio - 1) begin
            full_counts[precise][chopped]++;
            if (count !== (chopped ? ratio * (ratio - 2 * drop) : ratio * ratio))
                fail($sformatf("full-scale count %0d, expected %0d (N = %0d, chopped %0d)",
                               count, chopped ? ratio * (ratio - 2 * drop) : ratio * ratio,
                               ratio, chopped));
        end
        if (zeros_run >= 2 * ratio - 1) begin
            empty_counts[precise][chopped]++;
            if (count !== 0)
                fail($sformatf("zero-scale count %0d (N = %0d, chopped %0d)",
                               count, ratio, chopped));
        end
    endtask

    // -----------------------------------------------------------------------
    // Check and step at every falling edge of strobe
    // -----------------------------------------------------------------------
    // The outputs read at the edge are still those of the previous edge,
    // because the decimator's nonblocking updates of this edge come later.
    // chop is read 1 ns after the edge, once the decimator has moved it.
    always @(negedge strobe) begin
        logic decided, chop_before, chop_after, select;
        int   position;
        bit   restart;

        strobes++;
        decided     = q;
        chop_before = chop;

        if (rst_n === 1'b1 || rst_n === 1'b0) begin
            if (ready !== expect_ready)
                fail($sformatf("ready %b, expected %b", ready, expect_ready));
            if (valid !== expect_valid)
                fail($sformatf("valid %b, expected %b", valid, expect_valid));
            if (expect_valid && expect_ready) begin
                counts_compared[ratio == 4096][chopped]++;
                if (count !== expect_count)
                    fail($sformatf("count %0d, expected %0d (N = %0d, chopped %0d, output %0d)",
                                   count, expect_count, ratio, chopped, outputs));
                check_full_scale();
            end
            if (expect_valid && !expect_ready && count !== last_count)
                fail($sformatf("count moved from %0d to %0d between outputs",
                               last_count, count));
            last_count = count;
        end

        restart = 1'b0;
        if (rst_n === 1'b1) begin
            if (osr_sel !== (ratio == 4096) || chop_en !== chopped) begin
                restart = 1'b1;
                restarts++;
                restarts_dropping_one += bit_in === 1'b1;
                if (osr_sel !== (ratio == 4096))
                    osr_changes[osr_sel][hold_active]++;
                if (chop_en !== chopped)
                    chop_changes[chop_en][hold_active]++;
                clear_reference(osr_sel, chop_en);
            end else begin
                position = history.size() % ratio;
                if (chopped && position % (ratio / 2) == 0)
                    expect_chop = !expect_chop;
            end
        end

        #1;
        chop_after = chop;
        if (rst_n === 1'b1 || rst_n === 1'b0) begin
            if (chop_after !== expect_chop)
                fail($sformatf("chop %b, expected %b (N = %0d, window %0d of the conversion)",
                               chop_after, expect_chop, ratio, history.size() % ratio));
        end

        if (rst_n === 1'b1 && !restart) begin
            if (decided !== 1'b0 && decided !== 1'b1)
                fail($sformatf("decision %b", decided));
            if (chop_after !== chop_before)
                since_toggle = 0;
            else if (since_toggle < (1 << 30))
                since_toggle++;

            // The readout selects the reference of this window by the
            // decision XOR the chop that the edge has just set.
            select = decided ^ chop_after;
            ones_run  = select === 1'b1 ? ones_run + 1 : 0;
            zeros_run = select === 1'b0 ? zeros_run + 1 : 0;
            history.push_back(select === 1'b1 && !(chopped && since_toggle < drop));

            expect_ready = history.size() % ratio == 0;
            if (expect_ready) begin
                outputs++;
                expect_valid = outputs >= 2;
                expect_count = sinc_squared(ratio);
            end
        end
    end

    // The chop that the next falling edge will leave, for full-scale runs
    always @(posedge strobe) begin
        if (chopped && history.size() % (ratio / 2) == 0)
            upcoming_chop = !expect_chop;
        else
            upcoming_chop = expect_chop;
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
    // show, so a change under the model waits up to 64 periods for a bit of
    // 1, read halfway through the high phase of strobe. A change during a
    // full-scale run is made at once.
    task automatic settle_for_change();
        @(posedge strobe);
        #(high_time / 2);
        if (!hold_active) begin
            for (int tries = 1; tries < 64 && bit_in !== 1'b1; tries++) begin
                @(posedge strobe);
                #(high_time / 2);
            end
        end
    endtask

    task automatic change_mode(input logic new_mode);
        settle_for_change();
        osr_sel = new_mode;
        wait_strobes(1);
    endtask

    task automatic change_chop(input logic new_chop);
        settle_for_change();
        chop_en = new_chop;
        wait_strobes(1);
    endtask

    // A run of 3N windows holds one whole window of 2N - 1 at any phase.
    // All ones give the full scale, which needs every bit of the count at
    // N = 4096 unchopped.
    task automatic hold_select(input logic value, input int windows);
        int start;
        start       = history.size();
        hold_value  = value;
        hold_active = 1'b1;
        wait_bits(start + windows);
    endtask

    task automatic release_select();
        hold_active = 1'b0;
    endtask

    initial begin
        rst_n         = 1'bx;
        osr_sel       = 1'b0;
        chop_en       = 1'b0;
        hold_active   = 1'b0;
        hold_value    = 1'b0;
        upcoming_chop = 1'b0;

        // power-up reset
        #1 rst_n = 1'b0;
        wait_strobes(3);
        rst_n = 1'b1;

        // N = 64 straight, then a reset mid-conversion
        wait_bits(4 * 64 + 21);
        rst_n = 1'b0;
        wait_strobes(2);
        rst_n = 1'b1;

        // N = 64, chopping switched on and then a reset mid-conversion
        wait_bits(5 * 64 + 37);
        change_chop(1'b1);
        wait_bits(4 * 64 + 45);
        rst_n = 1'b0;
        wait_strobes(2);
        rst_n = 1'b1;

        // N = 64 chopped, full scale, chopping off and on at full scale
        wait_bits(6 * 64 + 5);
        hold_select(1'b1, 3 * 64);
        change_chop(1'b0);
        hold_select(1'b1, 2 * 64 + 10);
        hold_select(1'b0, 3 * 64);
        change_chop(1'b1);
        hold_select(1'b0, 2 * 64 + 10);
        release_select();

        // N = 64 to 4096 mid-window, chopped
        wait_bits(2 * 64 + 13);
        change_mode(1'b1);

        // N = 4096 chopped, full scale, chopping off and on at full scale
        wait_bits(3 * 4096 + 1500);
        hold_select(1'b1, 3 * 4096);
        change_chop(1'b0);
        hold_select(1'b1, 2 * 4096 + 10);
        hold_select(1'b0, 3 * 4096);
        change_chop(1'b1);
        hold_select(1'b0, 2 * 4096 + 10);

        // N = 4096 to 64 at full scale
        change_mode(1'b0);
        hold_select(1'b0, 2 * 64 + 10);
        release_select();

        // N = 64 chopped, chopping switched off
        wait_bits(3 * 64 + 29);
        change_chop(1'b0);

        // N = 64 to 4096 straight at full scale
        wait_bits(3 * 64 + 7);
        hold_select(1'b1, 64 + 17);
        change_mode(1'b1);
        release_select();

        // N = 4096 straight, then 4096 to 64 mid-window
        wait_bits(3 * 4096 + 1500);
        change_mode(1'b0);
        wait_bits(4 * 64 + 5);

        // one more edge to check the last step
        @(negedge strobe);
        #2;
        finish_bench();
    end

    // -----------------------------------------------------------------------
    // Coverage and result
    // -----------------------------------------------------------------------
    task automatic finish_bench();
        string names[2][2];
        int    total;
        names = '{'{"fast_straight", "fast_chopped"}, '{"precise_straight", "precise_chopped"}};

        for (int precise = 0; precise < 2; precise++) begin
            for (int chopping = 0; chopping < 2; chopping++) begin
                if (counts_compared[precise][chopping] < (precise ? 2 : 6))
                    fail($sformatf("only %0d counts compared %s",
                                   counts_compared[precise][chopping], names[precise][chopping]));
                if (full_counts[precise][chopping] < 1)
                    fail($sformatf("no full-scale count %s", names[precise][chopping]));
                if (empty_counts[precise][chopping] < 1)
                    fail($sformatf("no zero count %s", names[precise][chopping]));
            end
            for (int scale = 0; scale < 2; scale++) begin
                if (chop_changes[precise][scale] < 1)
                    fail($sformatf("chop_en never went %s %s", precise ? "high" : "low",
                                   scale ? "at full scale" : "at a model count"));
                if (osr_changes[precise][scale] < 1)
                    fail($sformatf("osr_sel never went %s %s", precise ? "high" : "low",
                                   scale ? "at full scale" : "at a model count"));
            end
        end
        if (resets_chopped < 1)
            fail("no reset with chop_en high");

        total = 0;
        $display("drop = %0d", drop);
        $display("strobes = %0d", strobes);
        $display("restarts = %0d", restarts);
        $display("restarts_dropping_one = %0d", restarts_dropping_one);
        for (int precise = 0; precise < 2; precise++) begin
            for (int chopping = 0; chopping < 2; chopping++) begin
                $display("counts_%s = %0d", names[precise][chopping],
                         counts_compared[precise][chopping]);
                total += counts_compared[precise][chopping];
            end
        end
        $display("full_scale_counts = %0d",
                 full_counts[0][0] + full_counts[0][1] + full_counts[1][0] + full_counts[1][1] +
                 empty_counts[0][0] + empty_counts[0][1] + empty_counts[1][0] + empty_counts[1][1]);
        $display("counts_compared = %0d", total);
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
