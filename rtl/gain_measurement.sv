// ----------------------------------------------------------------------------
// gain_measurement.sv   oscillator gain and loop gains after band search
// ----------------------------------------------------------------------------
// The fine code is held at 16 and then at 48 in the searched band, and the
// errors of eight whole cycles are summed at each (S16 and S48, in 1/1536
// cycle). A = 8 N 1536 - S16 and B = 8 N 1536 - S48 are the sums of M over
// the same cycles, and D = B - A is the change of M for 32 LSB over eight
// cycles, so the secant gain is
//
//     Kdco Tref = D / 393216 cycles per LSB
//     kdco      = D / 96 in 1/4096 cycle per LSB
//
// The ring's period is close to linear in the fine code, so its frequency
// gain grows with the square of the frequency, and at the lock point, where
// M = N, the gain is the secant's times N^2 / (M16 M48). Left out, that
// factor moves the bandwidth by up to 20% across a band.
//
// The loop is Kdco Tref z^-(L+1) (Kp + Ki / (1 - z^-1)) with L = 4 and
// Kp = Ki / 2. Its closed-loop bandwidth is 1 MHz at Kdco Tref Ki = 0.049036,
// so in the gain registers' unit of 3/128 LSB per cycle of error
//
//     U  = floor(A B / 2^20)
//     ki = floor(5713 U / (N^2 D)), clamped to 1 to 1023
//     kp = floor((ki + 1) / 2)
//
// where 5713 is 0.049036 * 2^24 / 144. A D that is not positive leaves the
// gains as they were. The window sums S16, keeps it, and then takes S48 off
// the same sum, so it ends holding D. The products and the quotient come
// from the shared serial unit, one after another, and the unit's busy state
// is the wait for each.

