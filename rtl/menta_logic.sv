// ---------------------------------------------------------------------------
// menta_logic.sv      decimator and temperature conversion of MENTA
// ---------------------------------------------------------------------------

module menta_logic (
    input  logic               strobe,
    input  logic               rst_n,
    input  logic               osr_sel,
    input  logic               chop_en,
    input  logic               bit_in,
    input  logic signed [9:0]  trim,
    output logic [24:0]        count,
    output logic               valid,
    output logic               ready,
    output logic               chop,
    output logic signed [15:0] temperature,
    output logic               temperature_valid
);

    // The law's reciprocals are worked out for the package's DROP, so the
    // decimator takes the same value.
    menta_decimator #(
        .DROP (menta_law_pkg::DROP)
    ) decimator (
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

    menta_temperature converter (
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

endmodule
