// ---------------------------------------------------------------------------
// menta_decimator.sv      sinc-squared decimator of the MENTA bitstream
// ---------------------------------------------------------------------------
// Decimation by N = 64 (osr_sel low) or 4096 (osr_sel high); each count is
// the triangular sum of the last 2N bits. With chop_en high the decimator
// drives the readout's input chop: chop toggles every N/2 strobe periods,
// at the start of each conversion and half-way through it, so that every
// 2N window holds both states with equal weight. The first DROP bits after
// each toggle are left out, so the full-scale count is N (N - 2 DROP) in
// chopped mode and N^2 unchopped.

module menta_decimator #(
    parameter int DROP = 2          // bits left out after a toggle, 0 to 4
) (
    input  logic        strobe,
    input  logic        rst_n,
    input  logic        osr_sel,
    input  logic        chop_en,
    input  logic        bit_in,
    output logic [24:0] count,
    output logic        valid,
    output logic        ready,
    output logic        chop
);

    // The bit is settled at the falling edge of strobe. A change of osr_sel
    // or chop_en is taken at the next such edge, whose bit is dropped, and
    // the conversion restarts from cleared integrators and combs.
    //
    // chop changes at the falling edge of strobe too. The bit sampled at a
    // toggle edge is the decision XOR the old chop, while the reference of
    // the window that the edge opens follows the new chop, so that bit is
    // counted inverted.
    logic        mode;
    logic        chopped;
    logic [11:0] phase;
    logic        first_done;
    logic [24:0] integ1, integ2;
    logic [24:0] comb1_delay, comb2_delay;

    logic        restart;
    logic        last;
    logic [10:0] in_half;           // position within the half conversion
    logic        toggle;
    logic        kept;
    logic        sample;
    logic [24:0] integ1_next, integ2_next;
    logic [24:0] comb1, comb2;

    assign restart     = (osr_sel != mode) || (chop_en != chopped);
    assign last        = mode ? (phase == 12'd4095) : (phase == 12'd63);
    assign in_half     = mode ? phase[10:0] : {6'd0, phase[4:0]};
    assign toggle      = chopped && (in_half == 11'd0);
    assign kept        = !chopped || (in_half >= 11'(DROP));
    assign sample      = kept && (bit_in ^ toggle);
    assign integ1_next = integ1 + {24'd0, sample};
    assign integ2_next = integ2 + integ1_next;
    assign comb1       = integ2_next - comb1_delay;
    assign comb2       = comb1 - comb2_delay;

    always_ff @(negedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= 1'b0;
            chopped     <= 1'b0;
            chop        <= 1'b0;
            phase       <= '0;
            first_done  <= 1'b0;
            integ1      <= '0;
            integ2      <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            count       <= '0;
            valid       <= 1'b0;
            ready       <= 1'b0;
        end else if (restart) begin
            mode        <= osr_sel;
            chopped     <= chop_en;
            chop        <= 1'b0;
            phase       <= '0;
            first_done  <= 1'b0;
            integ1      <= '0;
            integ2      <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            count       <= '0;
            valid       <= 1'b0;
            ready       <= 1'b0;
        end else begin
            integ1 <= integ1_next;
            integ2 <= integ2_next;
            ready  <= last;
            if (toggle) chop <= !chop;

            // decimated output
            if (last) begin
                phase       <= '0;
                comb1_delay <= integ2_next;
                comb2_delay <= comb1;
                count       <= comb2;
                first_done  <= 1'b1;
                valid       <= first_done;
            end else begin
                phase <= phase + 12'd1;
            end
        end
    end

endmodule
