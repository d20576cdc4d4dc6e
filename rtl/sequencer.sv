// ----------------------------------------------------------------------------
// sequencer.sv   states of the loop from start to lock and holdover
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int START_CYCLES = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       use_presets,
    input  logic       lut_override,
    input  logic       n_written,
    input  logic       cal_request,
    input  logic       dco_on,
    input  logic       ref_lost,
    input  logic [5:0] fine,
    input  logic       frozen,
    input  logic       settled,
    input  logic       timeout,
    input  logic       search_done,
    input  logic       gain_done,
    input  logic       cal_finished,
    output logic [3:0] state_code,
    output logic       dco_en,
    output logic       lock,
    output logic       holdover,
    output logic       preset_load,
    output logic       acquire_load,
    output logic       acquire_start,
    output logic       search_start,
    output logic       gain_start,
    output logic       cal_begin,
    output logic       sequence_active,
    output logic       searching,
    output logic       measuring,
    output logic       calibrating,
    output logic       acquiring,
    output logic       locked
);

    typedef enum logic [2:0] {
        IDLE      = 3'd0,
        START     = 3'd1,
        SEARCH    = 3'd2,
        GAIN      = 3'd3,
        ACQUIRE   = 3'd4,
        LOCK      = 3'd5,
        CALIBRATE = 3'd6,
        HOLDOVER  = 3'd7
    } state_t;

    localparam int RAIL_CYCLES   = 16;
    localparam int RESUME_CYCLES = 16;

    state_t     state;
    state_t     next;
    logic [3:0] count;
    logic [3:0] count_next;
    logic       resume;
    logic       resume_next;
    logic       cal_pending;
    logic       cal_pending_next;
    logic       dco_en_next;
    logic       lock_next;
    logic       at_end;
    logic       railed;
    logic       restart;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    // START lasts long enough for the ring to run and for two phases measured
    // on the running ring to reach the filter's first integration: the ring
    // runs about 2 ns after dco_en, and the first integration in acquisition
    // takes the phases measured five and four edges before it, the first of
    // which comes two edges after dco_en rises with six start cycles. A
    // restart after a write of N, a fine code held at an end in acquisition,
    // or a holdover that began outside acquisition and lock goes back to band
    // search, or to the presets when they are in use.
    //
    // A calibration that is owed when acquisition settles runs before the
    // lock flag rises, and acquisition follows it again, so the flag rises
    // once on a calibrated loop. It then falls only for a freeze past its
    // limit, a lost reference, a write of N, a requested calibration or a
    // disable.

    assign at_end  = fine == 6'd0 || fine == 6'd63;
    assign railed  = at_end && count == 4'(RAIL_CYCLES - 1) && !use_presets;
    assign restart = n_written && state != IDLE && state != HOLDOVER;

    always_comb begin
        next         = state;
        resume_next  = resume;
        search_start = 1'b0;
        gain_start   = 1'b0;
        cal_begin    = 1'b0;
        if (!enable) begin
            next = IDLE;
        end else if (ref_lost && state != IDLE && state != HOLDOVER) begin
            next        = HOLDOVER;
            resume_next = (state == ACQUIRE || state == LOCK) && !n_written;
        end else if (restart) begin
            next         = SEARCH;
            resume_next  = 1'b0;
            if (use_presets)
                next = START;
            search_start = !use_presets;
        end else begin
            case (state)
                IDLE: begin
                    next        = START;
                    resume_next = 1'b0;
                end
                START:
                    if (count == 4'(START_CYCLES - 1)) begin
                        next         = SEARCH;
                        search_start = !use_presets;
                        if (use_presets)
                            next = ACQUIRE;
                    end
                SEARCH:
                    if (search_done) begin
                        next       = GAIN;
                        gain_start = 1'b1;
                    end
                GAIN:
                    if (gain_done)
                        next = ACQUIRE;
                ACQUIRE:
                    if (railed) begin
                        next         = SEARCH;
                        search_start = 1'b1;
                    end else if (settled && cal_pending) begin
                        next      = CALIBRATE;
                        cal_begin = 1'b1;
                    end else if (settled) begin
                        next = LOCK;
                    end
                LOCK:
                    if (timeout) begin
                        next = ACQUIRE;
                    end else if (cal_pending && !frozen) begin
                        next      = CALIBRATE;
                        cal_begin = 1'b1;
                    end
                CALIBRATE:
                    if (cal_finished)
                        next = ACQUIRE;
                HOLDOVER:
                    if (n_written)
                        resume_next = 1'b0;
                    else if (!ref_lost && count == 4'(RESUME_CYCLES - 1)) begin
                        if (resume)
                            next = ACQUIRE;
                        else if (use_presets)
                            next = START;
                        else begin
                            next         = SEARCH;
                            search_start = 1'b1;
                        end
                    end
                default:
                    next = IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Counts and pending calibration
    // ------------------------------------------------------------------------
    // One count serves the start cycles, a fine code held at an end in
    // acquisition, and the reference's return in holdover, and restarts at
    // every change of state. A calibration is owed after every enable and
    // write of N unless the LUT is overridden, and after every cal_start.

    always_comb begin
        count_next = '0;
        if (next == state)
            case (state)
                START:    count_next = count + 4'd1;
                ACQUIRE:  count_next = at_end && count != 4'(RAIL_CYCLES - 1) ? count + 4'd1 : '0;
                HOLDOVER: count_next = !ref_lost ? count + 4'd1 : '0;
                default:  count_next = '0;
            endcase

        cal_pending_next = cal_pending;
        if (state == IDLE || n_written)
            cal_pending_next = !lut_override;
        if (cal_begin)
            cal_pending_next = 1'b0;
        if (cal_request)
            cal_pending_next = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Outputs to the analog blocks
    // ------------------------------------------------------------------------
    // dco_en and lock come straight from flip-flops, so that a state change
    // can never glitch the ring's enable. The ring stays enabled while the
    // output mux reports its DCO side on, so that a stopped ring can never
    // hold the output dead.

    assign dco_en_next = enable || dco_on;
    assign lock_next   = next == LOCK;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    // In lock nothing of the sequencer moves unless one of the causes below
    // is up, so the state is clocked in every other state and in lock only
    // on those. The enable is taken from registers, not from the next state,
    // to keep the gate's enable off the long paths.

    logic sequencer_ck;

    clock_gate gate (
        .clk       (clk),
        .enable    (state != LOCK || timeout || cal_pending || cal_request
                    || n_written || ref_lost || !enable || !dco_en || !lock),
        .gated_clk (sequencer_ck)
    );

    always_ff @(posedge sequencer_ck or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= '0;
            resume      <= 1'b0;
            cal_pending <= 1'b0;
            dco_en      <= 1'b0;
            lock        <= 1'b0;
        end else begin
            state       <= next;
            count       <= count_next;
            resume      <= resume_next;
            cal_pending <= cal_pending_next;
            dco_en      <= dco_en_next;
            lock        <= lock_next;
        end
    end

    // ------------------------------------------------------------------------
    // Controls
    // ------------------------------------------------------------------------

    assign state_code    = 4'(state);
    assign holdover      = state == HOLDOVER;
    assign preset_load   = state == IDLE || state == START;
    assign acquire_load  = state == GAIN && gain_done;
    assign acquire_start = next == ACQUIRE && state != ACQUIRE;
    assign searching     = state == SEARCH;
    assign measuring     = state == GAIN;
    assign calibrating   = state == CALIBRATE;
    assign acquiring     = state == ACQUIRE;
    assign locked        = state == LOCK;

    // The sequence domain runs in every state of the start, in calibration
    // and in holdover, and in lock on a cause that starts one of its parts.
    // It is taken from registers alone, because the gate's enable must
    // settle before the clock reaches the gate, ahead of the tree.
    assign sequence_active = state == START || state == SEARCH || state == GAIN
                          || state == ACQUIRE || state == CALIBRATE
                          || state == HOLDOVER
                          || (state == LOCK && (cal_pending || n_written));

endmodule
