// ---------------------------------------------------------------------------
// menta_logic_tb.sv      decimator and conversion on a fixed density
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module menta_logic_tb;

    localparam real HALF_PERIOD  = 5.0;
    localparam int  RATIO        = 64;
    localparam int  COUNTS       = 12;      // results taken in each mode
    localparam int  LONGEST      = 48;
    localparam int  MAX_MESSAGES = 20;

    logic               strobe = 1'b0;
    logic               rst_n, osr_sel, chop_en, bit_in;
    logic signed [9:0]  trim;
    logic [24:0]        count;
    logic               valid, ready, chop;
    logic signed [15:0] temperature;
    logic               temperature_valid;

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
    // Bitstream
    // -----------------------------------------------------------------------
    // A first-order pulse-density stream of density NUMERATOR / DENOMINATOR
    // stands for the decision. The readout sends the decision XOR chop, and
    // the bit is set while strobe is high.
    localparam int NUMERATOR   = 457;
    localparam int DENOMINATOR = 1000;

    int   residue;
    logic decision;

    always @(posedge strobe) begin
        residue += NUMERATOR;
        decision = residue >= DENOMINATOR;
        if (decision)
            residue -= DENOMINATOR;
        bit_in <= decision ^ chop;
    end

    // -----------------------------------------------------------------------
    // Results
    // -----------------------------------------------------------------------
    // Each count that the decimator shows is printed with the temperature
    // that follows it, and the model compares the two.
    int failures;
    int results[2];
    int periods;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at period %0d: %s", periods, message);
    endtask

    task automatic run_mode(input logic chopped, input logic signed [9:0] new_trim);
        logic [24:0] shown;
        int          since;

        chop_en = chopped;
        trim    = new_trim;
        while (results[chopped] < COUNTS) begin
            @(negedge strobe);
            #1;
            periods++;
            if (valid === 1'b1 && ready === 1'b1) begin
                shown = count;
                since = 0;
                while (since <= LONGEST) begin
                    @(negedge strobe);
                    #1;
                    periods++;
                    since++;
                    if (ready === 1'b1)
                        fail("a new count came before the temperature");
                end
                if (temperature_valid !== 1'b1)
                    fail($sformatf("temperature_valid %b %0d periods after the start",
                                   temperature_valid, LONGEST));
                $display("logic %0d %0d %0d %0d %0d", RATIO, chopped, trim, shown, temperature);
                results[chopped]++;
            end
        end
    endtask

    initial begin
        rst_n    = 1'bx;
        osr_sel  = 1'b0;
        chop_en  = 1'b0;
        trim     = '0;
        residue  = 0;

        #2 rst_n = 1'b0;
        repeat (3) @(negedge strobe);
        #2 rst_n = 1'b1;

        run_mode(1'b0, 10'sd37);
        run_mode(1'b1, -10'sd211);

        $display("periods = %0d", periods);
        $display("results_straight = %0d", results[0]);
        $display("results_chopped = %0d", results[1]);
        $display("failures = %0d", failures);
        $display("menta_logic_tb done");
        $finish(0);
    end

endmodule
