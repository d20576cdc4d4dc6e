// ----------------------------------------------------------------------------
// cosim_tb.sv   register writes of the d_cosim wrapper
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cosim_tb;

    int passed = 0;
    int failed = 0;

    task automatic check(input string what, input int got, input int want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    // ------------------------------------------------------------------------
    // Wrapper with settings unlike the reset values
    // ------------------------------------------------------------------------

    localparam logic [89:0] LUT = {10'd300, 10'd270, 10'd230, 10'd190, 10'd150,
                                   10'd110, 10'd70, 10'd30, 10'd5};

    logic ref_ck = 1'b0;
    logic rst_n  = 1'b0;
    logic band0, band1, band2;
    logic fine0, fine1, fine2, fine3, fine4, fine5;
    logic dco_en, lock, frozen, bypass, ref_lost;

    always #5 ref_ck = ~ref_ck;

    ctrl_cosim #(
        .PRESET_BAND (6),
        .PRESET_FINE (41),
        .N_DIV       (4),
        .GAIN_KI     (201),
        .GAIN_KP     (77),
        .LUT         (LUT)
    ) dut (
        .ref_ck (ref_ck), .rst_n (rst_n),
        .p0 (1'b1), .p1 (1'b0), .p2 (1'b0), .p3 (1'b0), .p4 (1'b1), .p5 (1'b1),
        .q0 (1'b0), .q1 (1'b0), .q2 (1'b0), .q3 (1'b0),
        .t0 (1'b0), .t1 (1'b0), .t2 (1'b0), .t3 (1'b0),
        .t4 (1'b0), .t5 (1'b0), .t6 (1'b0), .t7 (1'b0),
        .div16 (1'b0), .dco_on (1'b0), .cfg_ck (ref_ck),
        .band0 (band0), .band1 (band1), .band2 (band2),
        .fine0 (fine0), .fine1 (fine1), .fine2 (fine2),
        .fine3 (fine3), .fine4 (fine4), .fine5 (fine5),
        .dco_en (dco_en), .lock (lock), .frozen (frozen),
        .bypass (bypass), .ref_lost (ref_lost)
    );

    // ------------------------------------------------------------------------
    // The same wrapper written on a fast configuration clock
    // ------------------------------------------------------------------------
    // cfg_ck runs at 1 GHz for 20 cycles and then stays low, as the loop deck
    // drives it, and reset ends after three of its edges.

    logic cfg_ck   = 1'b0;
    logic rst_fast = 1'b0;
    logic [2:0] band_fast;
    logic [5:0] fine_fast;
    logic dco_en_fast, ref_lost_fast;

    initial begin
        #0.5;
        repeat (20) begin
            cfg_ck = 1'b1; #0.5;
            cfg_ck = 1'b0; #0.5;
        end
    end

    ctrl_cosim #(
        .PRESET_BAND (6),
        .PRESET_FINE (41),
        .N_DIV       (4),
        .GAIN_KI     (201),
        .GAIN_KP     (77),
        .LUT         (LUT)
    ) fast (
        .ref_ck (ref_ck), .rst_n (rst_fast),
        .p0 (1'b1), .p1 (1'b0), .p2 (1'b0), .p3 (1'b0), .p4 (1'b1), .p5 (1'b1),
        .q0 (1'b0), .q1 (1'b0), .q2 (1'b0), .q3 (1'b0),
        .t0 (1'b0), .t1 (1'b0), .t2 (1'b0), .t3 (1'b0),
        .t4 (1'b0), .t5 (1'b0), .t6 (1'b0), .t7 (1'b0),
        .div16 (1'b0), .dco_on (1'b0), .cfg_ck (cfg_ck),
        .band0 (band_fast[0]), .band1 (band_fast[1]), .band2 (band_fast[2]),
        .fine0 (fine_fast[0]), .fine1 (fine_fast[1]), .fine2 (fine_fast[2]),
        .fine3 (fine_fast[3]), .fine4 (fine_fast[4]), .fine5 (fine_fast[5]),
        .dco_en (dco_en_fast), .lock (), .frozen (), .bypass (),
        .ref_lost (ref_lost_fast)
    );

    initial #4 rst_fast = 1'b1;

    // ------------------------------------------------------------------------
    // The same wrapper without presets, as the search bench drives it
    // ------------------------------------------------------------------------
    // The count and arbiter inputs hold still, so every error reads the ring
    // slow, and band search keeps each bit: bands 4, 6 and 7, where its third
    // step ends, and then gain measurement holds fine code 16 in band 7.

    logic [2:0] band_search;
    logic [5:0] fine_search;
    logic dco_en_search;

    ctrl_cosim #(
        .PRESET_BAND (6),
        .PRESET_FINE (41),
        .N_DIV       (4),
        .GAIN_KI     (201),
        .GAIN_KP     (77),
        .USE_PRESETS (1'b0),
        .LUT         (LUT)
    ) search (
        .ref_ck (ref_ck), .rst_n (rst_fast),
        .p0 (1'b1), .p1 (1'b0), .p2 (1'b0), .p3 (1'b0), .p4 (1'b1), .p5 (1'b1),
        .q0 (1'b0), .q1 (1'b0), .q2 (1'b0), .q3 (1'b0),
        .t0 (1'b0), .t1 (1'b0), .t2 (1'b0), .t3 (1'b0),
        .t4 (1'b0), .t5 (1'b0), .t6 (1'b0), .t7 (1'b0),
        .div16 (1'b0), .dco_on (1'b0), .cfg_ck (cfg_ck),
        .band0 (band_search[0]), .band1 (band_search[1]), .band2 (band_search[2]),
        .fine0 (fine_search[0]), .fine1 (fine_search[1]), .fine2 (fine_search[2]),
        .fine3 (fine_search[3]), .fine4 (fine_search[4]), .fine5 (fine_search[5]),
        .dco_en (dco_en_search), .lock (), .frozen (), .bypass (), .ref_lost ()
    );

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int first_on;
    int band_on;
    int fine_on;

    int fast_on;
    int fast_band_on;
    int fast_fine_on;
    int fast_enabled_off_ref;

    localparam int SEARCH_SAMPLES = 30;

    // band, fine code and state without presets, a cycle from dco_en
    int  search_band [$];
    int  search_fine [$];
    int  search_state [$];
    bit  search_sampled = 0;
    int  search_end;
    int  search_runs [$];

    initial begin
        @(posedge dco_en_search);
        repeat (SEARCH_SAMPLES) begin
            @(posedge ref_ck);
            #1;
            search_band.push_back(band_search);
            search_fine.push_back(fine_search);
            search_state.push_back(search.rumflo_ctrl.sequencer.state_code);
        end
        search_sampled = 1;
    end

    initial begin
        #12 rst_n = 1'b1;
        first_on = -1;
        fast_on  = -1;
        for (int edge_number = 1; edge_number <= 30; edge_number++) begin
            @(posedge ref_ck);
            #1;
            if (dco_en === 1'b1 && first_on < 0) begin
                first_on = edge_number;
                band_on  = {band2, band1, band0};
                fine_on  = {fine5, fine4, fine3, fine2, fine1, fine0};
            end
            if (dco_en_fast === 1'b1 && fast_on < 0) begin
                fast_on      = edge_number;
                fast_band_on = band_fast;
                fast_fine_on = fine_fast;
            end
        end

        check("enable",        dut.rumflo_ctrl.register_block.enable, 1);
        check("N",             dut.rumflo_ctrl.register_block.n_div, 4);
        check("use_presets",   dut.rumflo_ctrl.register_block.use_presets, 1);
        check("gain_override", dut.rumflo_ctrl.register_block.gain_override, 1);
        check("lut_override",  dut.rumflo_ctrl.register_block.lut_override, 1);
        check("bypass",        bypass, 0);
        check("ki",            dut.rumflo_ctrl.register_block.gain_ki, 201);
        check("kp",            dut.rumflo_ctrl.register_block.gain_kp, 77);
        check("preset band",   dut.rumflo_ctrl.register_block.preset_band, 6);
        check("preset fine",   dut.rumflo_ctrl.register_block.preset_fine, 41);
        for (int m = 0; m < 9; m++)
            check($sformatf("LUT entry %0d", m), dut.rumflo_ctrl.lut[10 * m +: 10],
                  LUT[10 * m +: 10]);
        check("band from the preset", band_on, 6);
        check("fine from the preset", fine_on, 41);
        check("dco_en on edge 16", first_on, 16);
        check("ref_lost", ref_lost, 0);

        // fast configuration
        check("fast: enable",      fast.rumflo_ctrl.register_block.enable, 1);
        check("fast: N",           fast.rumflo_ctrl.register_block.n_div, 4);
        // rst_fast starts low with no falling edge, as the loop deck's does,
        // so these two writes on cfg_ck are lost if the wrapper's clock
        // select starts unknown.
        check("fast: ki",          fast.rumflo_ctrl.register_block.gain_ki, 201);
        check("fast: kp",          fast.rumflo_ctrl.register_block.gain_kp, 77);
        check("fast: preset band", fast.rumflo_ctrl.register_block.preset_band, 6);
        check("fast: preset fine", fast.rumflo_ctrl.register_block.preset_fine, 41);
        for (int m = 0; m < 9; m++)
            check($sformatf("fast: LUT entry %0d", m), fast.rumflo_ctrl.lut[10 * m +: 10],
                  LUT[10 * m +: 10]);
        check("fast: band from the preset", fast_band_on, 6);
        check("fast: fine from the preset", fast_fine_on, 41);
        check("fast: dco_en on edge 3", fast_on, 3);
        check("fast: on ref_ck after the writes", fast.on_ref, 1);
        check("fast: ref_lost", ref_lost_fast, 0);

        // without presets
        wait (search_sampled);
        check("search: enable",        search.rumflo_ctrl.register_block.enable, 1);
        check("search: N",             search.rumflo_ctrl.register_block.n_div, 4);
        check("search: use_presets",   search.rumflo_ctrl.register_block.use_presets, 0);
        check("search: gain_override", search.rumflo_ctrl.register_block.gain_override, 0);
        check("search: lut_override",  search.rumflo_ctrl.register_block.lut_override, 1);
        for (int m = 0; m < 9; m++)
            check($sformatf("search: LUT entry %0d", m), search.rumflo_ctrl.lut[10 * m +: 10],
                  LUT[10 * m +: 10]);
        check("search: band at start", search_band[0], 4);
        check("search: fine at start", search_fine[0], 32);
        check("search: state at start", search_state[0], 1);

        // samples of each band until the fine code leaves 32
        search_end = -1;
        foreach (search_fine[k])
            if (search_fine[k] != 32 && search_end < 0)
                search_end = k;
        for (int k = 0; k < search_end; k++)
            if (k == 0 || search_band[k] != search_band[k - 1])
                search_runs.push_back(k);
        search_runs.push_back(search_end);
        check("search: ended in the record", search_end > 0, 1);
        check("search: bands tried", search_runs.size() - 1, 3);
        check("search: first band", search_band[search_runs[0]], 4);
        check("search: second band", search_band[search_runs[1]], 6);
        check("search: third band", search_band[search_runs[2]], 7);
        check("search: samples at band 4", search_runs[1] - search_runs[0], 9);
        check("search: samples at band 6", search_runs[2] - search_runs[1], 7);
        // the last step's decision reaches the codes one edge later
        check("search: samples at band 7", search_runs[3] - search_runs[2], 8);
        check("search: in search state", search_state[search_runs[1]], 2);
        check("search: kept band", search_band[search_end], 7);
        check("search: gain's first fine code", search_fine[search_end], 16);
        check("search: gain state", search_state[search_end], 3);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "cosim_tb failed");
        $finish;
    end

endmodule
