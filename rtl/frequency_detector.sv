// ----------------------------------------------------------------------------
// frequency_detector.sv   per-cycle frequency error and its window sums
// ----------------------------------------------------------------------------
// The error is N - M in units of 1/1536 cycle, where M is the phase advance
// over one reference cycle modulo 16 cycles. It lags the measurement by two
// reference cycles. error_next is the same error one cycle early, from which
// the loop filter takes its products. N is taken on the edge that registers
// the older phase.

`timescale 1ns / 1ps

module frequency_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [14:0]        phase,
    input  logic [2:0]         n_div,
    output logic signed [15:0] error_next,
    output logic signed [15:0] error,
    output logic signed [17:0] sum4,
    output logic signed [19:0] sum16
);

    localparam int CYCLE = 1536;
    localparam int WRAP  = 16 * CYCLE;
    localparam int DEPTH = 16;

    // ------------------------------------------------------------------------
    // Phase advance
    // ------------------------------------------------------------------------
    // N - M is N + phase_last - phase_now, less a wrap when the phase has
    // passed 16 cycles. Both bases are registered with the older phase, so
    // the path to the filter's multipliers holds two subtractions side by
    // side and a select, rather than a chain of three adders.

    logic [14:0]        phase_now;
    logic [14:0]        phase_last;
    logic signed [17:0] base;
    logic signed [17:0] base_wrapped;
    logic signed [17:0] base_next;

    assign base_next  = 18'(n_div) * 18'(CYCLE) + 18'(phase_now);
    assign error_next = phase_now < phase_last ? 16'(base_wrapped - 18'(phase_now))
                                               : 16'(base - 18'(phase_now));

    // ------------------------------------------------------------------------
    // Window sums
    // ------------------------------------------------------------------------
    // The sums are rebuilt from the history every cycle rather than kept
    // running, so no upset can leave a lasting offset in them. They are
    // registered with the error to keep the adders off the filter's path.

    logic signed [15:0] history [DEPTH];
    logic signed [17:0] sum4_next;
    logic signed [19:0] sum16_next;

    always_comb begin
        sum4_next  = 18'(error_next);
        sum16_next = 20'(error_next);
        for (int i = 0; i < DEPTH - 1; i++) begin
            if (i < 3)
                sum4_next = sum4_next + 18'(history[i]);
            sum16_next = sum16_next + 20'(history[i]);
        end
    end

    // ------------------------------------------------------------------------
    // Registers and error history
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_now    <= '0;
            phase_last   <= '0;
            base         <= '0;
            base_wrapped <= '0;
            sum4       <= '0;
            sum16      <= '0;
            for (int i = 0; i < DEPTH; i++)
                history[i] <= '0;
        end else begin
            phase_now    <= phase;
            phase_last   <= phase_now;
            base         <= base_next;
            base_wrapped <= base_next - 18'(WRAP);
            sum4       <= sum4_next;
            sum16      <= sum16_next;
            history[0] <= error_next;
            for (int i = 1; i < DEPTH; i++)
                history[i] <= history[i - 1];
        end
    end

    assign error = history[0];

endmodule
