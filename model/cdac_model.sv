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

    real weight [0:9];
    real total;
    real sampled;

    initial begin
        weight[9] = C9;  weight[8] = C8;  weight[7] = C7;  weight[6] = C6;
        weight[5] = C5;  weight[4] = C4;  weight[3] = C3;  weight[2] = C2;
        weight[1] = C1;  weight[0] = C0;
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
    // while the bottom plates still track the input.
    function automatic real top_voltage(input real vin_now, input real level,
                                        input logic [9:0] bits, input logic bits_on,
                                        input logic dummy_bit, input real held);
        real charge;
        real bottom;
        charge = 0.0;
        for (int i = 0; i < 10; i++) begin
            bottom = bits_on ? (bits[i] ? level : 0.0) : vin_now;
            charge += weight[i] * (bottom - held);
        end
        bottom = bits_on ? (dummy_bit ? level : 0.0) : vin_now;
        charge += CD * (bottom - held);
        return level + charge / total;
    endfunction

    always @(*)
        if (top)
            top_plate = vref;
        else
            top_plate = top_voltage(vin, vref, drive, enable, dummy, sampled);

endmodule
