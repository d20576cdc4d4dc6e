// ----------------------------------------------------------------------------
// error_window.sv   error sums shared by search, gain, calibration, lock
// ----------------------------------------------------------------------------
// Band search, gain measurement, the band step and the lock detector each
// sum the per-cycle error over a window, and never two at once, so they
// share one sum, one sample count and one saved sum. total is the sum with
// the present error taken in, added or subtracted as negate asks, which is
// what gain measurement and the band step take. Of the operations, save
// keeps the registered sum and clears it, mark keeps summing into a new
// window and saves the total, and swap saves the total and restarts from
// the value saved before.
//
// taken counts to 31. The calibration's last band step setting takes a
// 32nd error into the sum, and no count is read after it until the window
// is cleared.
//
// From its start to its last LUT write the calibration keeps part of its
// histogram in these registers. bank reads sum, saved and taken as one
// word, and bank_load writes bank_next into them. A clear takes priority
// over the bank, because a write of N in calibration restarts band search
// on an edge on which the calibration may still load the bank, and the
// search must start from a clean window.

`timescale 1ns / 1ps

module error_window (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               add,
    input  logic               negate,
    input  logic               save,
    input  logic               mark,
    input  logic               swap,
    input  logic signed [15:0] error,
    input  logic               bank_load,
    input  logic [46:0]        bank_next,
    output logic signed [20:0] sum,
    output logic signed [20:0] total,
    output logic signed [20:0] saved,
    output logic [4:0]         taken,
    output logic [46:0]        bank
);

    assign total = negate ? sum - 21'(error) : sum + 21'(error);
    assign bank  = {taken, saved, sum};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum   <= '0;
            saved <= '0;
            taken <= '0;
        end else if (bank_load && !clear) begin
            {taken, saved, sum} <= bank_next;
        end else if (swap) begin
            sum   <= saved;
            saved <= total;
            taken <= '0;
        end else if (mark) begin
            sum   <= total;
            saved <= total;
            taken <= '0;
        end else if (save) begin
            sum   <= '0;
            saved <= sum;
            taken <= '0;
        end else if (clear) begin
            sum   <= '0;
            taken <= '0;
        end else if (add) begin
            sum   <= total;
            taken <= taken + 5'd1;
        end
    end

endmodule
