// =============================================================================
// model_tb.sv   converts a list of inputs on the pon-trim model
// =============================================================================
`timescale 1ns/1ps

module model_tb;

    localparam real    HALF_PERIOD = 31.25;   // ns, 16 MHz
    localparam integer MAX_INPUTS  = 1 << 17;

    real        vinp;
    real        vinn;
    real        vref;
    real        vcm;
    logic       clk;
    logic       rst_n;
    logic [4:0] trim;
    logic       trim_search;
    logic [9:0] data;
    logic       valid;

    real    inputs [0:MAX_INPUTS-1];
    integer count;
    integer written;
    integer applied;
    integer codes_file;

    pon_trim_model dut (
        .vinp        (vinp),
        .vinn        (vinn),
        .vref        (vref),
        .clk         (clk),
        .rst_n       (rst_n),
        .trim        (trim),
        .trim_search (trim_search),
        .data        (data),
        .valid       (valid)
    );

    // -------------------------------------------------------------------------
    // Inputs and settings
    // -------------------------------------------------------------------------
    task automatic read_inputs(input string path);
        integer fd;
        integer status;
        real    value;
        string  text;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_tb: cannot open inputs %s", path);
        count = 0;
        while (!$feof(fd)) begin
            status = $fgets(text, fd);
            if (status > 0 && text != "\n") begin
                if ($sscanf(text, "%f", value) != 1)
                    $fatal(1, "model_tb: unreadable input line %0d: %s", count + 1, text);
                if (count == MAX_INPUTS)
                    $fatal(1, "model_tb: more than %0d inputs", MAX_INPUTS);
                inputs[count] = value;
                count = count + 1;
            end
        end
        $fclose(fd);
        if (count == 0)
            $fatal(1, "model_tb: no inputs in %s", path);
    endtask

    task automatic apply(input integer index);
        vinp = vcm + 0.5 * inputs[index];
        vinn = vcm - 0.5 * inputs[index];
    endtask

    initial begin
        string  inputs_path;
        string  codes_path;
        integer code;
        integer flag;

        if (!$value$plusargs("inputs=%s", inputs_path))
            $fatal(1, "model_tb: +inputs=FILE is missing");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_tb: +codes=FILE is missing");
        if (!$value$plusargs("trim=%d", code))
            code = 0;
        if (code < 0 || code > 31)
            $fatal(1, "model_tb: trim code %0d is not 0 to 31", code);
        if (!$value$plusargs("search=%d", flag))
            flag = 0;
        if (!$value$plusargs("vref=%f", vref))
            vref = 1.2;
        if (!$value$plusargs("vcm=%f", vcm))
            vcm = 0.6;
        trim        = code[4:0];
        trim_search = flag != 0;

        read_inputs(inputs_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model_tb: cannot write %s", codes_path);

        written = 0;
        applied = 0;
        apply(0);
        clk   = 1'b0;
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Clock, bounded by the number of conversions
    // -------------------------------------------------------------------------
    initial begin
        #1;
        repeat (2 * 16 * (count + 3) + 16) #(HALF_PERIOD) clk = ~clk;
        $fatal(1, "model_tb: %0d of %0d codes after %0d conversions", written, count, count + 3);
    end

    // Conversion k holds input k: the next input is applied once the gates
    // of a conversion have opened, so it is sampled by the next one. Reset
    // enables the drivers as well, and that edge is not counted.
    always @(posedge dut.enable)
        if (rst_n) begin
            applied = applied + 1;
            if (applied < count)
                apply(applied);
        end

    // -------------------------------------------------------------------------
    // Codes
    // -------------------------------------------------------------------------
    always @(negedge clk)
        if (valid) begin
            if ($isunknown(data))
                $fatal(1, "model_tb: unknown code at conversion %0d", written + 1);
            $fdisplay(codes_file, "%0d", data);
            written = written + 1;
            if (written == count) begin
                $fclose(codes_file);
                $finish;
            end
        end

endmodule
