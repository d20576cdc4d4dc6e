// ----------------------------------------------------------------------------
// fine_lut.sv   residue of each fine-line code, writable
// ----------------------------------------------------------------------------
// Entry m is the residue for m taps passed, in 1/256 of a coarse step. The
// reset value assumes a line of 2.5 coarse steps with equal taps, so entry m
// is the middle of bin m, 80 * m + 40. The entries are clocked only on a
// write.

`timescale 1ns / 1ps

module fine_lut (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [9:0]  data,
    output logic [89:0] entries
);

    localparam int ENTRIES = 9;

    logic       lut_ck;
    logic [9:0] entry [ENTRIES];

    clock_gate gate (
        .clk       (clk),
        .enable    (write),
        .gated_clk (lut_ck)
    );

    always_ff @(posedge lut_ck or negedge rst_n) begin
        if (!rst_n) begin
            for (int m = 0; m < ENTRIES; m++)
                entry[m] <= 10'(80 * m + 40);
        end else if (address < 4'(ENTRIES)) begin
            entry[address] <= data;
        end
    end

    always_comb
        for (int m = 0; m < ENTRIES; m++)
            entries[10 * m +: 10] = entry[m];

endmodule
