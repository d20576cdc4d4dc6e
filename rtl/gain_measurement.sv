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
// from the shared serial unit, one after another.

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
    input  logic [5:0]         taken,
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

    phase_t phase;
    logic   waiting;

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------

    logic sample;
    logic last;

    assign sample = active && (phase == LOW || phase == HIGH) && settled;
    assign last   = sample && taken == 6'(SAMPLES - 1);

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
    // and both hold while the unit runs.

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
        multiply = 1'b0;
        divide   = 1'b0;
        first    = '0;
        second   = '0;
        if (active && !waiting) begin
            case (phase)
                KDCO: begin
                    multiply = 1'b1;
                    first    = 26'(difference_size);
                    second   = 30'(SCALE_KDCO);
                end
                PRODUCT: begin
                    multiply = 1'b1;
                    first    = 26'(low_held);
                    second   = 30'(high_held);
                end
                SCALE: begin
                    multiply = 1'b1;
                    first    = 26'(product[35:20]);
                    second   = 30'(SCALE_KI);
                end
                DIVIDE: begin
                    divide = 1'b1;
                    first  = denominator;
                    second = product[29:0];
                end
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Gains
    // ------------------------------------------------------------------------
    // The gains are offered on the cycle in which the quotient is ready, and
    // the gain registers take them on its edge.

    logic [15:0] kdco_size;

    assign kdco_size = 16'(product[33:16]);
    assign gain_load = active && phase == DIVIDE && waiting && arithmetic_done;
    assign gain_ki   = quotient == '0 ? 10'd1
                     : quotient > 12'd1023 ? 10'd1023
                     : 10'(quotient);
    assign gain_kp   = 10'((11'(gain_ki) + 11'd1) >> 1);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Each arithmetic phase starts the unit once and waits for its result.
    // kdco rounds towards zero.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= LOW;
            waiting   <= 1'b0;
            done      <= 1'b0;
            kdco      <= '0;
        end else begin
            done      <= 1'b0;
            if (start) begin
                phase   <= LOW;
                waiting <= 1'b0;
            end else if (active) begin
                if (multiply || divide)
                    waiting <= 1'b1;
                case (phase)
                    LOW:
                        if (last)
                            phase <= HIGH;
                    HIGH:
                        if (last)
                            phase <= KDCO;
                    KDCO:
                        if (waiting && arithmetic_done) begin
                            waiting <= 1'b0;
                            kdco    <= difference < 0 ? -kdco_size : kdco_size;
                            phase   <= PRODUCT;
                            if (difference <= 0) begin
                                phase <= FINISH;
                                done  <= 1'b1;
                            end
                        end
                    PRODUCT:
                        if (waiting && arithmetic_done) begin
                            waiting <= 1'b0;
                            phase   <= SCALE;
                        end
                    SCALE:
                        if (waiting && arithmetic_done) begin
                            waiting <= 1'b0;
                            phase   <= DIVIDE;
                        end
                    DIVIDE:
                        if (waiting && arithmetic_done) begin
                            waiting <= 1'b0;
                            phase   <= FINISH;
                            done    <= 1'b1;
                        end
                    default: ;
                endcase
            end
        end
    end

endmodule
