// =============================================================================
// pon_trim_logic.sv   logic of the macro, one top for the flow
// =============================================================================
module pon_trim_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    input  logic [4:0]  trim,
    output logic        top,
    output logic        sample,
    output logic        boost,
    output logic        enable,
    output logic        compare,
    output logic [9:0]  drive_p,
    output logic [9:0]  drive_n,
    output logic [9:0]  data,
    output logic        valid,
    output logic [31:1] line
);

    sar_logic control (
        .clk      (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .top      (top),
        .sample   (sample),
        .boost    (boost),
        .enable   (enable),
        .compare  (compare),
        .drive_p  (drive_p),
        .drive_n  (drive_n),
        .data     (data),
        .valid    (valid)
    );

    trim_decoder decoder (
        .trim (trim),
        .line (line)
    );

endmodule
