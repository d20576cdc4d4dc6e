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
// each of three settings: the lower band of the pair at fine code 48 and at
// 63, and the upper band at 8. The pair is B and B + 1, or 6 and 7 from band
// 7. The code x of the lower band that runs as fast as code 8 of the upper
// band is interpolated between 48 and 63, so the step is measured where
// tracking lands rather than extrapolated across the band, which the curved
// tuning of a capacitor bank would bias by several LSB. With S the error
// sums,
//
//     band_step = 16 (x - 8) = 640 + 240 (S(lo,48) - S(hi,8)) / (S(lo,48) - S(lo,63))
//
// in 1/16 LSB, the fine codes by which one band up is faster. The window
// sums S(lo,48), keeps it, takes S(hi,8) off it, and then swaps, so that
// it ends with the divisor S(lo,48) - S(lo,63) and the saved numerator.
//
// The shared serial unit and error window sit idle from the start to the
// last LUT write, so their registers hold the histogram, the sample count,
// the timer and the sum of hits below the entry being written. They read
// out as one word, bank, and take bank_next on bank_load.

`timescale 1ns / 1ps

module lut_calibration #(
    parameter int LATENCY = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               active,
    input  logic               settled,
    input  logic [2:0]         band,
    input  logic [5:0]         fine,
    input  logic [3:0]         sample_code,
    input  logic               valid,
    input  logic [123:0]       bank,
    input  logic signed [20:0] total,
    input  logic signed [20:0] saved,
    input  logic [5:0]         taken,
    input  logic               arithmetic_done,
    input  logic [11:0]        quotient,
    output logic               window_add,
    output logic               window_negate,
    output logic               window_mark,
    output logic               window_swap,
    output logic               window_clear,
    output logic               bank_load,
    output logic [123:0]       bank_next,
    output logic               divide,
    output logic [25:0]        first,
    output logic [29:0]        second,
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
        DIVIDE  = 3'd4,
        FINISH  = 3'd5
    } phase_t;

    phase_t      phase;
    logic [2:0]  held_band;
    logic [5:0]  held_fine;
    logic        sample_valid;
    logic [3:0]  entry;
    logic [1:0]  setting;

    // ------------------------------------------------------------------------
    // Storage in the shared units
    // ------------------------------------------------------------------------
    // The word holds the hits of code m at ten bits from 10 m, then the
    // sample count, the timer and the sum below. The start clears it, a
    // counted cycle moves the timer and, for a valid sample, its code's hits
    // and the sample count, and each write but the last adds the entry's
    // hits to the sum below. The last write leaves the bank alone, because
    // its edge clears the window for the band step settings. A sample's code
    // is the frequency detector's register of it, taken on the edge that
    // registers sample_valid.

    localparam int SAMPLES_AT = 10 * CODES;
    localparam int TIMER_AT   = SAMPLES_AT + 11;
    localparam int BELOW_AT   = TIMER_AT + 12;

    logic [9:0]  hits [CODES];
    logic [10:0] samples;
    logic [11:0] timer;
    logic [10:0] below;
    logic        counted;
    logic        write_done;
    logic [9:0]  bumped;

    always_comb
        for (int m = 0; m < CODES; m++)
            hits[m] = bank[10 * m +: 10];

    assign samples = bank[SAMPLES_AT +: 11];
    assign timer   = bank[TIMER_AT +: 12];
    assign below   = bank[BELOW_AT +: 11];

    assign counted    = active && phase == COLLECT && settled;
    assign write_done = phase == WRITE && entry == 4'(CODES - 1);
    assign bumped     = hits[sample_code] + 10'd1;
    assign bank_load  = start || counted || (active && phase == WRITE && !write_done);

    always_comb begin
        bank_next = bank;
        if (start) begin
            bank_next = '0;
        end else if (counted) begin
            bank_next[TIMER_AT +: 12] = timer + 12'd1;
            if (sample_valid) begin
                for (int m = 0; m < CODES; m++)
                    if (sample_code == 4'(m))
                        bank_next[10 * m +: 10] = bumped;
                bank_next[SAMPLES_AT +: 11] = samples + 11'd1;
            end
        end else if (phase == WRITE) begin
            bank_next[BELOW_AT +: 11] = below + 11'(hits[entry]);
        end
    end

    // ------------------------------------------------------------------------
    // Checks on the histogram
    // ------------------------------------------------------------------------
    // A code cannot reach 1024 hits unless it is the only one hit, which
    // fails anyway, so ten bits a code hold every count that can pass.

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
    // Band step settings
    // ------------------------------------------------------------------------

    logic       sample;
    logic       last;
    logic [2:0] low_band;
    logic [2:0] high_band;

    assign sample    = active && phase == SETTING && settled;
    assign last      = sample && taken == 6'(STEP_SAMPLES - 1);
    assign low_band  = held_band == 3'd7 ? 3'd6 : held_band;
    assign high_band = low_band + 3'd1;

    assign window_add    = sample && !(last && setting != 2'd2);
    assign window_negate = setting != 2'd0;
    assign window_mark   = last && setting == 2'd0;
    assign window_swap   = last && setting == 2'd1;
    assign window_clear  = active && write_done;

    // ------------------------------------------------------------------------
    // Division
    // ------------------------------------------------------------------------
    // After the last setting the window's total is S(lo,48) - S(lo,63) and
    // its saved sum S(lo,48) - S(hi,8). The division starts on that edge.
    // The saved sum holds through the division, so its sign still gives the
    // step's direction when the quotient comes.

    logic [20:0] band_size;
    logic        divisor_positive;

    assign band_size        = saved < 0 ? 21'(-saved) : 21'(saved);
    assign divisor_positive = total > 0;

    assign divide = last && setting == 2'd2 && divisor_positive;
    assign first  = 26'(total);
    assign second = 30'(band_size) * 30'd240;

    // ------------------------------------------------------------------------
    // Code requests
    // ------------------------------------------------------------------------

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
            load_band = low_band;
            load_fine = 6'd48;
        end else if (active && last && setting == 2'd0) begin
            load      = 1'b1;
            load_band = high_band;
            load_fine = 6'd8;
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
    assign lut_data    = 10'((({below, 1'b0} + 12'(hits[entry]) + 12'd4) >> 3));

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= COLLECT;
            held_band    <= '0;
            held_fine    <= '0;
            sample_valid <= 1'b0;
            entry        <= '0;
            setting      <= '0;
            done         <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            band_step    <= '0;
        end else begin
            done         <= 1'b0;
            sample_valid <= valid;
            if (start) begin
                phase     <= COLLECT;
                held_band <= band;
                held_fine <= fine;
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
            end else if (active) begin
                case (phase)
                    COLLECT:
                        if (settled) begin
                            if (sample_valid && samples == 11'(TARGET - 1)) begin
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
                        end
                    WRITE: begin
                        entry <= entry + 4'd1;
                        if (write_done) begin
                            phase   <= SETTING;
                            setting <= '0;
                        end
                    end
                    SETTING:
                        if (last) begin
                            setting <= setting + 2'd1;
                            if (setting == 2'd2) begin
                                phase <= FINISH;
                                if (divisor_positive)
                                    phase <= DIVIDE;
                            end
                        end
                    DIVIDE:
                        if (arithmetic_done) begin
                            phase     <= FINISH;
                            band_step <= saved < 0 ? 16'sd640 - 16'(quotient)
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
