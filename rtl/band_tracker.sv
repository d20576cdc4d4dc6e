// ----------------------------------------------------------------------------
// band_tracker.sv   band step in lock when the fine code nears an end
// ----------------------------------------------------------------------------
// A fine code within 4 LSB of either end for 16 cycles in lock, not frozen,
// steps the band towards the drift, and the loop filter shifts the fine code
// by the measured band step in the same cycle. The droop rules then ignore
// the loop's own step for L + 1 cycles, up to and including the error of the
// cycle in which the codes switched. One count serves both ends, because the
// code cannot reach one end while it counts at the other, and the ignored
// cycles as well: a step sets it to -(L + 1), and the rules ignore while it
// is below zero, when no end can be counted.

`timescale 1ns / 1ps

module band_tracker #(
    parameter int LATENCY = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               active,
    input  logic               frozen,
    input  logic [2:0]         band,
    input  logic [5:0]         fine,
    input  logic signed [15:0] band_step,
    output logic               track_up,
    output logic               track_down,
    output logic               ignore
);

    localparam int CYCLES = 16;
    localparam int MARGIN = 4;

    // The count's ends are typed, because Yosys reads a size cast of an
    // integer constant as unsigned.
    localparam logic signed [4:0] NEAR_LAST = CYCLES - 1;
    localparam logic signed [4:0] IGNORED   = -(LATENCY + 1);

    logic signed [4:0] count;
    logic              low;
    logic              high;
    logic              allowed;
    logic              counting;
    logic              tracker_ck;

    assign low      = fine <= 6'(MARGIN);
    assign high     = fine >= 6'(63 - MARGIN);
    assign allowed  = active && !frozen && !ignore && band_step > 0;
    assign counting = allowed && (low || high);

    assign track_up   = allowed && high && count == NEAR_LAST && band != 3'd7;
    assign track_down = allowed && low && count == NEAR_LAST && band != 3'd0;
    assign ignore     = count < 0;

    // The count is clocked only while it can move.
    clock_gate gate (
        .clk       (clk),
        .enable    (counting || count != '0),
        .gated_clk (tracker_ck)
    );

    always_ff @(posedge tracker_ck or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (track_up || track_down)
            count <= IGNORED;
        else if (ignore)
            count <= count + 5'sd1;
        else
            count <= counting && count != NEAR_LAST ? count + 5'sd1 : '0;
    end

endmodule
