// ---------------------------------------------------------------------------
// menta_temperature_tb.sv      temperature against the fixed-point law
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module menta_temperature_tb;

    localparam real HALF_PERIOD  = 5.0;
    localparam int  SPACING      = 64;      // periods between counts at N = 64
    localparam int  LONGEST      = 48;      // periods from start to result
    localparam int  MAX_MESSAGES = 20;

    // Kinds of vector
    localparam int CONVERT       = 0;       // one count, compared at the end
    localparam int CHANGE_AT_START = 1;     // osr_sel or chop_en moves at the start edge
    localparam int RESTART       = 2;       // valid falls in the middle of a conversion

    logic               strobe = 1'b0;
    logic               rst_n;
    logic [24:0]        count;
    logic               valid, ready, osr_sel, chop_en;
    logic signed [9:0]  trim;
    logic signed [15:0] temperature;
    logic               temperature_valid;

    menta_temperature dut (
        .strobe            (strobe),
        .rst_n             (rst_n),
        .count             (count),
        .valid             (valid),
        .ready             (ready),
        .osr_sel           (osr_sel),
        .chop_en           (chop_en),
        .trim              (trim),
        .temperature       (temperature),
        .temperature_valid (temperature_valid)
    );

    always #(HALF_PERIOD) strobe = ~strobe;

    // -----------------------------------------------------------------------
    // Tallies
    // -----------------------------------------------------------------------
    int failures;
    int compared[2][2];                     // [precise][chopped]
    int abandoned;
    int restarted;
    int longest_conversion;
    int shortest_conversion = 1 << 30;
    int periods;
    int vectors;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at vector %0d: %s", vectors, message);
    endtask

    // The inputs move just after a falling edge, as the decimator's outputs
    // do, so the next edge samples them.
    task automatic next_edge();
        @(negedge strobe);
        #1;
        periods++;
    endtask

    // Count and trim are scrambled once taken, to show that they are held
    task automatic scramble();
        count = 25'($urandom);
        trim  = 10'($urandom);
    endtask

    // valid low for two edges, as after a decimator restart
    task automatic restart_decimator();
        valid = 1'b0;
        ready = 1'b0;
        next_edge();
        next_edge();
        if (temperature_valid !== 1'b0)
            fail("temperature_valid still high with valid low");
    endtask

    // -----------------------------------------------------------------------
    // One conversion
    // -----------------------------------------------------------------------
    // The start edge comes after the count is shown for one period. The
    // result is due by LONGEST periods later and must then hold. Where
    // temperature_valid was low at the start, its rise gives the length.
    task automatic convert(input logic [24:0] new_count, input logic new_osr, input logic new_chop,
                           input logic signed [9:0] new_trim, input logic signed [15:0] expected,
                           input int tag);
        logic               was_valid;
        logic signed [15:0] result;
        int                 finished;

        if (new_osr !== osr_sel || new_chop !== chop_en) begin
            osr_sel = new_osr;
            chop_en = new_chop;
            restart_decimator();
        end

        count     = new_count;
        trim      = new_trim;
        valid     = 1'b1;
        ready     = 1'b1;
        was_valid = temperature_valid;
        next_edge();
        ready = 1'b0;
        scramble();

        finished = 0;
        for (int period = 1; period < SPACING; period++) begin
            next_edge();
            if (finished == 0 && !was_valid && temperature_valid === 1'b1)
                finished = period;
            if (period == LONGEST) begin
                compared[new_osr][new_chop]++;
                if (temperature_valid !== 1'b1)
                    fail($sformatf("temperature_valid %b %0d periods after the start",
                                   temperature_valid, LONGEST));
                if (temperature !== expected)
                    fail($sformatf("temperature %0d, expected %0d (count %0d, N = %0d, chopped %0d, trim %0d)",
                                   temperature, expected, new_count, new_osr ? 4096 : 64,
                                   new_chop, new_trim));
                if (tag > 0)
                    $display("result %0d %0d", tag, temperature);
                result = temperature;
            end
            if (period > LONGEST && temperature !== result)
                fail($sformatf("temperature moved from %0d to %0d after the conversion",
                               result, temperature));
        end

        if (!was_valid) begin
            if (finished == 0)
                fail("temperature_valid never rose");
            else begin
                longest_conversion  = (finished > longest_conversion) ? finished : longest_conversion;
                shortest_conversion = (finished < shortest_conversion) ? finished : shortest_conversion;
            end
        end
    endtask

    // -----------------------------------------------------------------------
    // Abandoned conversions
    // -----------------------------------------------------------------------
    // The mode moves during the period in which ready is high, so the start
    // edge takes the new mode with the old count while the decimator
    // restarts at that same edge. Nothing may come out, and
    // temperature_valid falls at the next edge.
    task automatic change_at_start(input logic [24:0] new_count, input logic new_osr,
                                   input logic new_chop, input logic signed [9:0] new_trim);
        logic signed [15:0] held;

        held = temperature;
        count  = new_count;
        trim   = new_trim;
        valid  = 1'b1;
        ready  = 1'b1;
        #(HALF_PERIOD);
        osr_sel = new_osr;
        chop_en = new_chop;
        next_edge();
        valid = 1'b0;
        ready = 1'b0;
        scramble();
        abandoned++;

        for (int period = 1; period < SPACING; period++) begin
            next_edge();
            if (temperature_valid !== 1'b0)
                fail($sformatf("temperature_valid %b %0d periods after a change at the start",
                               temperature_valid, period));
            if (temperature !== held)
                fail($sformatf("temperature moved from %0d to %0d after a change at the start",
                               held, temperature));
        end
    endtask

    // valid falls part of the way through, as at a restart of the decimator
    task automatic restart_during(input logic [24:0] new_count, input logic signed [9:0] new_trim,
                                  input int after);
        logic signed [15:0] held;

        held = temperature;
        count  = new_count;
        trim   = new_trim;
        valid  = 1'b1;
        ready  = 1'b1;
        next_edge();
        ready = 1'b0;
        scramble();
        for (int period = 1; period < after; period++)
            next_edge();
        valid = 1'b0;
        restarted++;

        for (int period = after; period < SPACING; period++) begin
            next_edge();
            if (temperature_valid !== 1'b0)
                fail($sformatf("temperature_valid %b after valid fell", temperature_valid));
            if (temperature !== held)
                fail($sformatf("temperature moved from %0d to %0d after valid fell",
                               held, temperature));
        end
    endtask

    // -----------------------------------------------------------------------
    // Vectors
    // -----------------------------------------------------------------------
    // One line a vector: kind, count, N, chopped, trim, expected temperature
    // and a tag. A tag above zero prints the result for the law rows. For a
    // change at the start, N and chopped are the new mode and the expected
    // value is not read; for a restart, the tag is the period at which valid
    // falls.
    initial begin
        string path;
        int    file, fields, kind, value, ratio, chopped, trim_value, expected, tag;

        rst_n   = 1'bx;
        count   = '0;
        valid   = 1'b0;
        ready   = 1'b0;
        osr_sel = 1'b0;
        chop_en = 1'b0;
        trim    = '0;

        if (!$value$plusargs("vectors=%s", path)) begin
            $display("no +vectors= file given");
            $finish(0);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("cannot open %s", path);
            $finish(0);
        end

        // power-up reset
        #2 rst_n = 1'b0;
        repeat (3) next_edge();
        rst_n = 1'b1;
        next_edge();

        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d\n",
                             kind, value, ratio, chopped, trim_value, expected, tag);
            if (fields == 0 || fields == -1)
                continue;
            if (fields != 7 || (ratio != 64 && ratio != 4096)) begin
                fail($sformatf("unread vector line (%0d fields)", fields));
                break;
            end
            vectors++;
            case (kind)
                CONVERT:
                    convert(value, ratio == 4096, chopped[0], trim_value, expected, tag);
                CHANGE_AT_START: begin
                    change_at_start(value, ratio == 4096, chopped[0], trim_value);
                    restart_decimator();
                end
                RESTART: begin
                    restart_during(value, trim_value, tag);
                    restart_decimator();
                end
                default:
                    fail($sformatf("unknown vector kind %0d", kind));
            endcase
        end
        $fclose(file);

        if (longest_conversion == 0)
            fail("no conversion started with temperature_valid low");
        $display("vectors = %0d", vectors);
        $display("periods = %0d", periods);
        $display("compared_fast_straight = %0d", compared[0][0]);
        $display("compared_fast_chopped = %0d", compared[0][1]);
        $display("compared_precise_straight = %0d", compared[1][0]);
        $display("compared_precise_chopped = %0d", compared[1][1]);
        $display("compared = %0d", compared[0][0] + compared[0][1] + compared[1][0] + compared[1][1]);
        $display("abandoned = %0d", abandoned);
        $display("restarted = %0d", restarted);
        $display("conversion_periods = %0d", longest_conversion);
        $display("shortest_conversion_periods = %0d", shortest_conversion);
        $display("failures = %0d", failures);
        $display("menta_temperature_tb done");
        $finish(0);
    end

endmodule
