// =============================================================================
// sar_logic.sv   conversion control of the pon-trim SAR ADC
// =============================================================================
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,      // comparator outn: 1 when vin is above the threshold
    output logic       top,
    output logic       sample,
    output logic       boost,
    output logic       enable,
    output logic       compare,
    output logic [9:0] drive_p,
    output logic [9:0] drive_n,
    output logic [9:0] data,
    output logic       valid
);

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Cycle counter and rising-edge phases
    // -------------------------------------------------------------------------
    logic [3:0] cycle;
    logic [3:0] cycle_next;
    logic       track_rise;

    assign cycle_next = cycle + 4'd1;

    // The counter rests in cycle 15, so reset is a tracking state.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cycle      <= 4'd15;
            track_rise <= 1'b1;
        end else begin
            cycle      <= cycle_next;
            track_rise <= (cycle_next == 4'd15) || (cycle_next <= 4'd3);
        end

    // -------------------------------------------------------------------------
    // Falling-edge phases
    // -------------------------------------------------------------------------
    logic track_fall;
    logic window;
    logic evaluate;

    // The latch also evaluates in cycle 4, as the top switch opens, and that
    // decision is dropped. Its equaliser then releases on the falling edge
    // before the first comparison, as it does before every later one, so the
    // first comparison no longer starts from the preamplifier's DC state.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            track_fall <= 1'b0;
            window     <= 1'b0;
            evaluate   <= 1'b0;
        end else begin
            track_fall <= track_rise;
            window     <= (cycle >= 4'd4) && (cycle <= 4'd13);
            evaluate   <= (cycle >= 4'd3) && (cycle <= 4'd13);
        end

    // Both phase pairs overlap by half a cycle, so these gates cannot glitch.
    // Reset holds top, sample and boost low and the drivers enabled, the
    // state of every conversion, in which all three boosters charge. The
    // bottom plates are then driven rather than tracking the input, so the
    // open top plates do not follow an input that moves during reset past
    // the range of a conversion. Tracking starts on the edge that stands for
    // 15.0, so the first conversion tracks for as long as every later one.
    logic tracking;

    assign tracking = track_rise & reset_n;
    assign top      = tracking;
    assign boost    = track_fall;
    assign sample   = tracking | track_fall;
    assign enable  = ~sample;
    assign compare = clk & evaluate;

    // -------------------------------------------------------------------------
    // Successive approximation
    // -------------------------------------------------------------------------
    logic [9:0] trial;
    logic [3:0] bit_index;

    assign bit_index = 4'd14 - cycle;

    // Decisions are taken on the falling edge that ends each comparison.
    // After the last one the trial register holds the result.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            trial <= 10'b10_0000_0000;
        else if (cycle == 4'd15)
            trial <= 10'b10_0000_0000;
        else if (window) begin
            trial[bit_index] <= decision;
            if (bit_index != 4'd0)
                trial[bit_index - 4'd1] <= 1'b1;
        end

    // The N array takes the complement, so the two arrays stay symmetric.
    assign drive_p = trial;
    assign drive_n = ~trial;

    // -------------------------------------------------------------------------
    // Result and strobe
    // -------------------------------------------------------------------------
    // The first conversion after reset is strobed like every later one,
    // because reset charges every bootstrap capacitor.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            data  <= 10'd0;
            valid <= 1'b0;
        end else begin
            if (cycle_next == 4'd15)
                data <= trial;
            valid <= (cycle_next == 4'd15);
        end

endmodule
