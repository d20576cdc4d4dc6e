// ----------------------------------------------------------------------------
// all_reset.sv   reset test case with every output reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rumflo_ctrl (
    input  logic        ref_ck,
    input  logic        rst_n,
    input  logic [15:0] data,
    output logic [15:0] copy
);

    always_ff @(posedge ref_ck or negedge rst_n)
        if (!rst_n)
            copy <= '0;
        else
            copy <= data;

endmodule
