// ----------------------------------------------------------------------------
// nyala_combiner.sv  1-1 MASH output combiner
// ----------------------------------------------------------------------------

module nyala_combiner (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              y1,
    input  logic              y2,
    output logic        [2:0] y,
    output logic              valid
);

    // y is a two's-complement code of -3, -1, +1 or +3. Both bits are
    // registered on the falling clk edge, which ends phase 1, where latch1
    // already holds y1[m] and latch2 still holds y2[m-1]. The code of the
    // pairs registered at edges m-1 and m is output at edge m+1, so the
    // first valid code follows the third falling edge after reset.

    logic              y1_registered, y1_previous;
    logic              y2_registered, y2_previous;
    logic        [1:0] pairs_seen;
    logic signed [2:0] y1_level, y2_level, y2_previous_level;
    logic signed [2:0] code;

    // registered pairs
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y1_registered <= 1'b0;
            y1_previous   <= 1'b0;
            y2_registered <= 1'b0;
            y2_previous   <= 1'b0;
            pairs_seen    <= 2'b00;
        end else begin
            y1_registered <= y1;
            y1_previous   <= y1_registered;
            y2_registered <= y2;
            y2_previous   <= y2_registered;
            pairs_seen    <= {pairs_seen[0], 1'b1};
        end
    end

    // y1r[m-1] - (y2r[m] - y2r[m-1]), logic 1 as +1
    assign y1_level          = y1_previous   ? 3'sd1 : -3'sd1;
    assign y2_level          = y2_registered ? 3'sd1 : -3'sd1;
    assign y2_previous_level = y2_previous   ? 3'sd1 : -3'sd1;
    assign code              = y1_level - y2_level + y2_previous_level;

    // output register
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y     <= 3'd0;
            valid <= 1'b0;
        end else begin
            y     <= pairs_seen[1] ? code : 3'd0;
            valid <= pairs_seen[1];
        end
    end

endmodule
