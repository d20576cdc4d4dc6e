// ----------------------------------------------------------------------------
// lock_detector.sv   mean error over sixteen cycles below 0.5 % of N
// ----------------------------------------------------------------------------
// Sixteen fresh errors are summed in the shared window, and the full sum is
// judged on the next edge and dumped, so a window that misses starts the
// next one clean. The judgement is registered, which keeps the sum's
// magnitude and compare off the sequencer's paths, and the error of the
// cycle that carries it is left out, so the window is clean on entering
// lock.

`timescale 1ns / 1ps

module lock_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               count,
    input  logic [2:0]         n_div,
    input  logic signed [20:0] sum,
    input  logic [4:0]         taken,
    output logic               window_add,
    output logic               window_clear,
    output logic               settled
);

    localparam int WINDOW = 16;

    logic        full;
    logic [20:0] sum_size;
    logic        within_limit;

    // ------------------------------------------------------------------------
    // Threshold
    // ------------------------------------------------------------------------
    // |sum16| / 16 < 7.68 N, tested as 25 |sum16| < 3072 N.

    assign full     = count && taken == 5'(WINDOW);
    assign sum_size = sum < 0 ? 21'(-sum) : 21'(sum);
    assign within_limit    = 26'(sum_size) * 26'd25 < 26'(n_div) * 26'd3072;

    assign window_add   = count && !full && !settled;
    assign window_clear = clear || full;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            settled <= 1'b0;
        else
            settled <= full && within_limit;
    end

endmodule
