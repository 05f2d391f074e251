// =============================================================================
// logic_bench.sv   conversion schedule and DC codes on the model
// =============================================================================
`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD    = 62.5;
    localparam real VREF      = 1.2;
    localparam real VCM       = 0.6;
    localparam real LSB       = 2.0 * VREF / 1024.0;
    localparam real BALANCE_V = 1.0e-9;
    localparam int  POINTS    = 32;
    localparam int  INPUTS    = 10;
    localparam int  MAX_EDGES = 1024;

    // -------------------------------------------------------------------------
    // Model
    // -------------------------------------------------------------------------
    real        vinp, vinn, vref;
    logic       clk, rst_n, trim_search;
    logic [4:0] trim;
    logic [9:0] data;
    logic       valid;

    pon_trim_model dut (.*);

    // -------------------------------------------------------------------------
    // DC inputs in LSB, mid-code so that each has one exact code
    // -------------------------------------------------------------------------
    real input_lsb [INPUTS] = '{0.5, -0.5, 170.5, -170.5, 256.5, -256.5,
                                510.5, -510.5, 511.5, -511.5};

    function automatic int ideal_code(real vin);
        int code;
        code = $floor(vin / LSB) + 512;
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    typedef enum int {
        RESET_STATE, TRACKING, TOP_OPENS, GATES_OPEN, DRIVERS_ENABLED,
        MSB_TEST_STATE, QUIET_HALF_CYCLE, PRIMING_EDGE, COMPARE_EDGES, BIT_PER_CYCLE,
        FALLING_EDGE_DECISION, COMPLEMENT, RESULT, VALID_STROBE,
        FIRST_VALID_STROBED, BALANCED_MSB, SCHEDULE_CASES
    } schedule_case;

    string case_name [SCHEDULE_CASES] = '{
        "reset_state", "tracking_15_to_4", "top_opens_4_0", "gates_open_4_5",
        "drivers_enabled_4_5", "msb_test_state", "no_compare_4_5_to_5_0",
        "priming_compare_4_0", "compare_5_0_to_14_0", "one_bit_per_cycle", "decision_on_falling_edge",
        "drive_n_complement", "result_at_15_0", "valid_one_cycle",
        "first_valid_strobed", "balanced_msb_shorted"};
    int    case_errors [SCHEDULE_CASES];
    string case_note   [SCHEDULE_CASES];

    function automatic void miss(schedule_case which, string note);
        if (case_errors[which] == 0)
            case_note[which] = note;
        case_errors[which]++;
    endfunction

    // -------------------------------------------------------------------------
    // Clock, bounded by the conversions
    // -------------------------------------------------------------------------
    localparam int CONVERSIONS = INPUTS + 1;
    localparam int CYCLES      = 16 * (CONVERSIONS + 3);

    initial begin
        clk = 1'b0;
        repeat (2 * CYCLES) #(PERIOD / 2) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Comparator clock edges
    // -------------------------------------------------------------------------
    real anchor;
    bit  anchored;
    real edge_phase [MAX_EDGES];
    int  edges;

    // Phase in cycles within a conversion, 4.0 being the sampling instant
    function automatic real phase_of(real t);
        real cycles;
        cycles = (t - anchor) / PERIOD + 4.0;
        return cycles - 16.0 * $floor(cycles / 16.0);
    endfunction

    always @(posedge dut.compare)
        if (anchored && edges < MAX_EDGES) begin
            edge_phase[edges] = phase_of($realtime);
            edges++;
        end

    // -------------------------------------------------------------------------
    // Samples of one conversion, a quarter cycle after each edge from 4.0
    // -------------------------------------------------------------------------
    logic       top_at     [POINTS];
    logic       sample_at  [POINTS];
    logic       enable_at  [POINTS];
    logic       valid_at   [POINTS];
    logic       decision_at[POINTS];
    logic [9:0] drive_p_at [POINTS];
    logic [9:0] drive_n_at [POINTS];
    logic [9:0] data_at    [POINTS];
    real        top_p_at   [POINTS];
    real        top_n_at   [POINTS];

    // point p lies at cycle 4 + p / 2 + 1 / 4 of the conversion
    function automatic int point(int cycle, bit late);
        return 2 * ((cycle - 4 + 16) % 16) + late;
    endfunction

    task automatic record(int p);
        top_at[p]      = dut.control.top;
        sample_at[p]   = dut.control.sample;
        enable_at[p]   = dut.control.enable;
        valid_at[p]    = valid;
        decision_at[p] = dut.decision;
        drive_p_at[p]  = dut.control.drive_p;
        drive_n_at[p]  = dut.control.drive_n;
        data_at[p]     = data;
        top_p_at[p]    = dut.top_p;
        top_n_at[p]    = dut.top_n;
    endtask

    // -------------------------------------------------------------------------
    // Checks of one conversion
    // -------------------------------------------------------------------------
    task automatic check_conversion(int n);
        logic [9:0] state;
        int         p;
        int         bit_index;

        for (int c = 15; c != 4; c = (c + 1) % 16)
            for (int late = 0; late < 2; late++) begin
                p = point(c, late);
                if (top_at[p] !== 1'b1 || sample_at[p] !== 1'b1 || enable_at[p] !== 1'b0)
                    miss(TRACKING, $sformatf("conversion %0d at %0d.%0d: top %b sample %b enable %b",
                                             n, c, late ? 75 : 25, top_at[p], sample_at[p],
                                             enable_at[p]));
            end

        for (p = point(4, 0); p <= point(14, 1); p++)
            if (top_at[p] !== 1'b0)
                miss(TOP_OPENS, $sformatf("conversion %0d: top %b at point %0d", n, top_at[p], p));
        if (sample_at[point(4, 0)] !== 1'b1 || enable_at[point(4, 0)] !== 1'b0)
            miss(GATES_OPEN, $sformatf("conversion %0d: gates or drivers moved at 4.0", n));
        for (p = point(4, 1); p <= point(14, 1); p++) begin
            if (sample_at[p] !== 1'b0)
                miss(GATES_OPEN, $sformatf("conversion %0d: sample %b at point %0d", n, sample_at[p], p));
            if (enable_at[p] !== 1'b1)
                miss(DRIVERS_ENABLED, $sformatf("conversion %0d: enable %b at point %0d", n,
                                                enable_at[p], p));
        end

        if (drive_p_at[point(4, 1)] !== 10'b10_0000_0000 || drive_n_at[point(4, 1)] !== 10'b01_1111_1111)
            miss(MSB_TEST_STATE, $sformatf("conversion %0d: drive_p %b drive_n %b at 4.5", n,
                                           drive_p_at[point(4, 1)], drive_n_at[point(4, 1)]));

        for (p = point(4, 1); p <= point(14, 1); p++)
            if (drive_n_at[p] !== ~drive_p_at[p])
                miss(COMPLEMENT, $sformatf("conversion %0d: drive_p %b drive_n %b at point %0d", n,
                                           drive_p_at[p], drive_n_at[p], p));

        // Bit 14 - c is decided in cycle c: nothing moves on the rising edge,
        // and on the falling edge that bit takes the decision and the next
        // lower bit is set for its test.
        state = drive_p_at[point(4, 1)];
        for (int c = 5; c <= 14; c++) begin
            bit_index = 14 - c;
            if (drive_p_at[point(c, 0)] !== drive_p_at[point(c - 1, 1)])
                miss(FALLING_EDGE_DECISION, $sformatf("conversion %0d: drive_p moved on the rising edge %0d.0",
                                                      n, c));
            state[bit_index] = decision_at[point(c, 0)];
            if (bit_index > 0)
                state[bit_index - 1] = 1'b1;
            if (drive_p_at[point(c, 1)] !== state)
                miss(BIT_PER_CYCLE, $sformatf("conversion %0d at %0d.5: drive_p %b, %b expected", n, c,
                                              drive_p_at[point(c, 1)], state));
        end

        if (data_at[point(15, 0)] !== drive_p_at[point(14, 1)])
            miss(RESULT, $sformatf("conversion %0d: data %b at 15.0, result %b", n,
                                   data_at[point(15, 0)], drive_p_at[point(14, 1)]));
        for (p = point(15, 0); p < POINTS; p++)
            if (data_at[p] !== data_at[point(15, 0)])
                miss(RESULT, $sformatf("conversion %0d: data moved before 4.0", n));

        for (p = 0; p < POINTS; p++) begin
            logic expected;
            expected = p == point(15, 0) || p == point(15, 1);
            if (n == 0 && valid_at[p] !== expected)
                miss(FIRST_VALID_STROBED, $sformatf("valid %b at point %0d of the first conversion",
                                                    valid_at[p], p));
            else if (n > 0 && valid_at[p] !== expected)
                miss(VALID_STROBE, $sformatf("conversion %0d: valid %b at point %0d", n, valid_at[p], p));
        end
    endtask

    task automatic check_edges(int conversions);
        int counted [16];
        int whole;
        for (int c = 0; c < 16; c++) counted[c] = 0;
        for (int i = 0; i < edges; i++) begin
            whole = $rtoi(edge_phase[i] + 0.5) % 16;
            if (edge_phase[i] > 4.5 - 1e-4 && edge_phase[i] < 5.0 - 1e-4)
                miss(QUIET_HALF_CYCLE, $sformatf("compare rose at %0.3f", edge_phase[i]));
            else if ($abs(edge_phase[i] - $floor(edge_phase[i] + 0.5)) > 1e-4 || whole < 4 || whole > 14)
                miss(COMPARE_EDGES, $sformatf("compare rose at %0.3f", edge_phase[i]));
            else
                counted[whole]++;
        end

        // The first conversion's edge at 4.0 comes with the anchor, before
        // edges are recorded, so every later conversion must show one.
        if (counted[4] != conversions - 1)
            miss(PRIMING_EDGE, $sformatf("%0d compare edges at 4.0 in %0d conversions after the first",
                                         counted[4], conversions - 1));
        for (int c = 5; c <= 14; c++)
            if (counted[c] != conversions)
                miss(COMPARE_EDGES, $sformatf("%0d compare edges at %0d.0 in %0d conversions",
                                              counted[c], c, conversions));
        if (edges == MAX_EDGES)
            miss(COMPARE_EDGES, "too many compare edges to record");
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    int  codes [INPUTS];
    real balance;
    int  failures;
    int  found;

    initial begin
        vref        = VREF;
        vinp        = VCM;
        vinn        = VCM;
        trim        = 5'd0;
        trim_search = 1'b0;
        rst_n       = 1'b0;
        anchored    = 1'b0;
        balance     = 1.0;
        edges       = 0;
        for (int i = 0; i < SCHEDULE_CASES; i++) begin
            case_errors[i] = 0;
            case_note[i]   = "";
        end
        for (int i = 0; i < INPUTS; i++) codes[i] = -1;

        // reset over two cycles, released between edges
        #(2 * PERIOD + PERIOD / 4);
        if (dut.control.top !== 1'b0 || dut.control.sample !== 1'b0 || dut.control.boost !== 1'b0
            || dut.control.enable !== 1'b1 || dut.control.compare !== 1'b0 || valid !== 1'b0)
            miss(RESET_STATE, "top, sample or boost high, or drivers off, in reset");
        rst_n = 1'b1;

        // Top rises on the second rising edge after the release, once the
        // synchroniser has passed it.
        found = 0;
        for (int i = 0; i < 16 && !found; i++) begin
            @(posedge clk);
            #10.0;
            if (dut.control.top === 1'b1) begin
                found = 1;
                if (i != 1)
                    miss(RESET_STATE, $sformatf("top rose at edge %0d after the release, not 2", i + 1));
            end else if (dut.control.top !== 1'b0 || dut.control.sample !== 1'b0
                         || dut.control.enable !== 1'b1 || valid !== 1'b0) begin
                miss(RESET_STATE, $sformatf("left the reset state at edge %0d after the release", i + 1));
            end
        end

        // The sampling instant of the first conversion anchors the schedule.
        if (found) begin
            found = 0;
            for (int i = 0; i < 16 && !found; i++) begin
                @(posedge clk);
                #10.0;
                if (dut.control.top === 1'b0) begin
                    anchor   = $realtime - 10.0;
                    anchored = 1'b1;
                    found    = 1;
                    if (i != 4)
                        miss(RESET_STATE, $sformatf("top opened %0d cycles after it rose, not 5", i + 1));
                end else if (dut.control.top !== 1'b1 || dut.control.enable !== 1'b0
                             || valid !== 1'b0) begin
                    miss(RESET_STATE, $sformatf("left tracking at cycle %0d after top rose", i + 1));
                end
            end
        end

        if (!found) begin
            miss(RESET_STATE, "the top switch never opened");
            for (int i = 0; i < SCHEDULE_CASES; i++)
                if (i != RESET_STATE) miss(schedule_case'(i), "not reached");
        end else begin
            for (int n = 0; n < CONVERSIONS; n++) begin
                for (int p = 0; p < POINTS; p++) begin
                    #(anchor + (16.0 * n + 0.5 * p + 0.25) * PERIOD - $realtime);
                    record(p);

                    // next input, applied while the top plates track
                    if (p == point(15, 0) && n < INPUTS) begin
                        vinp = VCM + 0.5 * input_lsb[n] * LSB;
                        vinn = VCM - 0.5 * input_lsb[n] * LSB;
                    end
                end
                check_conversion(n);

                // shorted input in the first conversion: the MSB test state is balanced
                if (n == 0)
                    balance = top_p_at[point(4, 1)] - top_n_at[point(4, 1)];
                if (n == 0 && !($abs(balance) <= BALANCE_V))
                    miss(BALANCED_MSB, $sformatf("top plates %0.9f and %0.9f V",
                                                 top_p_at[point(4, 1)], top_n_at[point(4, 1)]));
                if (n > 0)
                    codes[n - 1] = data_at[point(15, 0)];
            end
            check_edges(CONVERSIONS);
        end

        // ---------------------------------------------------------------------
        // Report
        // ---------------------------------------------------------------------
        failures = 0;
        for (int i = 0; i < SCHEDULE_CASES; i++) begin
            string detail;
            detail = "";
            if (case_errors[i] > 0) begin
                failures++;
                detail = $sformatf("  %0d misses, first: %s", case_errors[i], case_note[i]);
            end
            if (i == BALANCED_MSB)
                detail = {detail, $sformatf("  top_p - top_n %0.3e V", balance)};
            $display("case %-26s %s%s", case_name[i], case_errors[i] > 0 ? "fail" : "pass", detail);
        end
        for (int i = 0; i < INPUTS; i++) begin
            real vin;
            int  expected;
            vin      = input_lsb[i] * LSB;
            expected = ideal_code(vin);
            if (codes[i] != expected) failures++;
            $display("case %-26s %s  vin %+0.6f V  code %0d  ideal %0d",
                     $sformatf("dc_%+0.1f_lsb", input_lsb[i]), codes[i] == expected ? "pass" : "fail",
                     vin, codes[i], expected);
        end
        $display("cases = %0d", SCHEDULE_CASES + INPUTS);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
