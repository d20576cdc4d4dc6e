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
// The shared serial unit, error window and band search sit idle from the
// start to the last LUT write, so their registers hold the histogram, the
// timer and the sum of the hits below the entry being written. They read
// out as one word, bank, and take bank_next on bank_load. The sample count
// is the sum of the histogram, and is not stored.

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
    input  logic [103:0]       bank,
    input  logic signed [20:0] sum,
    input  logic signed [20:0] total,
    input  logic signed [20:0] saved,
    input  logic [4:0]         taken,
    input  logic               arithmetic_done,
    input  logic [11:0]        quotient,
    output logic               window_add,
    output logic               window_negate,
    output logic               window_mark,
    output logic               window_swap,
    output logic               window_clear,
    output logic               bank_load,
    output logic [103:0]       bank_next,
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

    // Each band step setting is a phase of its own, named by the band of
    // the pair and the fine code.
    typedef enum logic [2:0] {
        COLLECT = 3'd0,
        CHECK   = 3'd1,
        WRITE   = 3'd2,
        LOW_48  = 3'd3,
        HIGH_8  = 3'd4,
        LOW_63  = 3'd5,
        DIVIDE  = 3'd6,
        FINISH  = 3'd7
    } phase_t;

    // The attribute keeps the phase binary, because Yosys would otherwise
    // recode it one-hot in twice the flip-flops.
    (* fsm_encoding = "none" *) phase_t phase;

    logic [2:0]  held_band;
    logic [5:0]  held_fine;
    logic        sample_valid;

    // ------------------------------------------------------------------------
    // Storage in the shared units
    // ------------------------------------------------------------------------
    // The word holds the hits of code m at ten bits from 10 m, then the
    // timer and two spare bits. The start clears it, and a counted cycle
    // moves the timer and, for a valid sample, its code's hits. A sample's
    // code is the frequency detector's register of it, taken on the edge
    // that registers sample_valid.
    //
    // The check clears the timer and the spare bits. In the writes the
    // timer's low four bits count the entries, and the ten bits above them
    // hold the sum of the hits below the entry. Each write but the last
    // moves the count on and adds the entry's hits to the sum, because a
    // sum of the codes below the entry within the write took the whole
    // cycle. The last write leaves the bank alone, because its edge clears
    // the window for the band step settings.

    localparam int TIMER_AT = 10 * CODES;
    localparam int BELOW_AT = TIMER_AT + 4;

    logic [9:0]  hits [CODES];
    logic [11:0] timer;
    logic [3:0]  entry;
    logic [9:0]  below;
    logic [10:0] below_sum;
    logic [9:0]  below_next;
    logic        counted;
    logic        write_done;
    logic [9:0]  bumped;

    always_comb
        for (int m = 0; m < CODES; m++)
            hits[m] = bank[10 * m +: 10];

    assign timer = bank[TIMER_AT +: 12];
    assign entry = bank[TIMER_AT +: 4];
    assign below = bank[BELOW_AT +: 10];

    assign counted    = active && phase == COLLECT && settled;
    assign write_done = phase == WRITE && entry == 4'(CODES - 1);
    assign bumped     = hits[sample_code] + 10'd1;
    assign below_sum  = 11'(below) + 11'(hits[entry]);
    assign bank_load  = start || counted
                     || (active && (phase == CHECK || (phase == WRITE && !write_done)));

    // The sum below reaches 1024 only above the highest code hit, where the
    // entries' hits are zero. Ten bits hold it at 1023 there, because the
    // entry rounds to 256 from either.

    assign below_next = below_sum[10] ? 10'd1023 : below_sum[9:0];

    always_comb begin
        bank_next = bank;
        if (start) begin
            bank_next = '0;
        end else if (counted) begin
            bank_next[TIMER_AT +: 12] = timer + 12'd1;
            if (sample_valid)
                for (int m = 0; m < CODES; m++)
                    if (sample_code == 4'(m))
                        bank_next[10 * m +: 10] = bumped;
        end else if (phase == CHECK) begin
            bank_next[TIMER_AT +: 14] = '0;
        end else if (phase == WRITE) begin
            bank_next[TIMER_AT +: 4]  = entry + 4'd1;
            bank_next[BELOW_AT +: 10] = below_next;
        end
    end

    // ------------------------------------------------------------------------
    // Sample count
    // ------------------------------------------------------------------------

    logic [10:0] samples;

    always_comb begin
        samples = '0;
        for (int m = 0; m < CODES; m++)
            samples = samples + 11'(hits[m]);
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

    logic       setting;
    logic       sample;
    logic       last;
    logic [2:0] low_band;
    logic [2:0] high_band;

    assign setting   = phase == LOW_48 || phase == HIGH_8 || phase == LOW_63;
    assign sample    = active && setting && settled;
    assign last      = sample && taken == 5'(STEP_SAMPLES - 1);
    assign low_band  = held_band == 3'd7 ? 3'd6 : held_band;
    assign high_band = low_band + 3'd1;

    assign window_add    = sample && !(last && phase != LOW_63);
    assign window_negate = phase == HIGH_8 || phase == LOW_63;
    assign window_mark   = last && phase == LOW_48;
    assign window_swap   = last && phase == HIGH_8;
    assign window_clear  = active && write_done;

    // ------------------------------------------------------------------------
    // Division
    // ------------------------------------------------------------------------
    // After the last setting the window's total is S(lo,48) - S(lo,63) and
    // its saved sum S(lo,48) - S(hi,8). The division starts on that edge,
    // which adds the total into the sum, and the sum then holds the divisor
    // for the unit. The saved sum holds through the division, so its sign
    // still gives the step's direction when the quotient comes.

    logic [20:0] band_size;
    logic        divisor_positive;

    assign band_size        = saved < 0 ? 21'(-saved) : 21'(saved);
    assign divisor_positive = total > 0;

    assign divide = last && phase == LOW_63 && divisor_positive;
    assign first  = phase == DIVIDE ? 26'(sum) : 26'(total);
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
        end else if (active && last && phase == LOW_48) begin
            load      = 1'b1;
            load_band = high_band;
            load_fine = 6'd8;
        end else if (active && last && phase == HIGH_8) begin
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
    // done is the cycle after FINISH, in which cal_done is set and the
    // calibration state is still active, and which ends it.

    assign done = active && cal_done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= COLLECT;
            held_band    <= '0;
            held_fine    <= '0;
            sample_valid <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            band_step    <= '0;
        end else begin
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
                        end
                    WRITE:
                        if (write_done)
                            phase <= LOW_48;
                    LOW_48:
                        if (last)
                            phase <= HIGH_8;
                    HIGH_8:
                        if (last)
                            phase <= LOW_63;
                    LOW_63:
                        if (last) begin
                            phase <= FINISH;
                            if (divisor_positive)
                                phase <= DIVIDE;
                        end
                    DIVIDE:
                        if (arithmetic_done) begin
                            phase     <= FINISH;
                            band_step <= saved < 0 ? 16'sd640 - 16'(quotient)
                                                   : 16'sd640 + 16'(quotient);
                        end
                    FINISH: begin
                        cal_done <= 1'b1;
                        phase    <= COLLECT;
                    end
                endcase
            end
        end
    end

endmodule
