// ----------------------------------------------------------------------------
// lock_detector.sv   mean error over sixteen cycles below 0.5 % of N
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lock_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               count,
    input  logic [2:0]         n_div,
    input  logic signed [19:0] sum16,
    output logic               settled
);

    localparam int WINDOW = 16;

    // ------------------------------------------------------------------------
    // Window fill
    // ------------------------------------------------------------------------
    // seen counts the errors taken since clear, before the current one, so the
    // window is full of fresh errors when it reaches 15.

    logic [3:0] seen;
    logic       full;

    assign full = seen == 4'(WINDOW - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            seen <= '0;
        else if (clear)
            seen <= '0;
        else if (count && !full)
            seen <= seen + 4'd1;
    end

    // ------------------------------------------------------------------------
    // Threshold
    // ------------------------------------------------------------------------
    // |sum16| / 16 < 7.68 N, tested as 25 |sum16| < 3072 N.

    logic [19:0] sum16_size;

    assign sum16_size = sum16 < 0 ? 20'(-sum16) : 20'(sum16);
    assign settled    = count && full
                     && 25'(sum16_size) * 25'd25 < 25'(n_div) * 25'd3072;

endmodule
