// ----------------------------------------------------------------------------
// loop_filter.sv   PI filter of the codes with hold, restore and track
// ----------------------------------------------------------------------------
// The integrator holds the fine code with 10 fractional bits. The gains are
// in 2^-16 LSB per error unit (1/1536 cycle), which is 3/128 LSB per cycle
// of frequency error, and each product is rounded to the integrator's 2^-10
// LSB. The band code is part of the filter's state, so that a load sets
// band and fine code together.

`timescale 1ns / 1ps

module loop_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic               run,
    input  logic               restore,
    input  logic               track_up,
    input  logic               track_down,
    input  logic [2:0]         load_band,
    input  logic [5:0]         load_fine,
    input  logic signed [15:0] band_step,
    input  logic signed [15:0] error,
    input  logic [9:0]         gain_ki,
    input  logic [9:0]         gain_kp,
    output logic [2:0]         band,
    output logic [5:0]         fine
);

    localparam int FRACTION = 10;
    localparam int DEPTH    = 3;
    localparam int TOP      = 63 << FRACTION;
    localparam int HALF     = 1 << (FRACTION - 1);

    // ------------------------------------------------------------------------
    // Products
    // ------------------------------------------------------------------------
    // Both products are taken from the error on the edge before it is
    // integrated, so the multipliers have a cycle of their own. A product is
    // held within 17 bits, which is more than the integrator's whole range,
    // so the clamp that follows gives the same code as the full product.

    // The constants are typed, because Yosys reads a size cast of an integer
    // constant as unsigned, which made every negative product compare high.
    localparam logic signed [26:0] ROUND        = 27'sd32;
    localparam logic signed [26:0] PRODUCT_HIGH = 27'sd65535;
    localparam logic signed [26:0] PRODUCT_LOW  = -27'sd65535;

    logic signed [26:0] integral_product;
    logic signed [26:0] proportional_product;
    logic signed [16:0] step_integral;
    logic signed [16:0] step_proportional;

    assign integral_product     = ($signed({1'b0, gain_ki}) * error + ROUND) >>> (16 - FRACTION);
    assign proportional_product = ($signed({1'b0, gain_kp}) * error + ROUND) >>> (16 - FRACTION);

    function automatic logic signed [16:0] held(input logic signed [26:0] value);
        if (value > PRODUCT_HIGH)
            held = 17'sd65535;
        else if (value < PRODUCT_LOW)
            held = -17'sd65535;
        else
            held = 17'(value);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_integral     <= '0;
            step_proportional <= '0;
        end else begin
            step_integral     <= held(integral_product);
            step_proportional <= held(proportional_product);
        end
    end

    // ------------------------------------------------------------------------
    // Integrator step
    // ------------------------------------------------------------------------

    logic [15:0]        integral;
    logic signed [18:0] integral_sum;
    logic [15:0]        integral_next;

    assign integral_sum  = $signed({3'b0, integral}) + 19'(step_integral);
    assign integral_next = integral_sum < 0        ? '0
                         : integral_sum > 19'(TOP) ? 16'(TOP)
                         :                           16'(integral_sum);

    // ------------------------------------------------------------------------
    // Proportional path, rounding and clamp
    // ------------------------------------------------------------------------
    // The code is formed from the integrator before its clamp, to keep the
    // clamp off the path. Both gains are positive, so whenever the integrator
    // clamps the code clamps at the same end, and the result is the same.

    logic signed [19:0] code_sum;
    logic signed [9:0]  code_round;
    logic [5:0]         fine_next;

    assign code_sum   = $signed({4'b0, integral}) + 20'(step_integral)
                      + 20'(step_proportional) + 20'(HALF);
    assign code_round = 10'(code_sum >>> FRACTION);

    always_comb begin
        if (code_round < 0)
            fine_next = 6'd0;
        else if (code_round > 10'sd63)
            fine_next = 6'd63;
        else
            fine_next = 6'(code_round);
    end

    // ------------------------------------------------------------------------
    // Band tracking step
    // ------------------------------------------------------------------------
    // A step up in band makes the ring faster by band_step fine LSB (in 1/16
    // LSB), so the integrator moves down by as much, and up for a step down.

    logic signed [20:0] shift;
    logic signed [20:0] tracked_sum;
    logic [15:0]        tracked;
    logic [5:0]         tracked_fine;

    assign shift        = 21'(band_step) <<< (FRACTION - 4);
    assign tracked_sum  = track_up ? $signed({5'b0, integral}) - shift
                                   : $signed({5'b0, integral}) + shift;
    assign tracked      = tracked_sum < 0        ? '0
                        : tracked_sum > 21'(TOP) ? 16'(TOP)
                        :                          16'(tracked_sum);
    assign tracked_fine = 6'((17'(tracked) + 17'(HALF)) >> FRACTION);

    // ------------------------------------------------------------------------
    // State and restore copies
    // ------------------------------------------------------------------------
    // The copies keep the fine code after each of the last three updates. A
    // restore takes the oldest, sets the integrator to its middle, and copies
    // it through, so that a second restore in a row cannot move the code
    // forward again. The band is not copied, because a restore never reaches
    // past a tracking step: the droop rules ignore the L + 1 cycles after it,
    // by which time every copy holds the new band's code.

    logic [5:0] fine_past [DEPTH];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= 16'(32 << FRACTION);
            fine     <= 6'd32;
            band     <= 3'd4;
            for (int i = 0; i < DEPTH; i++)
                fine_past[i] <= 6'd32;
        end else if (load) begin
            integral <= {load_fine, 10'b0};
            fine     <= load_fine;
            band     <= load_band;
            for (int i = 0; i < DEPTH; i++)
                fine_past[i] <= load_fine;
        end else if (restore) begin
            integral <= {fine_past[DEPTH - 1], 10'b0};
            fine     <= fine_past[DEPTH - 1];
            for (int i = 0; i < DEPTH; i++)
                fine_past[i] <= fine_past[DEPTH - 1];
        end else begin
            if (track_up || track_down) begin
                integral <= tracked;
                fine     <= tracked_fine;
                band     <= track_up ? band + 3'd1 : band - 3'd1;
            end else if (run) begin
                integral <= integral_next;
                fine     <= fine_next;
            end
            fine_past[0] <= fine;
            for (int i = 1; i < DEPTH; i++)
                fine_past[i] <= fine_past[i - 1];
        end
    end

endmodule
