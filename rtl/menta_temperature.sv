// ---------------------------------------------------------------------------
// menta_temperature.sv      decimator count to temperature in 1/64 K
// ---------------------------------------------------------------------------

module menta_temperature
    import menta_law_pkg::*;
(
    input  logic               strobe,
    input  logic               rst_n,
    input  logic [24:0]        count,
    input  logic               valid,
    input  logic               ready,
    input  logic               osr_sel,
    input  logic               chop_en,
    input  logic signed [9:0]  trim,
    output logic signed [15:0] temperature,
    output logic               temperature_valid
);

    // -----------------------------------------------------------------------
    // Widths
    // -----------------------------------------------------------------------
    // The multiplier takes two bits of its operand per period and shifts its
    // partial product right by two, which gives the floor of the scaled
    // product exactly. The count enters the normalisation shifted left by
    // two, so that eleven steps over the 21-bit reciprocal make the shift
    // of 20 that the law asks for. An odd VB is handled the same way, by
    // shifting v left by one and taking one more bit of shift.
    //
    // Each Horner product is scaled by v / 2^VB, below one, so no
    // intermediate exceeds the sum of up to four coefficients and two bits
    // above COEFFICIENT_WIDTH hold them all. ACCUMULATOR_WIDTH, which also
    // covers the unscaled product, is not needed here.
    localparam int VB           = 24 - SEGMENT_BITS;
    localparam int HORNER_STEPS = (VB + 1) / 2;
    localparam int NORM_STEPS   = 11;
    localparam int OPERAND_BITS = 2 * ((HORNER_STEPS > NORM_STEPS) ? HORNER_STEPS : NORM_STEPS);
    localparam int WIDTH        = (COEFFICIENT_WIDTH + 2 > 28) ? COEFFICIENT_WIDTH + 2 : 28;
    localparam int SUM_WIDTH    = WIDTH + 2;
    localparam int STEP_BITS    = 4;

    initial begin
        if (ORDER < 1 || ORDER > 3)
            $fatal(1, "menta_temperature: ORDER %0d is outside 1 to 3", ORDER);
        if (SEGMENT_BITS < 1 || SEGMENT_BITS > 8)
            $fatal(1, "menta_temperature: SEGMENT_BITS %0d is outside 1 to 8", SEGMENT_BITS);
        if (FRACTION_BITS < 1)
            $fatal(1, "menta_temperature: FRACTION_BITS %0d is below 1", FRACTION_BITS);
    end

    typedef enum logic [1:0] {
        IDLE      = 2'd0,
        NORMALISE = 2'd1,
        HORNER    = 2'd2,
        ROUND     = 2'd3
    } stage_t;

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------
    stage_t                         stage;
    logic [STEP_BITS-1:0]           step;
    logic [1:0]                     power;
    logic                           precise;
    logic                           chopped;
    logic signed [9:0]              trim_held;
    logic signed [WIDTH-1:0]        multiplicand;
    logic signed [SUM_WIDTH-1:0]    partial;
    logic [23:0]                    position;

    // -----------------------------------------------------------------------
    // Multiplier step
    // -----------------------------------------------------------------------
    logic [20:0]                    reciprocal;
    logic [VB-1:0]                  fraction;
    logic [OPERAND_BITS-1:0]        operand;
    logic [1:0]                     digit;
    logic signed [SUM_WIDTH-1:0]    wide;
    logic signed [SUM_WIDTH-1:0]    sum;
    logic signed [SUM_WIDTH-1:0]    shifted;
    logic                           last_step;

    always_comb begin
        case ({chopped, precise})
            2'b10:   reciprocal = RECIPROCAL_COARSE;
            2'b11:   reciprocal = RECIPROCAL_FINE;
            default: reciprocal = 21'd1 << 20;
        endcase
    end

    assign fraction  = position[VB-1:0];
    assign operand   = (stage == NORMALISE)
                     ? OPERAND_BITS'(reciprocal)
                     : OPERAND_BITS'({fraction, 1'b0}) >> (1 - (VB % 2));
    assign digit     = operand[2 * step +: 2];
    assign wide      = SUM_WIDTH'(multiplicand);
    assign sum       = partial + (digit[0] ? wide : '0) + (digit[1] ? (wide <<< 1) : '0);
    assign shifted   = sum >>> 2;
    assign last_step = (stage == NORMALISE) ? (step == STEP_BITS'(NORM_STEPS - 1))
                                            : (step == STEP_BITS'(HORNER_STEPS - 1));

    // -----------------------------------------------------------------------
    // Clamp, segment and coefficient
    // -----------------------------------------------------------------------
    // One table serves both lookups. The leading coefficient is read with
    // the freshly clamped density at the last normalisation step, the
    // others with the held one.
    logic [23:0]                    clamped;
    logic [SEGMENT_BITS-1:0]        segment;
    logic [1:0]                     term;
    logic signed [WIDTH-1:0]        looked_up;
    logic signed [WIDTH-1:0]        next_accumulator;

    always_comb begin
        if (shifted < SUM_WIDTH'(X_LOW))
            clamped = X_LOW;
        else if (shifted > SUM_WIDTH'(X_HIGH))
            clamped = X_HIGH;
        else
            clamped = shifted[23:0];
    end

    assign segment          = (stage == NORMALISE) ? clamped[23 -: SEGMENT_BITS]
                                                   : position[23 -: SEGMENT_BITS];
    assign term             = (stage == NORMALISE) ? 2'(ORDER) : power;
    assign looked_up        = WIDTH'(coefficient(segment, term));
    assign next_accumulator = WIDTH'(shifted) + looked_up;

    // -----------------------------------------------------------------------
    // Rounding and trim
    // -----------------------------------------------------------------------
    logic signed [WIDTH-1:0]        rounded;
    logic signed [15:0]             result;

    assign rounded = (multiplicand + (WIDTH'(1) <<< (FRACTION_BITS - 1))) >>> FRACTION_BITS;
    assign result  = 16'(rounded) + 16'(trim_held);

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    // A count is taken when the decimator shows it, and valid low abandons
    // the conversion in progress. A change of osr_sel or chop_en at the edge
    // that starts a conversion latches the new mode with the old count, and
    // the decimator's valid falls one edge later, so that conversion never
    // finishes.
    always_ff @(negedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            stage             <= IDLE;
            step              <= '0;
            power             <= '0;
            precise           <= 1'b0;
            chopped           <= 1'b0;
            trim_held         <= '0;
            multiplicand      <= '0;
            partial           <= '0;
            position          <= '0;
            temperature       <= '0;
            temperature_valid <= 1'b0;
        end else if (!valid) begin
            stage             <= IDLE;
            temperature_valid <= 1'b0;
        end else if (ready) begin
            stage        <= NORMALISE;
            step         <= '0;
            precise      <= osr_sel;
            chopped      <= chop_en;
            trim_held    <= trim;
            multiplicand <= WIDTH'({osr_sel ? count : {count[12:0], 12'd0}, 2'b00});
            partial      <= '0;
        end else begin
            case (stage)
                NORMALISE: begin
                    if (last_step) begin
                        stage        <= HORNER;
                        step         <= '0;
                        power        <= 2'(ORDER - 1);
                        position     <= clamped;
                        multiplicand <= looked_up;
                        partial      <= '0;
                    end else begin
                        step    <= step + 1'b1;
                        partial <= shifted;
                    end
                end

                HORNER: begin
                    if (last_step) begin
                        step         <= '0;
                        multiplicand <= next_accumulator;
                        partial      <= '0;
                        if (power == 2'd0)
                            stage <= ROUND;
                        else
                            power <= power - 1'b1;
                    end else begin
                        step    <= step + 1'b1;
                        partial <= shifted;
                    end
                end

                ROUND: begin
                    stage             <= IDLE;
                    temperature       <= result;
                    temperature_valid <= 1'b1;
                end

                default: ;
            endcase
        end
    end

endmodule
