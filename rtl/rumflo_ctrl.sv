// ----------------------------------------------------------------------------
// rumflo_ctrl.sv   loop controller at the reference rate
// ----------------------------------------------------------------------------
// p, q and t are captured on the falling edge of ref_ck, half a cycle after
// the measurement, because the TDC changes them just after the rising edge.
// They are copied on the next rising edge, so that the decoder has a whole
// cycle. A measurement reaches the fine code four rising edges after it is
// taken.

`timescale 1ns / 1ps

module rumflo_ctrl #(
    parameter int START_CYCLES = 8
) (
    input  logic       ref_ck,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [2:0] n_div,
    input  logic [2:0] preset_band,
    input  logic [5:0] preset_fine,
    input  logic [9:0] gain_ki,
    input  logic [9:0] gain_kp,
    input  logic [5:0] p,
    input  logic [3:0] q,
    input  logic [7:0] t,
    input  logic       lut_we,
    input  logic [3:0] lut_addr,
    input  logic [9:0] lut_data,
    output logic       dco_en,
    output logic [2:0] band,
    output logic [5:0] fine,
    output logic       lock,
    output logic       frozen
);

    logic rst_sync_n;

    reset_sync reset_sync (
        .clk        (ref_ck),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // ------------------------------------------------------------------------
    // TDC capture
    // ------------------------------------------------------------------------

    logic [5:0] p_held;
    logic [3:0] q_held;
    logic [7:0] t_held;
    logic [5:0] p_ready;
    logic [3:0] q_ready;
    logic [7:0] t_ready;

    always_ff @(negedge ref_ck or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            p_held <= 6'b110001;
            q_held <= '0;
            t_held <= '0;
        end else begin
            p_held <= p;
            q_held <= q;
            t_held <= t;
        end
    end

    always_ff @(posedge ref_ck or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            p_ready <= 6'b110001;
            q_ready <= '0;
            t_ready <= '0;
        end else begin
            p_ready <= p_held;
            q_ready <= q_held;
            t_ready <= t_held;
        end
    end

    // ------------------------------------------------------------------------
    // Phase and frequency error
    // ------------------------------------------------------------------------

    logic [89:0]        lut;
    logic [14:0]        phase;
    logic signed [15:0] error_next;
    logic signed [15:0] error;
    logic signed [17:0] sum4;
    logic signed [19:0] sum16;

    fine_lut fine_lut (
        .clk     (ref_ck),
        .rst_n   (rst_sync_n),
        .write   (lut_we),
        .address (lut_addr),
        .data    (lut_data),
        .entries (lut)
    );

    phase_decoder phase_decoder (
        .p     (p_ready),
        .q     (q_ready),
        .t     (t_ready),
        .lut   (lut),
        .phase (phase)
    );

    frequency_detector frequency_detector (
        .clk        (ref_ck),
        .rst_n      (rst_sync_n),
        .phase      (phase),
        .n_div      (n_div),
        .error_next (error_next),
        .error      (error),
        .sum4       (sum4),
        .sum16      (sum16)
    );

    // ------------------------------------------------------------------------
    // Sequencer, lock and droop detection
    // ------------------------------------------------------------------------

    logic acquiring;
    logic locked;
    logic load;
    logic window_clear;
    logic settled;
    logic hold;
    logic restore;
    logic timeout;

    sequencer #(
        .START_CYCLES (START_CYCLES)
    ) sequencer (
        .clk          (ref_ck),
        .rst_n        (rst_sync_n),
        .enable       (enable),
        .preset_band  (preset_band),
        .settled      (settled),
        .timeout      (timeout),
        .dco_en       (dco_en),
        .band         (band),
        .lock         (lock),
        .acquiring    (acquiring),
        .locked       (locked),
        .load         (load),
        .window_clear (window_clear)
    );

    lock_detector lock_detector (
        .clk     (ref_ck),
        .rst_n   (rst_sync_n),
        .clear   (window_clear),
        .count   (acquiring),
        .n_div   (n_div),
        .sum16   (sum16),
        .settled (settled)
    );

    droop_detector droop_detector (
        .clk     (ref_ck),
        .rst_n   (rst_sync_n),
        .active  (locked),
        .n_div   (n_div),
        .error   (error),
        .sum4    (sum4),
        .frozen  (frozen),
        .hold    (hold),
        .restore (restore),
        .timeout (timeout)
    );

    // ------------------------------------------------------------------------
    // Loop filter
    // ------------------------------------------------------------------------

    loop_filter loop_filter (
        .clk        (ref_ck),
        .rst_n      (rst_sync_n),
        .load       (load),
        .run        (acquiring || (locked && !hold)),
        .restore    (restore),
        .preset     (preset_fine),
        .error_next (error_next),
        .gain_ki    (gain_ki),
        .gain_kp    (gain_kp),
        .fine       (fine)
    );

endmodule
