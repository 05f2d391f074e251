// =============================================================================
// cdac_model.sv   one binary capacitor array, charge model
// =============================================================================
`timescale 1ns/1ps

module cdac_model #(
    parameter real C9 = 512.0,
    parameter real C8 = 256.0,
    parameter real C7 = 128.0,
    parameter real C6 = 64.0,
    parameter real C5 = 32.0,
    parameter real C4 = 16.0,
    parameter real C3 = 8.0,
    parameter real C2 = 4.0,
    parameter real C1 = 2.0,
    parameter real C0 = 1.0,
    parameter real CD = 1.0,
    parameter real CT = 0.0
) (
    input  real        vin,
    input  real        vref,
    input  logic       top,
    input  logic       enable,
    input  logic [9:0] drive,
    input  logic       dummy,
    output real        top_plate
);

    real total;
    real sampled;

    initial begin
        total = C9 + C8 + C7 + C6 + C5 + C4 + C3 + C2 + C1 + C0 + CD + CT;
        sampled = 0.0;
    end

    // Opening the top switch freezes the charge: the top plate sits at vref
    // and every bottom plate at the input.
    always @(negedge top)
        sampled = vin;

    // Charge conservation on the top plate after the sampling instant:
    //   top = vref + sum(C_i * (v_i - vin_sampled)) / C_total
    // with v_i = vref * drive_i once the drivers are enabled, and v_i = vin
    // while the bottom plates still track the input. The sum is written out
    // term by term because a function or loop here took three quarters of
    // the model's run time in Icarus; the order of the terms is kept.
    `define PON_TRIM_BOTTOM(bit) ((enable ? ((bit) ? vref : 0.0) : vin) - sampled)

    always @(*)
        if (top)
            top_plate = vref;
        else
            top_plate = vref + (0.0
                + C0 * `PON_TRIM_BOTTOM(drive[0]) + C1 * `PON_TRIM_BOTTOM(drive[1])
                + C2 * `PON_TRIM_BOTTOM(drive[2]) + C3 * `PON_TRIM_BOTTOM(drive[3])
                + C4 * `PON_TRIM_BOTTOM(drive[4]) + C5 * `PON_TRIM_BOTTOM(drive[5])
                + C6 * `PON_TRIM_BOTTOM(drive[6]) + C7 * `PON_TRIM_BOTTOM(drive[7])
                + C8 * `PON_TRIM_BOTTOM(drive[8]) + C9 * `PON_TRIM_BOTTOM(drive[9])
                + CD * `PON_TRIM_BOTTOM(dummy)) / total;

    `undef PON_TRIM_BOTTOM

endmodule
