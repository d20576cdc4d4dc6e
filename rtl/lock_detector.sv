// ----------------------------------------------------------------------------
// lock_detector.sv   mean error over sixteen cycles below 0.5 % of N
// ----------------------------------------------------------------------------
// Sixteen fresh errors are summed in the shared window, then judged and
// dumped, so a window that misses starts the next one clean.

`timescale 1ns / 1ps

module lock_detector (
    input  logic               clear,
    input  logic               count,
    input  logic [2:0]         n_div,
    input  logic signed [20:0] total,
    input  logic [5:0]         taken,
    output logic               window_add,
    output logic               window_clear,
    output logic               settled
);

    localparam int WINDOW = 16;

    logic        full;
    logic [20:0] total_size;

    // ------------------------------------------------------------------------
    // Threshold
    // ------------------------------------------------------------------------
    // |sum16| / 16 < 7.68 N, tested as 25 |sum16| < 3072 N.

    assign full       = count && taken == 6'(WINDOW - 1);
    assign total_size = total < 0 ? 21'(-total) : 21'(total);
    assign settled    = full && 26'(total_size) * 26'd25 < 26'(n_div) * 26'd3072;

    assign window_add   = count && !full;
    assign window_clear = clear || full;

endmodule
