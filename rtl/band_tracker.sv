// ----------------------------------------------------------------------------
// band_tracker.sv   band step in lock when the fine code nears an end
// ----------------------------------------------------------------------------
// A fine code within 4 LSB of either end for 16 cycles in lock, not frozen,
// steps the band towards the drift, and the loop filter shifts the fine code
// by the measured band step in the same cycle. The droop rules then ignore
// the loop's own step for L + 1 cycles, up to and including the error of the
// cycle in which the codes switched.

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

    logic [3:0] low_count;
    logic [3:0] high_count;
    logic [3:0] ignore_count;
    logic       low;
    logic       high;
    logic       allowed;

    assign low     = fine <= 6'(MARGIN);
    assign high    = fine >= 6'(63 - MARGIN);
    assign allowed = active && !frozen && !ignore && band_step > 0;

    assign track_up   = allowed && high && high_count == 4'(CYCLES - 1) && band != 3'd7;
    assign track_down = allowed && low && low_count == 4'(CYCLES - 1) && band != 3'd0;
    assign ignore     = ignore_count != '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_count    <= '0;
            high_count   <= '0;
            ignore_count <= '0;
        end else begin
            if (track_up || track_down)
                ignore_count <= 4'(IGNORE);
            else if (ignore_count != '0)
                ignore_count <= ignore_count - 4'd1;
            low_count  <= allowed && low && low_count != 4'(CYCLES - 1) ? low_count + 4'd1 : '0;
            high_count <= allowed && high && high_count != 4'(CYCLES - 1) ? high_count + 4'd1 : '0;
        end
    end

endmodule
