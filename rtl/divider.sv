// ----------------------------------------------------------------------------
// divider.sv   restoring divider, one quotient bit a cycle
// ----------------------------------------------------------------------------
// A quotient that does not fit saturates at all ones.

`timescale 1ns / 1ps

module divider #(
    parameter int NUMERATOR_BITS   = 26,
    parameter int DENOMINATOR_BITS = 20,
    parameter int QUOTIENT_BITS    = 12
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic                        start,
    input  logic [NUMERATOR_BITS-1:0]   numerator,
    input  logic [DENOMINATOR_BITS-1:0] denominator,
    output logic                        done,
    output logic [QUOTIENT_BITS-1:0]    quotient
);

    localparam int WIDE = NUMERATOR_BITS > DENOMINATOR_BITS + QUOTIENT_BITS
                        ? NUMERATOR_BITS : DENOMINATOR_BITS + QUOTIENT_BITS;
    localparam int COUNT_BITS = $clog2(QUOTIENT_BITS + 1);

    logic [WIDE-1:0]       remainder;
    logic [WIDE-1:0]       divisor;
    logic [COUNT_BITS-1:0] bits_left;
    logic                  busy;
    logic [WIDE-1:0]       shifted;

    assign shifted = WIDE'(denominator) << QUOTIENT_BITS;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            bits_left <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            quotient  <= '0;
        end else if (start) begin
            remainder <= WIDE'(numerator);
            divisor   <= shifted >> 1;
            bits_left <= COUNT_BITS'(QUOTIENT_BITS);
            busy      <= 1'b1;
            done      <= 1'b0;
            quotient  <= '0;
            if (denominator == '0 || WIDE'(numerator) >= shifted) begin
                busy     <= 1'b0;
                done     <= 1'b1;
                quotient <= '1;
            end
        end else if (busy) begin
            if (remainder >= divisor) begin
                remainder <= remainder - divisor;
                quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b1};
            end else begin
                quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b0};
            end
            divisor   <= divisor >> 1;
            bits_left <= bits_left - 1'b1;
            if (bits_left == COUNT_BITS'(1)) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end else begin
            done <= 1'b0;
        end
    end

endmodule
