// ---------------------------------------------------------------------------
// menta_model_tb.sv      loop model and ideal loop into the decimator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module menta_model_tb;

    logic        strobe, ideal_strobe;
    logic        model_bit, ideal_bit;
    logic        rst_n;
    logic [24:0] count [0:3];
    logic        valid [0:3];
    logic        ready [0:3];

    int          wanted;
    int          periods;
    int          taken [0:3];
    string       trace_path;
    integer      trace;

    menta_loop #(.IDEAL(1'b0)) model (.chop(1'b0), .strobe(strobe),       .bit_out(model_bit));
    menta_loop #(.IDEAL(1'b1)) ideal (.chop(1'b0), .strobe(ideal_strobe), .bit_out(ideal_bit));

    // -----------------------------------------------------------------------
    // Decimators: model fast, model precise, ideal fast, ideal precise
    // -----------------------------------------------------------------------
    menta_decimator model_fast (
        .strobe(strobe), .rst_n(rst_n), .osr_sel(1'b0), .chop_en(1'b0), .bit_in(model_bit),
        .count(count[0]), .valid(valid[0]), .ready(ready[0]), .chop());
    menta_decimator model_precise (
        .strobe(strobe), .rst_n(rst_n), .osr_sel(1'b1), .chop_en(1'b0), .bit_in(model_bit),
        .count(count[1]), .valid(valid[1]), .ready(ready[1]), .chop());
    menta_decimator ideal_fast (
        .strobe(ideal_strobe), .rst_n(rst_n), .osr_sel(1'b0), .chop_en(1'b0), .bit_in(ideal_bit),
        .count(count[2]), .valid(valid[2]), .ready(ready[2]), .chop());
    menta_decimator ideal_precise (
        .strobe(ideal_strobe), .rst_n(rst_n), .osr_sel(1'b1), .chop_en(1'b0), .bit_in(ideal_bit),
        .count(count[3]), .valid(valid[3]), .ready(ready[3]), .chop());

    // -----------------------------------------------------------------------
    // Run control
    // -----------------------------------------------------------------------
    // +model_conversions=N prints N valid counts of each decimator and ends
    // once both precise ones have them. +model_periods=N with
    // +model_trace=FILE writes the strobe voltage and bit of both loops
    // instead, for N strobes.
    initial begin
        rst_n = 1'b0;
        for (int i = 0; i < 4; i++) taken[i] = 0;
        if (!$value$plusargs("model_conversions=%d", wanted)) wanted = 0;
        if (!$value$plusargs("model_periods=%d", periods)) periods = 0;
        if (wanted <= 0 && periods <= 0)
            $fatal(1, "menta_model_tb: give +model_conversions=N or +model_periods=N");
        trace = 0;
        if (periods > 0) begin
            if (!$value$plusargs("model_trace=%s", trace_path))
                $fatal(1, "menta_model_tb: +model_periods needs +model_trace=FILE");
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "menta_model_tb: cannot write %s", trace_path);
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

    always @(negedge strobe) begin
        #1;
        if (periods <= 0) begin
            for (int i = 0; i < 4; i++) begin
                if (ready[i] && valid[i] && taken[i] < wanted) begin
                    $display("conversion %s %s %0d %0d", i < 2 ? "model" : "ideal",
                             i % 2 ? "precise" : "fast", taken[i], count[i]);
                    taken[i]++;
                end
            end
            if (taken[1] >= wanted && taken[3] >= wanted) $finish;
        end
    end

endmodule
