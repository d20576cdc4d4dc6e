// ----------------------------------------------------------------------------
// serial_arithmetic.sv   shift-and-add multiply and restoring divide
// ----------------------------------------------------------------------------
// One unit serves the gain measurement and the band step, which each run
// once per acquisition or calibration. A multiply takes one cycle for each
// of the 18 multiplier bits and gives the 44-bit product in {high, low}. A
// divide takes one cycle for each of the 12 quotient bits: the numerator's
// bits above the quotient's start as the remainder, so a numerator of 2^12
// denominators or more saturates the quotient at all ones, as does a zero
// denominator. Operands are unsigned.
//
// The multiplicand or divisor, first, is not copied. Every user holds it
// from the cycle that starts an operation to the cycle of done, from the
// error window's sums and N, which hold while the unit runs. second is
// taken on the start alone.
//
// While the unit is idle its registers also serve the LUT calibration as
// plain storage. bank reads steps, high and low as one word, and bank_load
// writes bank_next into them. The calibration loads the bank only while no
// operation runs, and every operation loads its own registers.

`timescale 1ns / 1ps

module serial_arithmetic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        multiply,
    input  logic        divide,
    input  logic [25:0] first,
    input  logic [29:0] second,
    input  logic        bank_load,
    input  logic [48:0] bank_next,
    output logic        busy,
    output logic        done,
    output logic [43:0] product,
    output logic [11:0] quotient,
    output logic [48:0] bank
);

    localparam int MULTIPLIER_BITS = 18;
    localparam int QUOTIENT_BITS   = 12;

    typedef enum logic [1:0] {
        IDLE     = 2'd0,
        MULTIPLY = 2'd1,
        DIVIDE   = 2'd2
    } mode_t;

    mode_t       mode;
    logic [4:0]  steps;
    logic [25:0] high;
    logic [17:0] low;

    // ------------------------------------------------------------------------
    // One step
    // ------------------------------------------------------------------------
    // Multiply: add the multiplicand where the low bit is set, then shift
    // {high, low} right. Divide: shift {high, low} left, and take the divisor
    // off where it fits, setting the quotient bit. The remainder and the
    // upper half of the partial product both stay below first, so high
    // needs no carry bit.

    logic [26:0] sum;
    logic [26:0] shifted;
    logic        fits;

    assign sum     = 27'(high) + (low[0] ? 27'(first) : 27'd0);
    assign shifted = {high, low[QUOTIENT_BITS - 1]};
    assign fits    = shifted >= 27'(first);

    assign busy     = mode != IDLE || done;
    assign product  = {high, low};
    assign quotient = low[QUOTIENT_BITS - 1:0];
    assign bank     = {steps, high, low};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode  <= IDLE;
            steps <= '0;
            high  <= '0;
            low   <= '0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (bank_load) begin
                {steps, high, low} <= bank_next;
            end else if (multiply) begin
                mode  <= MULTIPLY;
                steps <= 5'(MULTIPLIER_BITS);
                high  <= '0;
                low   <= second[MULTIPLIER_BITS - 1:0];
            end else if (divide) begin
                mode  <= DIVIDE;
                steps <= 5'(QUOTIENT_BITS);
                high  <= 26'(second >> QUOTIENT_BITS);
                low   <= 18'(second[QUOTIENT_BITS - 1:0]);
                if (first == '0 || (second >> QUOTIENT_BITS) >= 30'(first)) begin
                    mode <= IDLE;
                    low  <= '1;
                    done <= 1'b1;
                end
            end else if (mode == MULTIPLY) begin
                {high, low} <= {sum, low[MULTIPLIER_BITS - 1:1]};
                steps       <= steps - 5'd1;
            end else if (mode == DIVIDE) begin
                high  <= 26'(fits ? shifted - 27'(first) : shifted);
                low   <= {low[16:0], fits};
                steps <= steps - 5'd1;
            end
            if (mode != IDLE && steps == 5'd1) begin
                mode <= IDLE;
                done <= 1'b1;
            end
        end
    end

endmodule
