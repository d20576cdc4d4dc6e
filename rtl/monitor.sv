// ----------------------------------------------------------------------------
// monitor.sv   smallest and largest per-cycle error since the clear
// ----------------------------------------------------------------------------
// The per-cycle error is taken in lock, frozen cycles included, from the
// history, where it is held within 2047 units (1.33 cycles). Both registers
// read zero until the first error after a clear, and are clocked only when
// one of them moves. A clear sets the largest to -2048, which no held error
// reaches, so that value marks a monitor with no error yet.

`timescale 1ns / 1ps

module monitor (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               active,
    input  logic signed [11:0] error,
    output logic signed [15:0] minimum,
    output logic signed [15:0] maximum
);

    localparam logic signed [11:0] UNSEEN = -2048;

    logic signed [11:0] lowest;
    logic signed [11:0] highest;
    logic               seen;
    logic               lower;
    logic               higher;
    logic               monitor_ck;

    assign seen   = highest != UNSEEN;
    assign lower  = active && (!seen || error < lowest);
    assign higher = active && (!seen || error > highest);

    clock_gate gate (
        .clk       (clk),
        .enable    (clear || lower || higher),
        .gated_clk (monitor_ck)
    );

    always_ff @(posedge monitor_ck or negedge rst_n) begin
        if (!rst_n) begin
            lowest  <= '0;
            highest <= UNSEEN;
        end else if (clear) begin
            lowest  <= '0;
            highest <= UNSEEN;
        end else begin
            if (lower)
                lowest <= error;
            if (higher)
                highest <= error;
        end
    end

    assign minimum = 16'(lowest);
    assign maximum = seen ? 16'(highest) : 16'sd0;

endmodule
