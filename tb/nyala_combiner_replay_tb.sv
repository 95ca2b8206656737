// ----------------------------------------------------------------------------
// nyala_combiner_replay_tb.sv  combiner on recorded clk, y1 and y2 edges
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module nyala_combiner_replay_tb;

    localparam int CLK   = 0;
    localparam int Y1    = 1;
    localparam int Y2    = 2;
    localparam int RST_N = 3;

    logic       clk   = 1'bx;
    logic       rst_n = 1'bx;
    logic       y1    = 1'bx;
    logic       y2    = 1'bx;
    logic [2:0] y;
    logic       valid;
    int         codes = 0;

    nyala_combiner dut (
        .clk   (clk),
        .rst_n (rst_n),
        .y1    (y1),
        .y2    (y2),
        .y     (y),
        .valid (valid)
    );

    // outputs 1 ps after each falling edge, once the output register has them
    int output_file = 0;

    always @(negedge clk) begin
        longint edge_time;
        edge_time = $time;
        if (rst_n === 1'b1) begin
            #1;
            $fdisplay(output_file, "%0d %b %0d", edge_time, valid, $signed(y));
            codes++;
        end
    end

    initial begin
        string  events_path, output_path, line, rest;
        int     file, line_number, count, signal, level;
        longint event_time, now;

        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("output=%s", output_path))
            $fatal(1, "error: give +events=FILE and +output=FILE");
        file = $fopen(events_path, "r");
        if (file == 0)
            $fatal(1, "error: cannot open %s", events_path);
        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "error: cannot write %s", output_path);

        now = 0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            count = $sscanf(line, "%d %d %d %s", event_time, signal, level, rest);
            if (count != 3 || $isunknown({event_time, signal, level})
                    || signal < CLK || signal > RST_N || level < 0 || level > 1)
                $fatal(1, "error: %s line %0d is not an event 'time_ps signal level'",
                       events_path, line_number);
            if (event_time < now)
                $fatal(1, "error: %s line %0d goes back in time", events_path, line_number);
            #(event_time - now);
            now = event_time;
            case (signal)
                CLK:     clk   = level[0];
                Y1:      y1    = level[0];
                Y2:      y2    = level[0];
                default: rst_n = level[0];
            endcase
        end
        $fclose(file);

        #1000;
        $fclose(output_file);
        $display("edges = %0d", codes);
        $display("done");
        $finish(0);
    end

endmodule
