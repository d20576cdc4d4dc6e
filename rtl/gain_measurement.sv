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
// gains as they were.

`timescale 1ns / 1ps

module gain_measurement #(
    parameter int LATENCY = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               active,
    input  logic [2:0]         n_div,
    input  logic signed [15:0] error_next,
    output logic               load,
    output logic [5:0]         load_fine,
    output logic               done,
    output logic               gain_load,
    output logic [9:0]         gain_ki,
    output logic [9:0]         gain_kp,
    output logic [15:0]        kdco
);

    localparam int SAMPLES   = 8;
    localparam int CYCLE     = 1536;
    localparam int SCALE_KI  = 5713;
    localparam int LOW_CODE  = 16;
    localparam int HIGH_CODE = 48;

    typedef enum logic [2:0] {
        LOW     = 3'd0,
        HIGH    = 3'd1,
        SCALE   = 3'd2,
        PRODUCT = 3'd3,
        PREPARE = 3'd4,
        DIVIDE  = 3'd5,
        FINISH  = 3'd6
    } phase_t;

    phase_t             phase;
    logic [2:0]         dwell;
    logic [3:0]         taken;
    logic signed [18:0] sum;
    logic signed [18:0] sum_low;
    logic signed [18:0] sum_high;
    logic               sample;
    logic               last;
    logic signed [18:0] total;

    assign sample = active && (phase == LOW || phase == HIGH)
                 && dwell >= 3'(LATENCY);
    assign last   = sample && taken == 4'(SAMPLES - 1);
    assign total  = sum + 19'(error_next);

    // ------------------------------------------------------------------------
    // Code requests
    // ------------------------------------------------------------------------

    assign load      = start || (last && phase == LOW);
    assign load_fine = start ? 6'(LOW_CODE) : 6'(HIGH_CODE);

    // ------------------------------------------------------------------------
    // Sums of M and their product
    // ------------------------------------------------------------------------

    logic signed [19:0] base;
    logic signed [19:0] ratio_low_next;
    logic signed [19:0] ratio_high_next;
    logic signed [19:0] difference_next;
    logic [17:0]        ratio_low;
    logic [17:0]        ratio_high;
    logic signed [19:0] difference;
    logic [15:0]        product;

    assign base            = 20'(n_div) * 20'(SAMPLES * CYCLE);
    assign ratio_low_next  = base - 20'(sum_low);
    assign ratio_high_next = base - 20'(sum_high);
    assign difference_next = 20'(sum_low) - 20'(sum_high);

    // ------------------------------------------------------------------------
    // Division
    // ------------------------------------------------------------------------

    logic        divide_start;
    logic        divide_done;
    logic [9:0]  quotient;
    logic [28:0] numerator;
    logic [25:0] denominator;
    logic [5:0]  n_squared;

    assign n_squared = 6'(n_div) * 6'(n_div);

    divider #(
        .NUMERATOR_BITS   (29),
        .DENOMINATOR_BITS (26),
        .QUOTIENT_BITS    (10)
    ) divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Each arithmetic step has a cycle of its own, to keep the multipliers
    // apart.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= LOW;
            dwell        <= '0;
            taken        <= '0;
            sum          <= '0;
            sum_low      <= '0;
            sum_high     <= '0;
            ratio_low    <= '0;
            ratio_high   <= '0;
            difference   <= '0;
            product      <= '0;
            numerator    <= '0;
            denominator  <= '0;
            divide_start <= 1'b0;
            done         <= 1'b0;
            gain_load    <= 1'b0;
            gain_ki      <= '0;
            gain_kp      <= '0;
            kdco         <= '0;
        end else begin
            divide_start <= 1'b0;
            done         <= 1'b0;
            gain_load    <= 1'b0;
            if (start) begin
                phase <= LOW;
                dwell <= '0;
                taken <= '0;
                sum   <= '0;
            end else if (active) begin
                if (dwell != 3'd7)
                    dwell <= dwell + 3'd1;
                if (sample) begin
                    sum   <= total;
                    taken <= taken + 4'd1;
                end
                case (phase)
                    LOW:
                        if (last) begin
                            phase   <= HIGH;
                            sum_low <= total;
                            dwell   <= '0;
                            taken   <= '0;
                            sum     <= '0;
                        end
                    HIGH:
                        if (last) begin
                            phase    <= SCALE;
                            sum_high <= total;
                        end
                    SCALE: begin
                        ratio_low  <= ratio_low_next < 0 ? '0 : 18'(ratio_low_next);
                        ratio_high <= ratio_high_next < 0 ? '0 : 18'(ratio_high_next);
                        difference <= difference_next;
                        kdco       <= 16'((36'(difference_next) * 36'sd683) >>> 16);
                        phase      <= FINISH;
                        done       <= 1'b1;
                        if (difference_next > 0) begin
                            phase <= PRODUCT;
                            done  <= 1'b0;
                        end
                    end
                    PRODUCT: begin
                        product <= 16'((36'(ratio_low) * 36'(ratio_high)) >> 20);
                        phase   <= PREPARE;
                    end
                    PREPARE: begin
                        numerator    <= 29'(product) * 29'(SCALE_KI);
                        denominator  <= 26'(difference) * 26'(n_squared);
                        divide_start <= 1'b1;
                        phase        <= DIVIDE;
                    end
                    DIVIDE:
                        if (divide_done) begin
                            phase     <= FINISH;
                            done      <= 1'b1;
                            gain_load <= 1'b1;
                            gain_ki   <= quotient == '0 ? 10'd1 : quotient;
                            gain_kp   <= quotient == '0 ? 10'd1
                                                        : 10'((11'(quotient) + 11'd1) >> 1);
                        end
                    default: ;
                endcase
            end
        end
    end

endmodule
