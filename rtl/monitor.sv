// ----------------------------------------------------------------------------
// monitor.sv   smallest and largest per-cycle error since the clear
// ----------------------------------------------------------------------------
// The per-cycle error is taken in lock, frozen cycles included. Both
// registers read zero until the first error after a clear.

`timescale 1ns / 1ps

module monitor (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               active,
    input  logic signed [15:0] error,
    output logic signed [15:0] minimum,
    output logic signed [15:0] maximum
);

    logic seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen    <= 1'b0;
            minimum <= '0;
            maximum <= '0;
        end else if (clear) begin
            seen    <= 1'b0;
            minimum <= '0;
            maximum <= '0;
        end else if (active) begin
            seen <= 1'b1;
            if (!seen || error < minimum)
                minimum <= error;
            if (!seen || error > maximum)
                maximum <= error;
        end
    end

endmodule
