// =============================================================================
// reset_test.sv   SAR logic reset from an unknown state
// =============================================================================
`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD      = 62.5;
    localparam int  CONVERSIONS = 6;
    localparam int  SEED        = 11;

    logic       clk;
    logic       rst_n;
    logic       decision;
    logic       top, sample, boost, enable, compare, valid;
    logic [9:0] drive_p, drive_n, data;

    sar_logic dut (.*);

    // -------------------------------------------------------------------------
    // Output bits and their first unknown time
    // -------------------------------------------------------------------------
    localparam int OUTPUTS = 36;

    logic [OUTPUTS-1:0] outputs;
    real                first_unknown [OUTPUTS];
    bit                 checking;
    int                 checks;

    assign outputs = {top, sample, boost, enable, compare, valid, drive_p, drive_n, data};

    string names [OUTPUTS];

    initial begin
        names[35] = "top";
        names[34] = "sample";
        names[33] = "boost";
        names[32] = "enable";
        names[31] = "compare";
        names[30] = "valid";
        for (int b = 0; b < 10; b++) begin
            names[20 + b] = $sformatf("drive_p[%0d]", b);
            names[10 + b] = $sformatf("drive_n[%0d]", b);
            names[b]      = $sformatf("data[%0d]", b);
        end
    end

    // Samples fall 0.1 ns past a 1 ns grid, never on a clock edge.
    initial begin
        for (int i = 0; i < OUTPUTS; i++) first_unknown[i] = -1.0;
        wait (checking);
        while (checking) begin
            checks++;
            for (int i = 0; i < OUTPUTS; i++)
                if ($isunknown(outputs[i]) && first_unknown[i] < 0.0)
                    first_unknown[i] = $realtime;
            #1.0;
        end
    end

    // Every change is checked as well, so a short unknown between samples counts.
    always @(outputs)
        if (checking)
            for (int i = 0; i < OUTPUTS; i++)
                if ($isunknown(outputs[i]) && first_unknown[i] < 0.0)
                    first_unknown[i] = $realtime;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    int seed = SEED;
    int unknown;

    initial begin
        clk      = 1'bx;
        rst_n    = 1'bx;
        decision = 1'bx;
        #20.0;

        // reset asserted while the clock and the decision are still unknown
        rst_n = 1'b0;
        #0.1;
        checking = 1'b1;
        #40.0;

        // known inputs, reset held for two cycles
        clk      = 1'b0;
        decision = 1'b0;
        #(2 * PERIOD);

        // release away from a clock edge, then run whole conversions
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 16 * (CONVERSIONS + 1) + 4; cycle++) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4) decision = $random(seed);
            #(PERIOD / 4) clk = 1'b0;
        end
        checking = 1'b0;

        // -------------------------------------------------------------------------
        // Result
        // -------------------------------------------------------------------------
        unknown = 0;
        for (int i = OUTPUTS - 1; i >= 0; i--) begin
            if (first_unknown[i] >= 0.0) begin
                unknown++;
                $display("reset: %-11s unknown at %0.1f ns  fail", names[i], first_unknown[i]);
            end else begin
                $display("reset: %-11s known  pass", names[i]);
            end
        end
        $display("reset: %0d samples from %0d conversions after reset", checks, CONVERSIONS);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
