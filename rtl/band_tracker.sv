// ----------------------------------------------------------------------------
// band_tracker.sv   band step in lock when the fine code nears an end
// ----------------------------------------------------------------------------
// A fine code within 4 LSB of either end for 16 cycles in lock, not frozen,
// steps the band towards the drift, and the loop filter shifts the fine code
// by the measured band step in the same cycle. The droop rules then ignore
// the loop's own step for L + 1 cycles, up to and including the error of the
// cycle in which the codes switched. One count serves both ends, because the
// code cannot reach one end while it counts at the other.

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
    localparam int IGNORE = LATENCY + 1;

    logic [3:0] near_count;
    logic [2:0] ignore_count;
    logic       low;
    logic       high;
    logic       allowed;
    logic       counting;
    logic       tracker_ck;

    assign low      = fine <= 6'(MARGIN);
    assign high     = fine >= 6'(63 - MARGIN);
    assign allowed  = active && !frozen && !ignore && band_step > 0;
    assign counting = allowed && (low || high);

    assign track_up   = allowed && high && near_count == 4'(CYCLES - 1) && band != 3'd7;
    assign track_down = allowed && low && near_count == 4'(CYCLES - 1) && band != 3'd0;
    assign ignore     = ignore_count != '0;

    // The counts are clocked only while one of them can move.
    clock_gate gate (
        .clk       (clk),
        .enable    (counting || near_count != '0 || ignore),
        .gated_clk (tracker_ck)
    );

    always_ff @(posedge tracker_ck or negedge rst_n) begin
        if (!rst_n) begin
            near_count   <= '0;
            ignore_count <= '0;
        end else begin
            if (track_up || track_down)
                ignore_count <= 3'(IGNORE);
            else if (ignore_count != '0)
                ignore_count <= ignore_count - 3'd1;
            near_count <= counting && near_count != 4'(CYCLES - 1) ? near_count + 4'd1 : '0;
        end
    end

endmodule
