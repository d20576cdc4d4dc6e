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
    input  logic        ref_ck,
    input  logic        rst_n,
    input  logic        div16,
    input  logic        dco_on,
    input  logic [5:0]  p,
    input  logic [3:0]  q,
    input  logic [7:0]  t,
    input  logic [7:0]  bus_addr,
    input  logic        bus_write,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic        dco_en,
    output logic [2:0]  band,
    output logic [5:0]  fine,
    output logic        bypass,
    output logic        lock,
    output logic        frozen,
    output logic        ref_lost
);

    logic rst_sync_n;

    reset_sync reset_sync (
        .clk        (ref_ck),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic        enable;
    logic [2:0]  n_div;
    logic        use_presets;
    logic        gain_override;
    logic        lut_override;
    logic        cal_start;
    logic        monitor_clear;
    logic        n_written;
    logic [2:0]  preset_band;
    logic [5:0]  preset_fine;
    logic [9:0]  gain_ki;
    logic [9:0]  gain_kp;
    logic        lut_we;
    logic [3:0]  lut_addr;
    logic [9:0]  lut_data;
    logic [89:0] lut;
    logic [3:0]  state;

    register_block register_block (
        .clk              (ref_ck),
        .rst_n            (rst_sync_n),
        .bus_addr         (bus_addr),
        .bus_write        (bus_write),
        .bus_wdata        (bus_wdata),
        .bus_rdata        (bus_rdata),
        .enable           (enable),
        .n_div            (n_div),
        .bypass           (bypass),
        .use_presets      (use_presets),
        .gain_override    (gain_override),
        .lut_override     (lut_override),
        .cal_start        (cal_start),
        .monitor_clear    (monitor_clear),
        .n_written        (n_written),
        .preset_band      (preset_band),
        .preset_fine      (preset_fine),
        .gain_load        (1'b0),
        .gain_ki_measured (10'd0),
        .gain_kp_measured (10'd0),
        .gain_ki          (gain_ki),
        .gain_kp          (gain_kp),
        .lut_write        (lut_we),
        .lut_address      (lut_addr),
        .lut_data         (lut_data),
        .lut              (lut),
        .state            (state),
        .lock             (lock),
        .frozen           (frozen),
        .ref_lost         (ref_lost),
        .cal_done         (1'b0),
        .cal_fail         (1'b0),
        .droop_cycle      (1'b0),
        .droop_fast       (1'b0),
        .droop_mean       (1'b0),
        .holdover         (1'b0),
        .band             (band),
        .fine             (fine),
        .kdco             (16'd0),
        .band_step        (16'd0),
        .monitor_min      (16'd0),
        .monitor_max      (16'd0)
    );

    assign ref_lost = 1'b0;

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
        .state_code   (state),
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
