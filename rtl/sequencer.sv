// ----------------------------------------------------------------------------
// sequencer.sv   start, acquisition and lock of the loop
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int START_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [2:0] preset_band,
    input  logic       settled,
    input  logic       timeout,
    output logic       dco_en,
    output logic [2:0] band,
    output logic       lock,
    output logic [3:0] state_code,
    output logic       acquiring,
    output logic       locked,
    output logic       load,
    output logic       window_clear
);

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        START   = 2'd1,
        ACQUIRE = 2'd2,
        LOCK    = 2'd3
    } state_t;

    state_t     state;
    logic [3:0] start_count;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    // START lasts long enough for the ring to run and for two phases measured
    // on the running ring to reach the frequency detector.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            start_count <= '0;
        end else if (!enable) begin
            state       <= IDLE;
            start_count <= '0;
        end else begin
            case (state)
                IDLE: begin
                    state       <= START;
                    start_count <= '0;
                end
                START: begin
                    start_count <= start_count + 4'd1;
                    if (start_count == 4'(START_CYCLES - 1))
                        state <= ACQUIRE;
                end
                ACQUIRE:
                    if (settled)
                        state <= LOCK;
                LOCK:
                    if (timeout)
                        state <= ACQUIRE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Outputs to the analog blocks
    // ------------------------------------------------------------------------
    // dco_en and lock come straight from flip-flops, so that a state change
    // can never glitch the ring's enable.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dco_en <= 1'b0;
            lock   <= 1'b0;
            band   <= '0;
        end else begin
            dco_en <= enable;
            lock   <= enable && (state == LOCK ? !timeout
                                               : state == ACQUIRE && settled);
            if (state == IDLE || state == START)
                band <= preset_band;
        end
    end

    // ------------------------------------------------------------------------
    // Controls
    // ------------------------------------------------------------------------

    assign state_code   = 4'(state);
    assign acquiring    = state == ACQUIRE;
    assign locked       = state == LOCK;
    assign load         = state == IDLE || state == START;
    assign window_clear = state != ACQUIRE;

endmodule
