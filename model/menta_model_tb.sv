// ---------------------------------------------------------------------------
// menta_model_tb.sv      loop model and ideal loop into the decimator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module menta_model_tb #(
    parameter int DROP = 2          // bits left out after a toggle, doc/notes/92
);

    logic        strobe, fast_strobe, ideal_strobe;
    logic        model_bit, fast_bit, ideal_bit;
    logic        precise_chop, fast_chop;
    logic        rst_n;
    logic [24:0] count [0:3];
    logic        valid [0:3];
    logic        ready [0:3];

    int          wanted;
    int          wanted_fast;
    int          periods;
    int          taken [0:3];
    string       trace_path;
    integer      trace;

    // Read at elaboration, ahead of the loops' own start
    bit          chopped = setting("model_chop=%d");
    bit          held    = setting("model_held_chop=%d");
    bit          fast    = chopped && fast_wanted();

    function automatic bit setting(string format);
        int value;
        if (!$value$plusargs(format, value)) value = 0;
        if (value != 0 && value != 1) $fatal(1, "menta_model_tb: +%s must be 0 or 1", format);
        return value[0];
    endfunction

    function automatic bit fast_wanted();
        int value;
        if (!$value$plusargs("model_fast_conversions=%d", value)) value = 1;
        return value > 0;
    endfunction

    // -----------------------------------------------------------------------
    // Loops
    // -----------------------------------------------------------------------
    // A chopped fast conversion needs its own loop, because each decimator
    // sets the chop of the loop it reads. +model_fast_conversions=0 leaves
    // that loop idle.
    menta_loop #(.IDEAL(1'b0)) model (
        .enable(1'b1), .chop(chopped ? precise_chop : held), .strobe(strobe), .bit_out(model_bit));
    menta_loop #(.IDEAL(1'b0)) model_fast_loop (
        .enable(fast), .chop(fast_chop), .strobe(fast_strobe), .bit_out(fast_bit));
    menta_loop #(.IDEAL(1'b1)) ideal (
        .enable(1'b1), .chop(chopped ? 1'b0 : held), .strobe(ideal_strobe), .bit_out(ideal_bit));

    // -----------------------------------------------------------------------
    // Decimators: model fast, model precise, ideal fast, ideal precise
    // -----------------------------------------------------------------------
    menta_decimator #(.DROP(DROP)) model_fast (
        .strobe(chopped ? fast_strobe : strobe), .rst_n(rst_n), .osr_sel(1'b0), .chop_en(chopped),
        .bit_in(chopped ? fast_bit : model_bit),
        .count(count[0]), .valid(valid[0]), .ready(ready[0]), .chop(fast_chop));
    menta_decimator #(.DROP(DROP)) model_precise (
        .strobe(strobe), .rst_n(rst_n), .osr_sel(1'b1), .chop_en(chopped), .bit_in(model_bit),
        .count(count[1]), .valid(valid[1]), .ready(ready[1]), .chop(precise_chop));
    menta_decimator #(.DROP(DROP)) ideal_fast (
        .strobe(ideal_strobe), .rst_n(rst_n), .osr_sel(1'b0), .chop_en(1'b0), .bit_in(ideal_bit),
        .count(count[2]), .valid(valid[2]), .ready(ready[2]), .chop());
    menta_decimator #(.DROP(DROP)) ideal_precise (
        .strobe(ideal_strobe), .rst_n(rst_n), .osr_sel(1'b1), .chop_en(1'b0), .bit_in(ideal_bit),
        .count(count[3]), .valid(valid[3]), .ready(ready[3]), .chop());

    // -----------------------------------------------------------------------
    // Run control
    // -----------------------------------------------------------------------
    // +model_conversions=N prints N valid counts of each decimator and ends
    // once both precise ones have them; +model_fast_conversions=M asks for M
    // fast ones instead, and the run then also waits for them. +model_chop=1
    // runs the model's decimators chopped; otherwise +model_held_chop=1 holds
    // both loops in the inverted state. +model_periods=N with
    // +model_trace=FILE writes the strobe voltage and bit of both loops
    // instead, for N strobes.
    initial begin
        rst_n = 1'b0;
        for (int i = 0; i < 4; i++) taken[i] = 0;
        if (!$value$plusargs("model_conversions=%d", wanted)) wanted = 0;
        if (!$value$plusargs("model_fast_conversions=%d", wanted_fast)) wanted_fast = wanted;
        if (!$value$plusargs("model_periods=%d", periods)) periods = 0;
        if (wanted <= 0 && wanted_fast <= 0 && periods <= 0)
            $fatal(1, "menta_model_tb: give +model_conversions=N or +model_periods=N");
        trace = 0;
        if (periods > 0) begin
            if (!$value$plusargs("model_trace=%s", trace_path))
                $fatal(1, "menta_model_tb: +model_periods needs +model_trace=FILE");
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "menta_model_tb: cannot write %s", trace_path);
        end else begin
            $display("decimator drop %0d chop %0d", DROP, chopped);
        end
        #1000 rst_n = 1'b1;
    end

    // strobe voltage just ahead of the decision, and the bit after it
    always @(negedge strobe) begin
        if (trace != 0) begin
            $fdisplay(trace, "%0d %0d %.12e %0d %.12e", model.strobes - 1,
                      model_bit, model.strobe_volts, ideal_bit, ideal.strobe_volts);
            if (model.strobes >= periods) begin
                $fclose(trace);
                $finish;
            end
        end
    end

    task automatic report(int i);
        if (ready[i] && valid[i] && taken[i] < (i % 2 ? wanted : wanted_fast)) begin
            $display("conversion %s %s %0d %0d", i < 2 ? "model" : "ideal",
                     i % 2 ? "precise" : "fast", taken[i], count[i]);
            taken[i]++;
        end
    endtask

    function automatic bit finished();
        return taken[1] >= wanted && taken[3] >= wanted && taken[0] >= wanted_fast && taken[2] >= wanted_fast;
    endfunction

    always @(negedge strobe) begin
        #1;
        if (periods <= 0) begin
            report(1);
            if (!chopped) report(0);
            report(2);
            report(3);
            if (finished()) $finish;
        end
    end

    always @(negedge fast_strobe) begin
        #1;
        if (periods <= 0 && chopped) begin
            report(0);
            if (finished()) $finish;
        end
    end

endmodule
