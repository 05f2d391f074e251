// =============================================================================
// comparator_model.sv   comparator with offset, noise and trim
// =============================================================================
`timescale 1ns/1ps

module comparator_model #(
    parameter real    OFFSET = 0.0,      // V, threshold at code 0, search low
    parameter real    STEP   = 1.38e-3,  // V a trim code
    parameter real    SIGMA  = 0.0,      // V rms at the input
    parameter integer SEED   = 1,
    parameter real    DELAY  = 1.0       // ns, clock edge to decision
) (
    input  real         inp,
    input  real         inn,
    input  logic        clk,
    input  logic [31:1] line,
    input  logic        search,
    output logic        decision
);

    integer seed;
    integer units;
    real    threshold;
    real    noise;

    initial begin
        seed     = SEED;
        decision = 1'b0;
    end

    // Each trim line sinks one unit from outp and raises the threshold by a
    // step; the search cell lowers it by half a step.
    always @(posedge clk) begin
        units = 0;
        for (int i = 1; i <= 31; i++)
            units += line[i];
        threshold = OFFSET + STEP * units - (search ? 0.5 * STEP : 0.0);

        // seeded normal draw in parts per million of sigma
        noise = SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;

        // outn of the latch: high when inp - inn is at or below the threshold
        decision <= #(DELAY) (inp - inn + noise <= threshold);
    end

endmodule
