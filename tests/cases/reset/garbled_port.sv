// ----------------------------------------------------------------------------
// garbled_port.sv   reset test case whose port list cannot be read
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rumflo_ctrl (
    input  logic       ref_ck,
    input  logic       rst_n,
    output reg  [3:0]  value, spare
);

endmodule
