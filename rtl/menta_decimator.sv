// ---------------------------------------------------------------------------
// menta_decimator.sv      sinc-squared decimator of the MENTA bitstream
// ---------------------------------------------------------------------------

module menta_decimator (
    input  logic        strobe,
    input  logic        rst_n,
    input  logic        osr_sel,
    input  logic        bit_in,
    output logic [24:0] count,
    output logic        valid,
    output logic        ready
);

    // The bit is settled at the falling edge of strobe. A change of osr_sel
    // is taken at the next such edge, whose bit is dropped, and the
    // conversion restarts from cleared integrators and combs.
    logic        mode;
    logic [11:0] phase;
    logic        first_done;
    logic [24:0] integ1, integ2;
    logic [24:0] comb1_delay, comb2_delay;

    logic        restart;
    logic        last;
    logic [24:0] integ1_next, integ2_next;
    logic [24:0] comb1, comb2;

    assign restart     = osr_sel != mode;
    assign last        = mode ? (phase == 12'd4095) : (phase == 12'd63);
    assign integ1_next = integ1 + {24'd0, bit_in};
    assign integ2_next = integ2 + integ1_next;
    assign comb1       = integ2_next - comb1_delay;
    assign comb2       = comb1 - comb2_delay;

    always_ff @(negedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= 1'b0;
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
