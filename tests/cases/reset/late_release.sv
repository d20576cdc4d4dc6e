// ----------------------------------------------------------------------------
// late_release.sv   reset test case known only from the first clock edge
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rumflo_ctrl (
    input  logic       ref_ck,
    input  logic       rst_n,
    output logic [1:0] state,
    output logic       ready
);

    // ready is reset synchronously, so it is unknown until the first edge
    always_ff @(posedge ref_ck or negedge rst_n)
        if (!rst_n)
            state <= 2'd0;
        else
            state <= state + 2'd1;

    always_ff @(posedge ref_ck)
        ready <= rst_n;

endmodule
