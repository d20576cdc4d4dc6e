// ----------------------------------------------------------------------------
// three_unknown.sv   reset test case with three output bits never reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rumflo_ctrl (
    input  logic       ref_ck,
    input  logic       rst_n,
    input  logic [2:0] code,
    output logic [3:0] held,
    output logic       flag
);

    // held[3:1] have no reset and only keep their own value
    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            held[0] <= 1'b0;
            flag    <= 1'b0;
        end else begin
            held[0] <= code[0];
            flag    <= 1'b1;
        end
    end

    always_ff @(posedge ref_ck)
        held[3:1] <= held[3:1];

endmodule
