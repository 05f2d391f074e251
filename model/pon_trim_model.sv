// =============================================================================
// pon_trim_model.sv   real-number model of the pon-trim converter
// =============================================================================
`timescale 1ns/1ps

module pon_trim_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] trim,
    input  logic       trim_search,
    output logic [9:0] data,
    output logic       valid
);

    // Bit weights, offsets, step, noise and memory of one corner and sample
    `include "model_params.svh"

    logic        top;
    logic        sample;
    logic        boost;
    logic        enable;
    logic        compare;
    logic        decision;
    logic [9:0]  drive_p;
    logic [9:0]  drive_n;
    logic [31:1] line;
    real         top_p;
    real         top_n;

    // -------------------------------------------------------------------------
    // Conversion control and trim decoder, the synthesised RTL
    // -------------------------------------------------------------------------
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

    // -------------------------------------------------------------------------
    // Arrays
    // -------------------------------------------------------------------------
    // The P dummy unit stays at ground and the N dummy at vref.
    cdac_model #(
        .C9(CP9), .C8(CP8), .C7(CP7), .C6(CP6), .C5(CP5),
        .C4(CP4), .C3(CP3), .C2(CP2), .C1(CP1), .C0(CP0),
        .CD(CPD), .CT(CPT)
    ) array_p (
        .vin       (vinp),
        .vref      (vref),
        .top       (top),
        .enable    (enable),
        .drive     (drive_p),
        .dummy     (1'b0),
        .top_plate (top_p)
    );

    cdac_model #(
        .C9(CN9), .C8(CN8), .C7(CN7), .C6(CN6), .C5(CN5),
        .C4(CN4), .C3(CN3), .C2(CN2), .C1(CN1), .C0(CN0),
        .CD(CND), .CT(CNT)
    ) array_n (
        .vin       (vinn),
        .vref      (vref),
        .top       (top),
        .enable    (enable),
        .drive     (drive_n),
        .dummy     (1'b1),
        .top_plate (top_n)
    );

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    comparator_model #(
        .OFFSET       (OFFSET),
        .FIRST_OFFSET (FIRST_OFFSET),
        .STEP         (STEP),
        .SIGMA        (SIGMA),
        .MEMORY       (MEMORY),
        .SEED         (SEED)
    ) comparator (
        .inp      (top_p),
        .inn      (top_n),
        .clk      (compare),
        .line     (line),
        .search   (trim_search),
        .clear    (sample),
        .decision (decision)
    );

endmodule
