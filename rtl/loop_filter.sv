// ----------------------------------------------------------------------------
// loop_filter.sv   PI filter of the fine code with hold and restore
// ----------------------------------------------------------------------------
// The integrator holds the fine code with 16 fractional bits. The gains are
// in 2^-16 LSB per error unit (1/1536 cycle), which is 3/128 LSB per cycle of
// frequency error, so the products need only shifts.

`timescale 1ns / 1ps

module loop_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic               run,
    input  logic               restore,
    input  logic [5:0]         preset,
    input  logic signed [15:0] error_next,
    input  logic [9:0]         gain_ki,
    input  logic [9:0]         gain_kp,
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
    // State and history
    // ------------------------------------------------------------------------
    // The history keeps the state after each of the last three updates. A
    // restore takes the oldest and copies it through the history, so that a
    // second restore in a row cannot move the code forward again.

    logic [21:0] integral_past [DEPTH];
    logic [5:0]  fine_past     [DEPTH];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= 22'(32 << FRACTION);
            fine     <= 6'd32;
            for (int i = 0; i < DEPTH; i++) begin
                integral_past[i] <= 22'(32 << FRACTION);
                fine_past[i]     <= 6'd32;
            end
        end else if (load) begin
            integral <= {preset, 16'b0};
            fine     <= preset;
            for (int i = 0; i < DEPTH; i++) begin
                integral_past[i] <= {preset, 16'b0};
                fine_past[i]     <= preset;
            end
        end else if (restore) begin
            integral <= integral_past[DEPTH - 1];
            fine     <= fine_past[DEPTH - 1];
            for (int i = 0; i < DEPTH; i++) begin
                integral_past[i] <= integral_past[DEPTH - 1];
                fine_past[i]     <= fine_past[DEPTH - 1];
            end
        end else begin
            if (run) begin
                integral <= integral_next;
                fine     <= fine_next;
            end
            integral_past[0] <= integral;
            fine_past[0]     <= fine;
            for (int i = 1; i < DEPTH; i++) begin
                integral_past[i] <= integral_past[i - 1];
                fine_past[i]     <= fine_past[i - 1];
            end
        end
    end

endmodule
