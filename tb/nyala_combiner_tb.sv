// ----------------------------------------------------------------------------
// nyala_combiner_tb.sv  self-checking and reset bench of the combiner
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module nyala_combiner_tb;

    localparam real PERIOD      = 976.5625;
    localparam real HALF        = PERIOD / 2.0;
    localparam real LATCH_DELAY = 5.0;
    localparam int  MAX_ROWS    = 65536;
    localparam int  MAX_REPORTS = 10;
    localparam int  RUN_EDGES   = 40;

    logic              clk   = 1'b0;
    logic              rst_n = 1'b0;
    logic              y1    = 1'b0;
    logic              y2    = 1'b0;
    logic signed [2:0] y;
    logic              valid;

    nyala_combiner dut (
        .clk   (clk),
        .rst_n (rst_n),
        .y1    (y1),
        .y2    (y2),
        .y     (y),
        .valid (valid)
    );

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Case rows and counters
    // ------------------------------------------------------------------------

    logic              row_y1   [MAX_ROWS];
    logic              row_y2   [MAX_ROWS];
    int                row_code [MAX_ROWS];
    int                rows = 0;
    bit                use_rows = 0;

    logic              seen_y1 [MAX_ROWS];
    logic              seen_y2 [MAX_ROWS];
    int                edges = 0;

    bit                checking = 0;
    int                checked = 0;
    int                failures = 0;
    int                unknown_outputs = 0;

    function automatic int level(input logic bit_value);
        return bit_value ? 1 : -1;
    endfunction

    task automatic fail(input string text);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("mismatch: %s at %0t ps", text, $time);
    endtask

    task automatic read_rows(input string path);
        int    file, count, a, b, code, line_number;
        string line, rest;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "error: cannot open case file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            count = $sscanf(line, "%d %d %d %s", a, b, code, rest);
            if (count != 3 || $isunknown({a, b, code}) || a < 0 || a > 1 || b < 0 || b > 1)
                $fatal(1, "error: %s line %0d is not a row 'y1 y2 code'", path, line_number);
            if (rows == 0 ? code != 0 : (code < -3 || code > 3 || code % 2 == 0))
                $fatal(1, "error: %s line %0d has code %0d", path, line_number, code);
            if (rows == MAX_ROWS)
                $fatal(1, "error: %s has more than %0d rows", path, MAX_ROWS);
            row_y1[rows]   = a[0];
            row_y2[rows]   = b[0];
            row_code[rows] = code;
            rows++;
        end
        $fclose(file);
        if (rows < 2)
            $fatal(1, "error: %s has %0d rows", path, rows);
    endtask

    // ------------------------------------------------------------------------
    // Monitor and checker
    // ------------------------------------------------------------------------

    // pairs as the combiner registers them
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges = 0;
        end else if (edges < MAX_ROWS) begin
            seen_y1[edges] = y1;
            seen_y2[edges] = y2;
            if (use_rows && edges < rows && (y1 !== row_y1[edges] || y2 !== row_y2[edges]))
                fail($sformatf("pins held %b%b at edge %0d, row is %b%b",
                               y1, y2, edges, row_y1[edges], row_y2[edges]));
            edges++;
        end
    end

    // outputs sampled mid-cycle, after the falling edge that set them
    always @(posedge clk) begin
        int expected;
        if (checking) begin
            for (int i = 0; i < 3; i++)
                if (y[i] !== 1'b0 && y[i] !== 1'b1)
                    unknown_outputs++;
            if (valid !== 1'b0 && valid !== 1'b1)
                unknown_outputs++;

            if (!rst_n || edges < 3) begin
                if (valid !== 1'b0 || y !== 3'sd0)
                    fail($sformatf("valid = %b, y = %0d before the third edge", valid, y));
            end else begin
                expected = level(seen_y1[edges - 3]) - level(seen_y2[edges - 2])
                         + level(seen_y2[edges - 3]);
                if (use_rows)
                    expected = row_code[edges - 2];
                checked++;
                if (valid !== 1'b1 || y !== 3'(expected))
                    fail($sformatf("valid = %b, y = %0d, expected %0d from edges %0d and %0d",
                                   valid, y, expected, edges - 3, edges - 2));
            end
        end
    end

    // ------------------------------------------------------------------------
    // Case file run
    // ------------------------------------------------------------------------

    task automatic run_case(input string path);
        read_rows(path);
        use_rows = 1;

        rst_n = 1'b0;
        @(negedge clk);
        #(LATCH_DELAY) y2 = row_y2[0];
        @(posedge clk);
        #(LATCH_DELAY) y1 = row_y1[0];
        checking = 1;
        #(100.0) rst_n = 1'b1;

        for (int k = 0; k < rows; k++) begin
            @(negedge clk);
            #(LATCH_DELAY) if (k + 1 < rows) y2 = row_y2[k + 1];
            @(posedge clk);
            #(LATCH_DELAY) if (k + 1 < rows) y1 = row_y1[k + 1];
        end
        @(negedge clk);
        @(posedge clk);
        #(1.0) checking = 0;

        $display("rows = %0d", rows);
    endtask

    // ------------------------------------------------------------------------
    // Reset run
    // ------------------------------------------------------------------------

    int seed = 1;

    task automatic drive_random(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            #(LATCH_DELAY) y2 = $random(seed);
            @(posedge clk);
            #(LATCH_DELAY) y1 = $random(seed);
        end
    endtask

    // Resets are asserted and released at odd offsets into either phase,
    // never near a falling edge, and the inputs keep toggling meanwhile.
    task automatic run_reset();
        rst_n = 1'b1;
        drive_random(6);

        #(300.0) rst_n = 1'b0;
        checking = 1;
        drive_random(3);
        #(137.0) rst_n = 1'b1;
        drive_random(RUN_EDGES);

        @(posedge clk);
        #(211.0) rst_n = 1'b0;
        drive_random(2);
        @(negedge clk);
        #(61.0) rst_n = 1'b1;
        drive_random(RUN_EDGES);

        @(negedge clk);
        #(420.0) rst_n = 1'b0;
        #(20.0) rst_n = 1'b1;
        drive_random(RUN_EDGES);
        @(posedge clk);
        #(1.0) checking = 0;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        string path;
        void'($value$plusargs("seed=%d", seed));
        if ($value$plusargs("cases=%s", path)) begin
            $display("case = %s", path);
            run_case(path);
        end else if ($test$plusargs("reset")) begin
            $display("case = reset");
            run_reset();
        end else begin
            $fatal(1, "error: give +cases=FILE or +reset");
        end
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("done");
        $finish(0);
    end

endmodule
