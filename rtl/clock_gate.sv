// ----------------------------------------------------------------------------
// clock_gate.sv   kit clock gate for registers that hold
// ----------------------------------------------------------------------------
// The kit's integrated gate latches enable while clk is low, so enable may
// change anywhere in the cycle before the edge it opens. Every simulator
// that compiles rtl/ takes the kit's own cell model for sg13g2_lgcp_1. The
// platform lists the cell as don't-use, which keeps the tools from inserting
// it but leaves this instance in place.

`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

endmodule
