// ----------------------------------------------------------------------------
// lut_calibration.sv   code-density LUT and band step with the loop open
// ----------------------------------------------------------------------------
// The fine code is held 2 LSB off the acquired code, so the ring slips
// against the reference and the residue sweeps the coarse step evenly. Over
// 1024 valid samples the share of hits below code m, plus half the share of
// m, is the middle of bin m, and in 1/256 of a coarse step
//
//     entry m = (2 * hits below m + hits of m) / 8
//
// A sample is valid when p is one run of three ones and t is a thermometer
// code. The calibration fails, and keeps the LUT, when a code between the
// lowest and highest code hit gets no hits, when fewer than two codes are
// hit, or when 1024 valid samples do not come within 4096 cycles.
//
// On the calibrated TDC the band step is then measured with 32 cycles at
// each of three settings: the upper band of the pair at fine code 8, and the
// lower band at 48 and at 63. The pair is B and B + 1, or 6 and 7 from band
// 7. The code x of the lower band that runs as fast as code 8 of the upper
// band is interpolated between 48 and 63, so the step is measured where
// tracking lands rather than extrapolated across the band, which the curved
// tuning of a capacitor bank would bias by several LSB. With S the error
// sums,
//
//     band_step = 16 (x - 8) = 640 + 240 (S(lo,48) - S(hi,8)) / (S(lo,48) - S(lo,63))
//
// in 1/16 LSB, the fine codes by which one band up is faster.

