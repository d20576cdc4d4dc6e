// ----------------------------------------------------------------------------
// frequency_detector.sv   per-cycle frequency error and its history
// ----------------------------------------------------------------------------
// The error is N - M in units of 1/1536 cycle, where M is the phase advance
// over one reference cycle. The counts are subtracted modulo 16 and the
// fractions plainly, so M runs from -1.5 to 17.5 cycles without a wrap of
// its own. It equals the advance modulo 16 cycles for every ring from 1.5
// to 14.5 cycles a reference cycle, and the ring's whole range is 1.9 to
// 13.1. A stopped ring reads an advance near zero, not near 16 cycles.
//
// The phase is registered one edge after the falling-edge capture, as the
// count, the coarse code and the fine code, and the error one edge after
// that, so the error of a measurement is ready two edges after it. The
// fraction of a cycle, (coarse + 1) * 256 less the LUT's residue of the fine
// code, runs from -767 to 1536 and is formed in the error's cycle, where both
// phases read the LUT as it stands. The history keeps the three errors before it, saturated
// to 12 bits, for the four-cycle rule and the monitor. The registered fine
// code is also the calibration's sample of it.

`timescale 1ns / 1ps

module frequency_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [3:0]         count,
    input  logic [2:0]         coarse,
    input  logic [3:0]         code,
    input  logic [89:0]        lut,
    input  logic [2:0]         n_div,
    output logic [3:0]         code_now,
    output logic signed [15:0] error,
    output logic [2:0][11:0]   history
);

    localparam int CYCLE = 1536;
    localparam int STEP  = 256;

    logic [3:0]         count_now;
    logic [3:0]         count_last;
    logic [2:0]         coarse_now;
    logic [2:0]         coarse_last;
    logic [3:0]         code_last;

    // ------------------------------------------------------------------------
    // Fractions
    // ------------------------------------------------------------------------

    logic [9:0]         residue_now;
    logic [9:0]         residue_last;
    logic signed [11:0] fraction_now;
    logic signed [11:0] fraction_last;

    assign residue_now   = lut[10 * code_now +: 10];
    assign residue_last  = lut[10 * code_last +: 10];
    assign fraction_now  = 12'((13'(coarse_now) + 13'd1) * 13'(STEP) - 13'(residue_now));
    assign fraction_last = 12'((13'(coarse_last) + 13'd1) * 13'(STEP) - 13'(residue_last));

    // ------------------------------------------------------------------------
    // Error
    // ------------------------------------------------------------------------

    logic [3:0]         whole;
    logic signed [4:0]  cycles;
    logic signed [15:0] error_next;

    assign whole      = count_now - count_last;
    assign cycles     = 5'(n_div) - 5'(whole);
    assign error_next = 16'(cycles) * 16'(CYCLE) - 16'(fraction_now) + 16'(fraction_last);

    // ------------------------------------------------------------------------
    // Saturation for the history
    // ------------------------------------------------------------------------
    // An error beyond 2047 units is over four times the per-cycle threshold,
    // so the freeze that it starts holds the code while it is in the window.

    logic signed [11:0] error_held;

    assign error_held = error >  16'sd2047 ? 12'sd2047
                      : error < -16'sd2047 ? -12'sd2047
                      :                      12'(error);

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_now     <= '0;
            count_last    <= '0;
            coarse_now    <= '0;
            coarse_last   <= '0;
            code_now      <= '0;
            code_last     <= '0;
            error         <= '0;
            for (int i = 0; i < 3; i++)
                history[i] <= '0;
        end else begin
            count_now     <= count;
            count_last    <= count_now;
            coarse_now    <= coarse;
            coarse_last   <= coarse_now;
            code_now      <= code;
            code_last     <= code_now;
            error         <= error_next;
            history[0]    <= error_held;
            history[1]    <= history[0];
            history[2]    <= history[1];
        end
    end

endmodule
