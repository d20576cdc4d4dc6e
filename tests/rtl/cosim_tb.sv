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
    // Cases
    // ------------------------------------------------------------------------

    int first_on;
    int band_on;
    int fine_on;

    int fast_on;
    int fast_band_on;
    int fast_fine_on;
    int fast_enabled_off_ref;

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

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "cosim_tb failed");
        $finish;
    end

endmodule
