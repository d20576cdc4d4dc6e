// ----------------------------------------------------------------------------
// rumflo_ctrl.sv   loop controller at the reference rate
// ----------------------------------------------------------------------------
// p, q and t are captured on the falling edge of ref_ck, half a cycle after
// the measurement, because the TDC changes them just after the rising edge.
// The coarse code, the count and the fine code are decoded in the half
// cycle that follows and registered on the next rising edge, and the LUT is
// read after it. The error, the filter's products and the codes follow on
// the three rising edges after that, so a measurement reaches the codes on
// the fourth rising edge after it is taken (L = 4). The reference watchdog
// is the only logic clocked by div16.
//
// The per-cycle path of lock runs on the free-running reference clock. The
// registers that hold are clocked through the kit's clock gate: the bus
// registers, the LUT, the read address, the monitor and status flags, the
// sequencer, the freeze and tracking counts, and the sequence domain (band
// search, gain measurement, calibration, the shared error window and the
// serial arithmetic unit), which runs from start to lock and in calibration.

`timescale 1ns / 1ps

module rumflo_ctrl #(
    parameter int START_CYCLES = 6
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

    localparam int LATENCY = 4;

    logic rst_sync_n;

    reset_sync reset_sync (
        .clk        (ref_ck),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic               enable;
    logic [2:0]         n_div;
    logic               use_presets;
    logic               gain_override;
    logic               lut_override;
    logic               cal_request;
    logic               monitor_clear;
    logic               n_written;
    logic [2:0]         preset_band;
    logic [5:0]         preset_fine;
    logic               gain_load;
    logic [9:0]         gain_ki_measured;
    logic [9:0]         gain_kp_measured;
    logic [9:0]         gain_ki;
    logic [9:0]         gain_kp;
    logic               bus_lut_write;
    logic [3:0]         bus_lut_address;
    logic [9:0]         bus_lut_data;
    logic [89:0]        lut;
    logic [3:0]         state;
    logic               cal_done;
    logic               cal_fail;
    logic               droop_cycle;
    logic               droop_fast;
    logic               droop_mean;
    logic               holdover;
    logic [15:0]        kdco;
    logic signed [15:0] band_step;
    logic signed [15:0] monitor_min;
    logic signed [15:0] monitor_max;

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
        .cal_start        (cal_request),
        .monitor_clear    (monitor_clear),
        .n_written        (n_written),
        .preset_band      (preset_band),
        .preset_fine      (preset_fine),
        .gain_load        (gain_load),
        .gain_ki_measured (gain_ki_measured),
        .gain_kp_measured (gain_kp_measured),
        .gain_ki          (gain_ki),
        .gain_kp          (gain_kp),
        .lut_write        (bus_lut_write),
        .lut_address      (bus_lut_address),
        .lut_data         (bus_lut_data),
        .lut              (lut),
        .state            (state),
        .lock             (lock),
        .frozen           (frozen),
        .ref_lost         (ref_lost),
        .cal_done         (cal_done),
        .cal_fail         (cal_fail),
        .droop_cycle      (droop_cycle),
        .droop_fast       (droop_fast),
        .droop_mean       (droop_mean),
        .holdover         (holdover),
        .band             (band),
        .fine             (fine),
        .kdco             (kdco),
        .band_step        (band_step),
        .monitor_min      (monitor_min),
        .monitor_max      (monitor_max)
    );

    // ------------------------------------------------------------------------
    // Reference watchdog and mux state
    // ------------------------------------------------------------------------
    // dco_on comes from the output mux's own clock domains and passes two
    // flip-flops.

    logic dco_on_stage;
    logic dco_on_sync;

    always_ff @(posedge ref_ck or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            dco_on_stage <= 1'b0;
            dco_on_sync  <= 1'b0;
        end else begin
            dco_on_stage <= dco_on;
            dco_on_sync  <= dco_on_stage;
        end
    end

    reference_watchdog reference_watchdog (
        .ref_ck   (ref_ck),
        .rst_n    (rst_sync_n),
        .div16    (div16),
        .ring_on  (dco_en),
        .ref_lost (ref_lost)
    );

    // ------------------------------------------------------------------------
    // TDC capture
    // ------------------------------------------------------------------------

    logic [5:0] p_held;
    logic [3:0] q_held;
    logic [7:0] t_held;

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

    // ------------------------------------------------------------------------
    // Phase and frequency error
    // ------------------------------------------------------------------------

    logic               cal_lut_write;
    logic [3:0]         cal_lut_address;
    logic [9:0]         cal_lut_data;
    logic [3:0]         count;
    logic [2:0]         coarse;
    logic [3:0]         code;
    logic               valid;
    logic [3:0]         code_now;
    logic signed [15:0] error;
    logic [2:0][11:0]   history;

    fine_lut fine_lut (
        .clk     (ref_ck),
        .rst_n   (rst_sync_n),
        .write   (cal_lut_write || bus_lut_write),
        .address (cal_lut_write ? cal_lut_address : bus_lut_address),
        .data    (cal_lut_write ? cal_lut_data : bus_lut_data),
        .entries (lut)
    );

    phase_decoder phase_decoder (
        .p        (p_held),
        .q        (q_held),
        .t        (t_held),
        .count    (count),
        .coarse   (coarse),
        .code     (code),
        .valid    (valid)
    );

    frequency_detector frequency_detector (
        .clk      (ref_ck),
        .rst_n    (rst_sync_n),
        .count    (count),
        .coarse   (coarse),
        .code     (code),
        .lut      (lut),
        .n_div    (n_div),
        .code_now (code_now),
        .error    (error),
        .history  (history)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic preset_load;
    logic acquire_load;
    logic acquire_start;
    logic search_start;
    logic search_done;
    logic gain_start;
    logic gain_done;
    logic cal_begin;
    logic cal_finished;
    logic sequence_active;
    logic searching;
    logic measuring;
    logic calibrating;
    logic acquiring;
    logic locked;
    logic settled;
    logic hold;
    logic restore;
    logic timeout;

    sequencer #(
        .START_CYCLES (START_CYCLES)
    ) sequencer (
        .clk             (ref_ck),
        .rst_n           (rst_sync_n),
        .enable          (enable),
        .use_presets     (use_presets),
        .lut_override    (lut_override),
        .n_written       (n_written),
        .cal_request     (cal_request),
        .dco_on          (dco_on_sync),
        .ref_lost        (ref_lost),
        .fine            (fine),
        .frozen          (frozen),
        .settled         (settled),
        .timeout         (timeout),
        .search_done     (search_done),
        .gain_done       (gain_done),
        .cal_finished    (cal_finished),
        .state_code      (state),
        .dco_en          (dco_en),
        .lock            (lock),
        .holdover        (holdover),
        .preset_load     (preset_load),
        .acquire_load    (acquire_load),
        .acquire_start   (acquire_start),
        .search_start    (search_start),
        .gain_start      (gain_start),
        .cal_begin       (cal_begin),
        .sequence_active (sequence_active),
        .searching       (searching),
        .measuring       (measuring),
        .calibrating     (calibrating),
        .acquiring       (acquiring),
        .locked          (locked)
    );

    // ------------------------------------------------------------------------
    // Sequence domain
    // ------------------------------------------------------------------------
    // The domain runs in every state from start to lock, in calibration and
    // holdover, in lock on a cause that starts one of its parts, and while
    // one of its one-cycle outputs is up, so that every pulse is cleared
    // before the gate closes. The lock window is dumped on the edge that
    // enters lock, so it is clean when a freeze past its limit returns the
    // loop to acquisition with the domain closed until then.

    logic       sequence_ck;
    logic       load_request;
    logic       arithmetic_done;

    clock_gate sequence_gate (
        .clk       (ref_ck),
        .enable    (sequence_active || search_done || gain_done || cal_finished
                    || load_request || arithmetic_done || settled),
        .gated_clk (sequence_ck)
    );

    // Codes settled after a load
    // dwell counts the edges since the last code request, to 7. A request is
    // loaded on the edge after it, and its first whole cycle reaches the error
    // L edges later, so the error sums take errors from dwell L on, and
    // acquisition integrates and counts them towards lock from L + 1 on. The
    // presets are no request, so band search's first step, which asks for
    // the band 4 and code 32 that start has held on the running ring, sums
    // from its first cycle.

    logic [2:0] dwell;
    logic       load;
    logic       codes_settled;
    logic       fresh;

    always_ff @(posedge sequence_ck or negedge rst_sync_n) begin
        if (!rst_sync_n)
            dwell <= 3'd7;
        else if (load && !preset_load)
            dwell <= '0;
        else if (dwell != 3'd7)
            dwell <= dwell + 3'd1;
    end

    assign codes_settled = dwell >= 3'(LATENCY);
    assign fresh         = dwell >= 3'(LATENCY + 1);

    // ------------------------------------------------------------------------
    // Error window and serial arithmetic
    // ------------------------------------------------------------------------
    // From its start to its last LUT write the calibration keeps its
    // histogram, timer and sum of the hits below an entry in the registers
    // of both units and of band search, the serial unit's in the lower 49
    // bits of the bank, the window's in the next 47 and band search's in the
    // upper 8.

    logic               search_add;
    logic               search_save;
    logic               search_clear;
    logic               gain_add;
    logic               gain_negate;
    logic               gain_mark;
    logic               gain_clear;
    logic               cal_add;
    logic               cal_negate;
    logic               cal_mark;
    logic               cal_swap;
    logic               cal_clear;
    logic               lock_add;
    logic               lock_clear;
    logic signed [20:0] window_sum;
    logic signed [20:0] window_total;
    logic signed [20:0] window_saved;
    logic [4:0]         window_taken;
    logic               bank_load;
    logic [103:0]       bank_next;
    logic [103:0]       bank;

    error_window error_window (
        .clk       (sequence_ck),
        .rst_n     (rst_sync_n),
        .clear     (search_clear || gain_clear || cal_clear || lock_clear),
        .add       (search_add || gain_add || cal_add || lock_add),
        .negate    ((measuring && gain_negate) || (calibrating && cal_negate)),
        .save      (search_save),
        .mark      (gain_mark || cal_mark),
        .swap      (cal_swap),
        .error     (error),
        .bank_load (bank_load),
        .bank_next (bank_next[95:49]),
        .sum       (window_sum),
        .total     (window_total),
        .saved     (window_saved),
        .taken     (window_taken),
        .bank      (bank[95:49])
    );

    logic        gain_multiply;
    logic        gain_divide;
    logic [25:0] gain_first;
    logic [29:0] gain_second;
    logic        cal_divide;
    logic [25:0] cal_first;
    logic [29:0] cal_second;
    logic        arithmetic_busy;
    logic [43:0] product;
    logic [11:0] quotient;

    serial_arithmetic serial_arithmetic (
        .clk       (sequence_ck),
        .rst_n     (rst_sync_n),
        .multiply  (gain_multiply),
        .divide    (gain_divide || cal_divide),
        .first     (calibrating ? cal_first : gain_first),
        .second    (calibrating ? cal_second : gain_second),
        .bank_load (bank_load),
        .bank_next (bank_next[48:0]),
        .busy      (arithmetic_busy),
        .done      (arithmetic_done),
        .product   (product),
        .quotient  (quotient),
        .bank      (bank[48:0])
    );

    // ------------------------------------------------------------------------
    // Band search, gain measurement and calibration
    // ------------------------------------------------------------------------

    logic       search_load;
    logic [2:0] search_band;
    logic [2:0] search_result;
    logic       gain_load_codes;
    logic [5:0] gain_fine;
    logic       cal_load;
    logic [2:0] cal_band;
    logic [5:0] cal_fine;

    band_search #(
        .LATENCY (LATENCY)
    ) band_search (
        .clk          (sequence_ck),
        .rst_n        (rst_sync_n),
        .start        (search_start),
        .active       (searching),
        .settled      (codes_settled),
        .sum          (window_sum),
        .saved        (window_saved),
        .taken        (window_taken),
        .bank_load    (bank_load),
        .bank_next    (bank_next[103:96]),
        .window_add   (search_add),
        .window_save  (search_save),
        .window_clear (search_clear),
        .load         (search_load),
        .load_band    (search_band),
        .done         (search_done),
        .result       (search_result),
        .bank         (bank[103:96])
    );

    gain_measurement #(
        .LATENCY (LATENCY)
    ) gain_measurement (
        .clk             (sequence_ck),
        .rst_n           (rst_sync_n),
        .start           (gain_start),
        .active          (measuring),
        .settled         (codes_settled),
        .n_div           (n_div),
        .sum             (window_sum),
        .saved           (window_saved),
        .taken           (window_taken),
        .arithmetic_busy (arithmetic_busy),
        .arithmetic_done (arithmetic_done),
        .product         (product),
        .quotient        (quotient),
        .window_add      (gain_add),
        .window_negate   (gain_negate),
        .window_mark     (gain_mark),
        .window_clear    (gain_clear),
        .multiply        (gain_multiply),
        .divide          (gain_divide),
        .first           (gain_first),
        .second          (gain_second),
        .load            (gain_load_codes),
        .load_fine       (gain_fine),
        .done            (gain_done),
        .gain_load       (gain_load),
        .gain_ki         (gain_ki_measured),
        .gain_kp         (gain_kp_measured),
        .kdco            (kdco)
    );

    lut_calibration #(
        .LATENCY (LATENCY)
    ) lut_calibration (
        .clk             (sequence_ck),
        .rst_n           (rst_sync_n),
        .start           (cal_begin),
        .active          (calibrating),
        .settled         (codes_settled),
        .band            (band),
        .fine            (fine),
        .sample_code     (code_now),
        .valid           (valid),
        .bank            (bank),
        .sum             (window_sum),
        .total           (window_total),
        .saved           (window_saved),
        .taken           (window_taken),
        .arithmetic_done (arithmetic_done),
        .quotient        (quotient),
        .window_add      (cal_add),
        .window_negate   (cal_negate),
        .window_mark     (cal_mark),
        .window_swap     (cal_swap),
        .window_clear    (cal_clear),
        .bank_load       (bank_load),
        .bank_next       (bank_next),
        .divide          (cal_divide),
        .first           (cal_first),
        .second          (cal_second),
        .load            (cal_load),
        .load_band       (cal_band),
        .load_fine       (cal_fine),
        .lut_write       (cal_lut_write),
        .lut_address     (cal_lut_address),
        .lut_data        (cal_lut_data),
        .done            (cal_finished),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .band_step       (band_step)
    );

    lock_detector lock_detector (
        .clk          (sequence_ck),
        .rst_n        (rst_sync_n),
        .clear        (acquire_start || (acquiring && !fresh)),
        .count        (acquiring && fresh),
        .n_div        (n_div),
        .sum          (window_sum),
        .taken        (window_taken),
        .window_add   (lock_add),
        .window_clear (lock_clear),
        .settled      (settled)
    );

    // ------------------------------------------------------------------------
    // Droop detection, status flags and monitor
    // ------------------------------------------------------------------------

    logic cycle_acted;
    logic mean_acted;
    logic ignore;
    logic status_ck;

    droop_detector droop_detector (
        .clk         (ref_ck),
        .rst_n       (rst_sync_n),
        .active      (locked),
        .ignore      (ignore),
        .n_div       (n_div),
        .error       (error),
        .history     (history),
        .frozen      (frozen),
        .hold        (hold),
        .restore     (restore),
        .timeout     (timeout),
        .cycle_acted (cycle_acted),
        .mean_acted  (mean_acted)
    );

    // Sticky rule flags, cleared with the monitor
    clock_gate status_gate (
        .clk       (ref_ck),
        .enable    (monitor_clear || cycle_acted || mean_acted),
        .gated_clk (status_ck)
    );

    always_ff @(posedge status_ck or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            droop_cycle <= 1'b0;
            droop_fast  <= 1'b0;
            droop_mean  <= 1'b0;
        end else if (monitor_clear) begin
            droop_cycle <= 1'b0;
            droop_fast  <= 1'b0;
            droop_mean  <= 1'b0;
        end else begin
            if (cycle_acted) begin
                droop_cycle <= 1'b1;
                droop_fast  <= history[0][11];
            end
            if (mean_acted)
                droop_mean <= 1'b1;
        end
    end

    monitor monitor (
        .clk     (ref_ck),
        .rst_n   (rst_sync_n),
        .clear   (monitor_clear),
        .active  (locked),
        .error   ($signed(history[0])),
        .minimum (monitor_min),
        .maximum (monitor_max)
    );

    // ------------------------------------------------------------------------
    // Loop filter and band tracking
    // ------------------------------------------------------------------------

    logic       track_up;
    logic       track_down;
    logic [2:0] load_band;
    logic [5:0] load_fine;
    logic [2:0] load_band_request;
    logic [5:0] load_fine_request;
    logic       filter_load;
    logic [2:0] filter_load_band;
    logic [5:0] filter_load_fine;

    band_tracker #(
        .LATENCY (LATENCY)
    ) band_tracker (
        .clk        (ref_ck),
        .rst_n      (rst_sync_n),
        .active     (locked),
        .frozen     (frozen),
        .band       (band),
        .fine       (fine),
        .band_step  (band_step),
        .track_up   (track_up),
        .track_down (track_down),
        .ignore     (ignore)
    );

    // Only one of the loads can be asked for in a cycle, because each comes
    // from its own state. A request of band search, gain measurement or
    // calibration is registered before it reaches the filter, to keep their
    // decisions on the error off the path to the codes, so the codes change
    // on the edge after the request. The presets load directly.

    always_comb begin
        load      = 1'b1;
        load_band = band;
        load_fine = 6'd32;
        if (search_load) begin
            load_band = search_band;
        end else if (gain_load_codes) begin
            load_band = search_result;
            load_fine = gain_fine;
        end else if (cal_load) begin
            load_band = cal_band;
            load_fine = cal_fine;
        end else if (!acquire_load) begin
            load = 1'b0;
        end
    end

    always_ff @(posedge sequence_ck or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            load_request      <= 1'b0;
            load_band_request <= 3'd4;
            load_fine_request <= 6'd32;
        end else begin
            load_request      <= load && !preset_load;
            load_band_request <= load_band;
            load_fine_request <= load_fine;
        end
    end

    assign filter_load      = preset_load || load_request;
    assign filter_load_band = preset_load ? (use_presets ? preset_band : 3'd4)
                                          : load_band_request;
    assign filter_load_fine = preset_load ? (use_presets ? preset_fine : 6'd32)
                                          : load_fine_request;

    loop_filter loop_filter (
        .clk        (ref_ck),
        .rst_n      (rst_sync_n),
        .load       (filter_load),
        .run        ((acquiring && fresh) || (locked && !hold)),
        .restore    (restore),
        .track_up   (track_up),
        .track_down (track_down),
        .load_band  (filter_load_band),
        .load_fine  (filter_load_fine),
        .band_step  (band_step),
        .error      (error),
        .gain_ki    (gain_ki),
        .gain_kp    (gain_kp),
        .band       (band),
        .fine       (fine)
    );

endmodule