`timescale 1ns / 1ps

module lut_calibration #(
    parameter int LATENCY = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               active,
    input  logic [2:0]         band,
    input  logic [5:0]         fine,
    input  logic signed [15:0] error_next,
    input  logic [5:0]         p_sample,
    input  logic [7:0]         t_sample,
    output logic               load,
    output logic [2:0]         load_band,
    output logic [5:0]         load_fine,
    output logic               lut_write,
    output logic [3:0]         lut_address,
    output logic [9:0]         lut_data,
    output logic               done,
    output logic               cal_done,
    output logic               cal_fail,
    output logic signed [15:0] band_step
);

    localparam int CODES        = 9;
    localparam int TARGET       = 1024;
    localparam int LIMIT        = 4096;
    localparam int STEP_SAMPLES = 32;

    typedef enum logic [2:0] {
        COLLECT = 3'd0,
        CHECK   = 3'd1,
        WRITE   = 3'd2,
        SETTING = 3'd3,
        SCALE   = 3'd4,
        PREPARE = 3'd5,
        DIVIDE  = 3'd6,
        FINISH  = 3'd7
    } phase_t;

    phase_t      phase;
    logic [2:0]  held_band;
    logic [5:0]  held_fine;
    logic [2:0]  dwell;
    logic [11:0] timer;
    logic [10:0] samples;
    logic [10:0] hits [CODES];
    logic [3:0]  entry;
    logic [11:0] below;
    logic [1:0]  setting;
    logic [5:0]  taken;

    logic signed [20:0] sum;
    logic signed [20:0] sum_upper;
    logic signed [20:0] sum_lower;
    logic signed [20:0] sum_top;

    // ------------------------------------------------------------------------
    // Sample decoding
    // ------------------------------------------------------------------------

    logic       coarse_valid;
    logic       fine_valid;
    logic       valid;
    logic [3:0] code;

    always_comb begin
        coarse_valid = 1'b0;
        for (int c = 0; c < 6; c++)
            if (p_sample == 6'((6'b000111 << c) | (6'b000111 >> (6 - c))))
                coarse_valid = 1'b1;
        code = '0;
        for (int k = 0; k < 8; k++)
            code = code + 4'(t_sample[k]);
    end

    assign fine_valid = (t_sample & (t_sample + 8'd1)) == 8'd0;
    assign valid      = coarse_valid && fine_valid;

    // ------------------------------------------------------------------------
    // Checks on the histogram
    // ------------------------------------------------------------------------

    logic [CODES-1:0] hit;
    logic [CODES-1:0] hole;
    logic [3:0]       codes_hit;
    logic             failed;

    always_comb begin
        codes_hit = '0;
        for (int m = 0; m < CODES; m++) begin
            hit[m]    = hits[m] != '0;
            codes_hit = codes_hit + 4'(hit[m]);
        end
        for (int m = 0; m < CODES; m++)
            hole[m] = !hit[m] && |(hit & ((CODES'(1) << m) - 1'b1))
                              && |(hit & ~((CODES'(1) << (m + 1)) - 1'b1));
    end

    assign failed = |hole || codes_hit < 4'd2;

    // ------------------------------------------------------------------------
    // Band step settings and division
    // ------------------------------------------------------------------------

    logic               sample;
    logic               last;
    logic signed [20:0] total;
    logic [2:0]         low_band;
    logic [2:0]         high_band;
    logic signed [21:0] fine_sum;
    logic signed [21:0] band_sum;
    logic [21:0]        band_size;
    logic               divide_start;
    logic               divide_done;
    logic [11:0]        quotient;
    logic [21:0]        denominator;
    logic [29:0]        numerator;
    logic [21:0]        band_size_held;
    logic               negative;

    assign sample     = active && phase == SETTING && dwell >= 3'(LATENCY);
    assign last       = sample && taken == 6'(STEP_SAMPLES - 1);
    assign total      = sum + 21'(error_next);
    assign low_band   = held_band == 3'd7 ? 3'd6 : held_band;
    assign high_band  = low_band + 3'd1;
    assign fine_sum   = 22'(sum_lower) - 22'(sum_top);
    assign band_sum   = 22'(sum_lower) - 22'(sum_upper);
    assign band_size  = band_sum < 0 ? 22'(-band_sum) : 22'(band_sum);

    divider #(
        .NUMERATOR_BITS   (30),
        .DENOMINATOR_BITS (22),
        .QUOTIENT_BITS    (12)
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
    // Code requests
    // ------------------------------------------------------------------------

    logic write_done;

    assign write_done = phase == WRITE && entry == 4'(CODES - 1);

    always_comb begin
        load      = 1'b0;
        load_band = held_band;
        load_fine = held_fine;
        if (start) begin
            load      = 1'b1;
            load_band = band;
            load_fine = fine >= 6'd62 ? fine - 6'd2 : fine + 6'd2;
        end else if (active && write_done) begin
            load      = 1'b1;
            load_band = high_band;
            load_fine = 6'd8;
        end else if (active && last && setting == 2'd0) begin
            load      = 1'b1;
            load_band = low_band;
            load_fine = 6'd48;
        end else if (active && last && setting == 2'd1) begin
            load      = 1'b1;
            load_band = low_band;
            load_fine = 6'd63;
        end else if (active && phase == FINISH) begin
            load      = 1'b1;
        end
    end

    assign lut_write   = active && phase == WRITE;
    assign lut_address = entry;
    assign lut_data    = 10'((({below, 1'b0} + 13'(hits[entry]) + 13'd4) >> 3));

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= COLLECT;
            held_band    <= '0;
            held_fine    <= '0;
            dwell        <= '0;
            timer        <= '0;
            samples      <= '0;
            entry        <= '0;
            below        <= '0;
            setting      <= '0;
            taken        <= '0;
            sum          <= '0;
            sum_upper      <= '0;
            sum_lower     <= '0;
            sum_top       <= '0;
            numerator    <= '0;
            band_size_held <= '0;
            denominator  <= '0;
            negative     <= 1'b0;
            divide_start <= 1'b0;
            done         <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            band_step    <= '0;
            for (int m = 0; m < CODES; m++)
                hits[m] <= '0;
        end else begin
            divide_start <= 1'b0;
            done         <= 1'b0;
            if (start) begin
                phase     <= COLLECT;
                held_band <= band;
                held_fine <= fine;
                dwell     <= '0;
                timer     <= '0;
                samples   <= '0;
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
                for (int m = 0; m < CODES; m++)
                    hits[m] <= '0;
            end else if (active) begin
                if (dwell != 3'd7)
                    dwell <= dwell + 3'd1;
                case (phase)
                    COLLECT:
                        if (dwell >= 3'(LATENCY)) begin
                            timer <= timer + 12'd1;
                            if (valid) begin
                                hits[code] <= hits[code] + 11'd1;
                                samples    <= samples + 11'd1;
                            end
                            if (valid && samples == 11'(TARGET - 1)) begin
                                phase <= CHECK;
                            end else if (timer == 12'(LIMIT - 1)) begin
                                phase    <= FINISH;
                                cal_fail <= 1'b1;
                            end
                        end
                    CHECK:
                        if (failed) begin
                            phase    <= FINISH;
                            cal_fail <= 1'b1;
                        end else begin
                            phase <= WRITE;
                            entry <= '0;
                            below <= '0;
                        end
                    WRITE: begin
                        below <= below + 12'(hits[entry]);
                        entry <= entry + 4'd1;
                        if (write_done) begin
                            phase   <= SETTING;
                            setting <= '0;
                            dwell   <= '0;
                            taken   <= '0;
                            sum     <= '0;
                        end
                    end
                    SETTING:
                        if (sample) begin
                            sum   <= total;
                            taken <= taken + 6'd1;
                            if (last) begin
                                setting <= setting + 2'd1;
                                dwell   <= '0;
                                taken   <= '0;
                                sum     <= '0;
                                if (setting == 2'd0)
                                    sum_upper <= total;
                                if (setting == 2'd1)
                                    sum_lower <= total;
                                if (setting == 2'd2) begin
                                    phase   <= SCALE;
                                    sum_top <= total;
                                end
                            end
                        end
                    SCALE: begin
                        band_size_held <= band_size;
                        denominator    <= 22'(fine_sum);
                        negative       <= band_sum < 0;
                        phase          <= FINISH;
                        if (fine_sum > 0)
                            phase <= PREPARE;
                    end
                    PREPARE: begin
                        phase        <= DIVIDE;
                        numerator    <= 30'(band_size_held) * 30'd240;
                        divide_start <= 1'b1;
                    end
                    DIVIDE:
                        if (divide_done) begin
                            phase     <= FINISH;
                            band_step <= negative ? 16'sd640 - 16'(quotient)
                                                  : 16'sd640 + 16'(quotient);
                        end
                    FINISH: begin
                        done     <= 1'b1;
                        cal_done <= 1'b1;
                        phase    <= COLLECT;
                    end
                    default:
                        phase <= FINISH;
                endcase
            end
        end
    end

endmodule
