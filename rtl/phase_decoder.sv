// ----------------------------------------------------------------------------
// phase_decoder.sv   ring phase from the coarse, count and fine codes
// ----------------------------------------------------------------------------
// The phase is a whole count of ring cycles (mod 16), the coarse code and
// the fine-line code, the number of taps passed. The decoder runs in the
// half cycle after the falling-edge capture, so it stops short of the LUT,
// which the frequency detector reads after the edge.

`timescale 1ns / 1ps

module phase_decoder (
    input  logic [5:0]         p,
    input  logic [3:0]         q,
    input  logic [7:0]         t,
    output logic [3:0]         count,
    output logic [2:0]         coarse,
    output logic [3:0]         code,
    output logic               valid
);

    // ------------------------------------------------------------------------
    // Coarse code
    // ------------------------------------------------------------------------
    // A p that is not one circular run of ones decodes by its lowest run end.

    logic [5:0] run_end;
    logic       coarse_valid;

    always_comb begin
        for (int i = 0; i < 6; i++)
            run_end[i] = p[i] & ~p[(i + 1) % 6];
        coarse = 3'd0;
        for (int i = 5; i >= 0; i--)
            if (run_end[i])
                coarse = 3'(i);
        coarse_valid = 1'b0;
        for (int c = 0; c < 6; c++)
            if (p == 6'((6'b000111 << c) | (6'b000111 >> (6 - c))))
                coarse_valid = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Fine code
    // ------------------------------------------------------------------------

    always_comb begin
        code = '0;
        for (int k = 0; k < 8; k++)
            code = code + 4'(t[k]);
    end

    assign valid   = coarse_valid && (t & (t + 8'd1)) == 8'd0;

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------
    // The counter is captured after the next n0 rise unless the first edge
    // after the reference is e1, so q holds one rise too many for every
    // coarse code but 0.

    assign count = q - 4'(coarse != 3'd0);

endmodule
