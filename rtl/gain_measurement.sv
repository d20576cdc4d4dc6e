// ----------------------------------------------------------------------------
// gain_measurement.sv   oscillator gain and loop gains after band search
// ----------------------------------------------------------------------------
// The fine code is held at 16 and then at 48 in the searched band, and the
// errors of eight whole cycles are summed at each. Their difference D is the
// change of M for 32 LSB over eight cycles in 1/1536 cycle, so
//
//     Kdco Tref = D / (1536 * 8 * 32) cycles per LSB
//     kdco      = D / 96 in 1/4096 cycle per LSB
//
// The loop is Kdco Tref z^-(L+1) (Kp + Ki / (1 - z^-1)) with L = 3 and
// Kp = Ki / 2. Its closed-loop bandwidth is 1 MHz at Kdco Tref Ki = 0.05206,
// so in the gain registers' unit of 3/128 LSB per cycle of error
//
//     ki = floor(873420 / D), clamped to 1 to 1023
//     kp = (ki + 1) / 2, rounded down
//
// where 873420 is 0.05206 * 2^24. A D that is not positive leaves the gains
// as they were.

`timescale 1ns / 1ps

module gain_measurement #(
    parameter int LATENCY = 3
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               active,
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
    localparam int NUMERATOR = 873420;
    localparam int LOW_CODE  = 16;
    localparam int HIGH_CODE = 48;

    typedef enum logic [1:0] {
        LOW    = 2'd0,
        HIGH   = 2'd1,
        DIVIDE = 2'd2,
        FINISH = 2'd3
    } phase_t;

    phase_t             phase;
    logic [2:0]         dwell;
    logic [3:0]         taken;
    logic signed [18:0] sum;
    logic signed [18:0] sum_low;
    logic signed [19:0] difference;
    logic               sample;
    logic               last;
    logic signed [18:0] total;

    assign sample     = active && (phase == LOW || phase == HIGH)
                     && dwell >= 3'(LATENCY - 1);
    assign last       = sample && taken == 4'(SAMPLES - 1);
    assign total      = sum + 19'(error_next);
    assign difference = 20'(sum_low) - 20'(total);

    // ------------------------------------------------------------------------
    // Code requests
    // ------------------------------------------------------------------------

    assign load      = start || (last && phase == LOW);
    assign load_fine = start ? 6'(LOW_CODE) : 6'(HIGH_CODE);

    // ------------------------------------------------------------------------
    // Division
    // ------------------------------------------------------------------------

    logic        divide_start;
    logic        divide_done;
    logic [9:0]  quotient;
    logic [19:0] denominator;

    divider #(
        .NUMERATOR_BITS   (20),
        .DENOMINATOR_BITS (20),
        .QUOTIENT_BITS    (10)
    ) divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (20'(NUMERATOR)),
        .denominator (denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= LOW;
            dwell        <= '0;
            taken        <= '0;
            sum          <= '0;
            sum_low      <= '0;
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
                if (last && phase == LOW) begin
                    phase   <= HIGH;
                    sum_low <= total;
                    dwell   <= '0;
                    taken   <= '0;
                    sum     <= '0;
                end
                if (last && phase == HIGH) begin
                    kdco <= 16'((36'(difference) * 36'sd683) >>> 16);
                    if (difference > 0) begin
                        phase        <= DIVIDE;
                        denominator  <= 20'(difference);
                        divide_start <= 1'b1;
                    end else begin
                        phase <= FINISH;
                        done  <= 1'b1;
                    end
                end
                if (phase == DIVIDE && divide_done) begin
                    phase     <= FINISH;
                    done      <= 1'b1;
                    gain_load <= 1'b1;
                    gain_ki   <= quotient == '0 ? 10'd1 : quotient;
                    gain_kp   <= quotient == '0 ? 10'd1 : 10'((11'(quotient) + 11'd1) >> 1);
                end
            end
        end
    end

endmodule
