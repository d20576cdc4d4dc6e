// ----------------------------------------------------------------------------
// loop_filter.sv   PI filter of the codes with hold, restore and track
// ----------------------------------------------------------------------------
// The integrator holds the fine code with 16 fractional bits. The gains are
// in 2^-16 LSB per error unit (1/1536 cycle), which is 3/128 LSB per cycle of
// frequency error, so the products need only shifts. The band code is part
// of the filter's state, so that a restore returns band and fine code
// together.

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
    input  logic signed [15:0] error_next,
    input  logic [9:0]         gain_ki,
    input  logic [9:0]         gain_kp,
    output logic [2:0]         band,
    output logic [5:0]         fine
);

    localparam int FRACTION = 16;
    localparam int DEPTH    = 3;
    localparam int TOP      = 63 << FRACTION;
    localparam int HALF     = 1 << (FRACTION - 1);

    // ------------------------------------------------------------------------
    // Products
    // ------------------------------------------------------------------------
    // Both products are taken from the error one cycle before it reaches the
    // error register, so they are registered in step with it and the
    // multipliers stay off the path to the code.

    logic signed [26:0] step_integral;
    logic signed [26:0] step_proportional;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_integral     <= '0;
            step_proportional <= '0;
        end else begin
            step_integral     <= $signed({1'b0, gain_ki}) * error_next;
            step_proportional <= $signed({1'b0, gain_kp}) * error_next;
        end
    end

    // ------------------------------------------------------------------------
    // Integrator step
    // ------------------------------------------------------------------------

    logic [21:0]        integral;
    logic signed [26:0] integral_sum;
    logic [21:0]        integral_next;

    assign integral_sum  = $signed({5'b0, integral}) + step_integral;
    assign integral_next = integral_sum < 0       ? '0
                         : integral_sum > 27'(TOP) ? 22'(TOP)
                         :                           22'(integral_sum);

    // ------------------------------------------------------------------------
    // Proportional path, rounding and clamp
    // ------------------------------------------------------------------------
    // The code is formed from the integrator before its clamp, to keep the
    // clamp off the path. Both gains are positive, so whenever the integrator
    // clamps the code clamps at the same end, and the result is the same.

    logic signed [27:0] code_sum;
    logic signed [11:0] code_round;
    logic [5:0]         fine_next;

    assign code_sum   = $signed({6'b0, integral}) + step_integral + step_proportional
                      + 28'(HALF);
    assign code_round = 12'(code_sum >>> FRACTION);

    always_comb begin
        if (code_round < 0)
            fine_next = 6'd0;
        else if (code_round > 12'sd63)
            fine_next = 6'd63;
        else
            fine_next = 6'(code_round);
    end

    // ------------------------------------------------------------------------
    // Band tracking step
    // ------------------------------------------------------------------------
    // A step up in band makes the ring faster by band_step fine LSB (in 1/16
    // LSB), so the integrator moves down by as much, and up for a step down.

    logic signed [27:0] shift;
    logic signed [27:0] tracked_sum;
    logic [21:0]        tracked;
    logic [5:0]         tracked_fine;

    assign shift        = 28'(band_step) <<< (FRACTION - 4);
    assign tracked_sum  = track_up ? $signed({6'b0, integral}) - shift
                                   : $signed({6'b0, integral}) + shift;
    assign tracked      = tracked_sum < 0        ? '0
                        : tracked_sum > 28'(TOP) ? 22'(TOP)
                        :                          22'(tracked_sum);
    assign tracked_fine = 6'((tracked + 22'(HALF)) >> FRACTION);

    // ------------------------------------------------------------------------
    // State and history
    // ------------------------------------------------------------------------
    // The history keeps the state after each of the last three updates. A
    // restore takes the oldest and copies it through the history, so that a
    // second restore in a row cannot move the code forward again.

    logic [21:0] integral_past [DEPTH];
    logic [5:0]  fine_past     [DEPTH];
    logic [2:0]  band_past     [DEPTH];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= 22'(32 << FRACTION);
            fine     <= 6'd32;
            band     <= 3'd4;
            for (int i = 0; i < DEPTH; i++) begin
                integral_past[i] <= 22'(32 << FRACTION);
                fine_past[i]     <= 6'd32;
                band_past[i]     <= 3'd4;
            end
        end else if (load) begin
            integral <= {load_fine, 16'b0};
            fine     <= load_fine;
            band     <= load_band;
            for (int i = 0; i < DEPTH; i++) begin
                integral_past[i] <= {load_fine, 16'b0};
                fine_past[i]     <= load_fine;
                band_past[i]     <= load_band;
            end
        end else if (restore) begin
            integral <= integral_past[DEPTH - 1];
            fine     <= fine_past[DEPTH - 1];
            band     <= band_past[DEPTH - 1];
            for (int i = 0; i < DEPTH; i++) begin
                integral_past[i] <= integral_past[DEPTH - 1];
                fine_past[i]     <= fine_past[DEPTH - 1];
                band_past[i]     <= band_past[DEPTH - 1];
            end
        end else begin
            if (track_up || track_down) begin
                integral <= tracked;
                fine     <= tracked_fine;
                band     <= track_up ? band + 3'd1 : band - 3'd1;
            end else if (run) begin
                integral <= integral_next;
                fine     <= fine_next;
            end
            integral_past[0] <= integral;
            fine_past[0]     <= fine;
            band_past[0]     <= band;
            for (int i = 1; i < DEPTH; i++) begin
                integral_past[i] <= integral_past[i - 1];
                fine_past[i]     <= fine_past[i - 1];
                band_past[i]     <= band_past[i - 1];
            end
        end
    end

endmodule
