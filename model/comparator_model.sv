// =============================================================================
// comparator_model.sv   comparator with offset, noise and trim
// =============================================================================
`timescale 1ns/1ps

module comparator_model #(
    parameter real    OFFSET       = 0.0,      // V, threshold at code 0, search low
    parameter real    FIRST_OFFSET = 0.0,      // V, first comparison's threshold less the others'
    parameter real    STEP         = 1.38e-3,  // V a trim code
    parameter real    SIGMA        = 0.0,      // V rms at the input
    parameter real    MEMORY       = 0.0,      // share of the previous residue in the threshold
    parameter integer SEED         = 1,
    parameter real    DELAY        = 1.0       // ns, clock edge to decision
) (
    input  real         inp,
    input  real         inn,
    input  logic        clk,
    input  logic [31:1] line,
    input  logic        search,
    input  logic        clear,
    output logic        decision
);

    // the priming evaluation comes first after tracking, then the first comparison
    localparam integer FIRST_COMPARISON = 2;

    integer seed;
    integer units;
    integer evaluations;
    real    threshold;
    real    noise;
    real    residue;

    initial begin
        seed        = SEED;
        decision    = 1'b0;
        residue     = 0.0;
        evaluations = 0;
    end

    // Threshold of evaluation k after tracking, with r(k-1) = inp - inn at the
    // evaluation before it and r = 0 at the first:
    //   threshold(k) = OFFSET + STEP * units - STEP / 2 * search + MEMORY * r(k-1)
    //                  + FIRST_OFFSET at the first comparison alone
    // Each trim line sinks one unit from outp and raises the threshold by a
    // step; the search cell lowers it by half a step. The memory term is what
    // the preamplifier outputs keep of the last evaluation a clock period
    // later. The first evaluation primes the latch and its decision is
    // dropped by the logic, but its residue, the top plates' difference as the
    // top switch opens, still enters the first comparison's memory term.
    always @(posedge clk) begin
        evaluations = evaluations + 1;
        units = $countones(line);
        threshold = OFFSET + STEP * units - (search ? 0.5 * STEP : 0.0) + MEMORY * residue;
        if (evaluations == FIRST_COMPARISON)
            threshold = threshold + FIRST_OFFSET;

        // seeded normal draw in parts per million of sigma
        noise = SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;

        // outn of the latch: high when inp - inn is at or below the threshold
        decision <= #(DELAY) (inp - inn + noise <= threshold);
        residue = inp - inn;
    end

    // tracking starts a conversion with no memory and no evaluations
    always @(posedge clear) begin
        residue     = 0.0;
        evaluations = 0;
    end

endmodule
