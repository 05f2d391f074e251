// =============================================================================
// trim_decoder.sv   5-to-31 thermometer decoder of the trim pins
// =============================================================================
module trim_decoder (
    input  logic [4:0]  trim,
    output logic [31:1] line
);

    always_comb
        for (int i = 1; i <= 31; i++)
            line[i] = (trim >= i);

endmodule