`timescale 1ns / 1ps

module gain_measurement #(
    parameter int LATENCY = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               active,
    input  logic               settled,
    input  logic [2:0]         n_div,
    input  logic signed [20:0] sum,
    input  logic signed [20:0] saved,
    input  logic [4:0]         taken,
    input  logic               arithmetic_busy,
    input  logic               arithmetic_done,
    input  logic [43:0]        product,
    input  logic [11:0]        quotient,
    output logic               window_add,
    output logic               window_negate,
    output logic               window_mark,
    output logic               window_clear,
    output logic               multiply,
    output logic               divide,
    output logic [25:0]        first,
    output logic [29:0]        second,
    output logic               load,
    output logic [5:0]         load_fine,
    output logic               done,
    output logic               gain_load,
    output logic [9:0]         gain_ki,
    output logic [9:0]         gain_kp,
    output logic [15:0]        kdco
);

    localparam int SAMPLES    = 8;
    localparam int CYCLE      = 1536;
    localparam int SCALE_KI   = 5713;
    localparam int SCALE_KDCO = 683;
    localparam int LOW_CODE   = 16;
    localparam int HIGH_CODE  = 48;

    typedef enum logic [2:0] {
        LOW     = 3'd0,
        HIGH    = 3'd1,
        KDCO    = 3'd2,
        PRODUCT = 3'd3,
        SCALE   = 3'd4,
        DIVIDE  = 3'd5,
        FINISH  = 3'd6
    } phase_t;

    // The attribute keeps the phase binary, because Yosys would otherwise
    // recode it one-hot in twice the flip-flops.
    (* fsm_encoding = "none" *) phase_t phase;

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------

    logic sample;
    logic last;

    assign sample = active && (phase == LOW || phase == HIGH) && settled;
    assign last   = sample && taken == 5'(SAMPLES - 1);

    assign window_add    = sample && !(last && phase == LOW);
    assign window_negate = phase == HIGH;
    assign window_mark   = last && phase == LOW;
    assign window_clear  = start;

    assign load      = start || (last && phase == LOW);
    assign load_fine = start ? 6'(LOW_CODE) : 6'(HIGH_CODE);

    // ------------------------------------------------------------------------
    // Operands
    // ------------------------------------------------------------------------
    // After the last sample the window's sum is D and its saved sum S16,
    // and both hold while the unit runs, so each phase offers its operands
    // until the next. The scale multiplies 5713 by the product's bits, so
    // that the unit's multiplicand is the constant and the product's bits
    // are taken on the start.

    logic signed [20:0] difference;
    logic signed [20:0] base;
    logic signed [20:0] ratio_low;
    logic signed [20:0] ratio_high;
    logic [17:0]        low_held;
    logic [17:0]        high_held;
    logic [19:0]        difference_size;
    logic [5:0]         n_squared;
    logic [25:0]        denominator;

    assign difference      = sum;
    assign base            = 21'(n_div) * 21'(SAMPLES * CYCLE);
    assign ratio_low       = base - saved;
    assign ratio_high      = ratio_low + difference;
    assign low_held        = ratio_low < 0 ? '0 : 18'(ratio_low);
    assign high_held       = ratio_high < 0 ? '0 : 18'(ratio_high);
    assign difference_size = difference < 0 ? 20'(-difference) : 20'(difference);
    assign n_squared       = 6'(n_div) * 6'(n_div);
    assign denominator     = 26'(difference_size) * 26'(n_squared);

    always_comb begin
        first  = '0;
        second = '0;
        case (phase)
            KDCO: begin
                first  = 26'(difference_size);
                second = 30'(SCALE_KDCO);
            end
            PRODUCT: begin
                first  = 26'(low_held);
                second = 30'(high_held);
            end
            SCALE: begin
                first  = 26'(SCALE_KI);
                second = 30'(product[35:20]);
            end
            DIVIDE: begin
                first  = denominator;
                second = product[29:0];
            end
            default: ;
        endcase
    end

    assign multiply = active && !arithmetic_busy
                   && (phase == KDCO || phase == PRODUCT || phase == SCALE);
    assign divide   = active && !arithmetic_busy && phase == DIVIDE;

    // ------------------------------------------------------------------------
    // Gains
    // ------------------------------------------------------------------------
    // The gains are offered on the cycle in which the quotient is ready, and
    // the gain registers take them on its edge. kdco is at most D / 96 for
    // a D of 20 bits, 10927, so 15 bits hold it with its sign.

    logic [13:0] kdco_size;
    logic [14:0] kdco_held;

    assign kdco_size = 14'(product[33:16]);
    assign kdco      = {kdco_held[14], kdco_held};
    assign gain_load = active && phase == DIVIDE && arithmetic_done;
    assign gain_ki   = quotient == '0 ? 10'd1
                     : quotient > 12'd1023 ? 10'd1023
                     : 10'(quotient);
    assign gain_kp   = 10'((11'(gain_ki) + 11'd1) >> 1);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Each arithmetic phase starts the unit once and waits for its result.
    // kdco rounds towards zero. done is the first cycle in FINISH, which
    // ends the gain state.

    assign done = active && phase == FINISH;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= LOW;
            kdco_held <= '0;
        end else if (start) begin
            phase <= LOW;
        end else if (active) begin
            case (phase)
                LOW:
                    if (last)
                        phase <= HIGH;
                HIGH:
                    if (last)
                        phase <= KDCO;
                KDCO:
                    if (arithmetic_done) begin
                        kdco_held <= difference < 0 ? -(15'(kdco_size)) : 15'(kdco_size);
                        phase     <= PRODUCT;
                        if (difference <= 0)
                            phase <= FINISH;
                    end
                PRODUCT:
                    if (arithmetic_done)
                        phase <= SCALE;
                SCALE:
                    if (arithmetic_done)
                        phase <= DIVIDE;
                DIVIDE:
                    if (arithmetic_done)
                        phase <= FINISH;
                default: ;
            endcase
        end
    end

endmodule
