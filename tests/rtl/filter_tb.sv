// ----------------------------------------------------------------------------
// filter_tb.sv   loop filter, droop freeze and lock of rumflo_ctrl
// ----------------------------------------------------------------------------
// The bench drives p, q and t from a phase that it advances either by a given
// error (open loop) or by a ring whose frequency follows the fine code and a
// supply factor (closed loop). Every cycle a golden model written from the
// rules compares fine, lock and frozen, and each scenario adds checks of its
// own with values worked out by hand.

`timescale 1ns / 1ps

module filter_tb;

    localparam int  N       = 5;
    localparam int  CYCLE   = 1536;
    localparam int  WRAP    = 16 * CYCLE;
    localparam int  GRAIN   = 32;
    localparam int  KI      = 64;       // 1.5 LSB per cycle of error
    localparam int  KP      = 32;       // 0.75 LSB per cycle of error
    localparam int  PRESET  = 20;
    localparam real STEP    = 0.0035;   // ring frequency step per fine LSB
    localparam int  CENTRE  = 16;       // fine code locked at supply factor 1
    localparam int  LOG     = 4096;
    localparam int  START   = 6;        // start cycles of the sequencer

    int passed = 0;
    int failed = 0;
    int cycle  = 0;

    task automatic check(input string what, input int got, input int want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %0d, want %0d (cycle %0d)", what, got, want, cycle);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock and device
    // ------------------------------------------------------------------------

    logic        ref_ck    = 1'b0;
    logic        rst_n     = 1'b0;
    logic [5:0]  p         = 6'b110001;
    logic [3:0]  q         = '0;
    logic [7:0]  t         = '0;
    logic [7:0]  bus_addr  = '0;
    logic        bus_write = 1'b0;
    logic [15:0] bus_wdata = '0;
    logic [15:0] bus_rdata;
    logic        dco_en;
    logic [2:0]  band;
    logic [5:0]  fine;
    logic        bypass;
    logic        lock;
    logic        frozen;
    logic        ref_lost;

    // control with use_presets, gain_override and lut_override
    localparam logic [15:0] RUN  = 16'h00e0 | 16'(N << 1) | 16'd1;
    localparam logic [15:0] STOP = 16'h00e0 | 16'(N << 1);

    always #5 ref_ck = ~ref_ck;

    rumflo_ctrl dut (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .div16     (1'b0),
        .dco_on    (1'b0),
        .p         (p),
        .q         (q),
        .t         (t),
        .bus_addr  (bus_addr),
        .bus_write (bus_write),
        .bus_wdata (bus_wdata),
        .bus_rdata (bus_rdata),
        .dco_en    (dco_en),
        .band      (band),
        .fine      (fine),
        .bypass    (bypass),
        .lock      (lock),
        .frozen    (frozen),
        .ref_lost  (ref_lost)
    );

    // A write set up after one edge is taken on the next, and the strobe
    // drops just after it.
    task automatic bus(input int address, input int data);
        bus_addr  = 8'(address);
        bus_wdata = 16'(data);
        bus_write = 1'b1;
    endtask

    always @(posedge ref_ck)
        if (bus_write)
            #1 bus_write = 1'b0;

    // ------------------------------------------------------------------------
    // Measurement source
    // ------------------------------------------------------------------------
    // With LUT entry m set to 32 m, every multiple of 32 units is a phase the
    // TDC codes can express. The true phase is floored to that grain.

    real phase_true = 0.3;
    int  phase_shown = 0;
    bit  closed = 0;
    real supply = 1.0;
    int  error_shown [LOG];
    int  fine_log    [LOG];
    int  integral_log [LOG];
    int  lock_log    [LOG];
    int  frozen_log  [LOG];
    int  fine_applied;

    task automatic show_phase(input int units);
        int whole, rest, coarse, taps;
        whole = units / CYCLE;
        rest  = units % CYCLE;
        if (rest == 0) begin
            rest  = CYCLE;
            whole = whole - 1;
        end
        coarse = (rest + 255) / 256 - 1;
        taps   = ((coarse + 1) * 256 - rest) / GRAIN;
        p = '0;
        for (int i = 0; i < 3; i++)
            p[(coarse - i + 6) % 6] = 1'b1;
        q = 4'((whole + (coarse >= 1 ? 1 : 0) + 16) % 16);
        t = 8'((1 << taps) - 1);
    endtask

    always @(negedge ref_ck)
        fine_applied = fine;

    // Called once a cycle just after the rising edge: advance and show.
    task automatic measure(input int error);
        int units, advance;
        if (closed)
            phase_true += N * (1.0 + STEP * (fine_applied - CENTRE)) * supply;
        else
            phase_true += N - real'(error) / CYCLE;
        phase_true -= 16.0 * $floor(phase_true / 16.0);
        units   = int'($floor(phase_true * CYCLE / GRAIN)) * GRAIN % WRAP;
        advance = (units - phase_shown + WRAP) % WRAP;
        error_shown[cycle] = N * CYCLE - advance;
        phase_shown = units;
        show_phase(units);
    endtask

    // ------------------------------------------------------------------------
    // Golden model
    // ------------------------------------------------------------------------
    // The controller integrates on each edge the error shown four edges
    // earlier, and its droop rules judge the same error with the three
    // before it, each held within 2047 units. The lock window takes the
    // error shown three edges earlier, one ahead of the filter, sixteen at a
    // time, judges the full sum on the next edge, leaves out the error of
    // that edge, and enters lock on the edge after a window that passed. The
    // integrator counts 2^-10 LSB, and each product is rounded to that unit,
    // half up.

    localparam int LOADING = 0, ACQUIRING = 1, LOCKED = 2;
    localparam int UNIT    = 1 << 10;
    localparam int TOP     = 63 * UNIT;
    localparam int HELD    = 2047;

    int  enable_edge = 1 << 30;
    bit  compare = 0;
    int  g_ki = KI;
    int  g_kp = KP;
    int  g_mode = LOADING;
    int  g_seen = 0;
    int  g_sum = 0;
    bit  g_settled = 0;
    bit  g_frozen = 0;
    int  g_quiet = 0;
    int  g_held = 0;
    int  g_integral = 32 * UNIT;
    int  g_fine = 32;
    int  g_fine_past [3];

    function automatic int clamp(input int value, input int low, input int high);
        return value < low ? low : value > high ? high : value;
    endfunction

    function automatic int product(input int gain, input int error);
        return clamp((gain * error + 32) >>> 6, -65535, 65535);
    endfunction

    task automatic g_shift();
        for (int i = 2; i > 0; i--)
            g_fine_past[i] = g_fine_past[i - 1];
        g_fine_past[0] = g_fine;
    endtask

    task automatic g_run(input int error);
        int integral, proportional;
        integral     = product(g_ki, error);
        proportional = product(g_kp, error);
        g_shift();
        g_fine     = clamp((g_integral + integral + proportional + UNIT / 2) >>> 10, 0, 63);
        g_integral = clamp(g_integral + integral, 0, TOP);
    endtask

    // The oldest code, set to its middle, and copied through
    task automatic g_restore();
        g_fine     = g_fine_past[2];
        g_integral = g_fine * UNIT;
        for (int i = 0; i < 3; i++)
            g_fine_past[i] = g_fine;
    endtask

    task automatic golden(input int edge_number);
        int  error, sum4;
        bit  droop, drift, quiet;
        error = error_shown[edge_number - 4];
        sum4  = error;
        for (int i = 5; i <= 7; i++)
            sum4 += clamp(error_shown[edge_number - i], -HELD, HELD);

        // limits as the specification gives them, in percent of N
        droop = 100 * (error < 0 ? -error : error) > 5 * N * CYCLE;
        drift = 200 * (sum4 < 0 ? -sum4 : sum4) > 3 * 4 * N * CYCLE;
        quiet = !droop && !drift;

        if (edge_number <= enable_edge + START) begin
            g_mode     = LOADING;
            g_frozen   = 0;
            g_quiet    = 0;
            g_held     = 0;
            g_integral = PRESET * UNIT;
            g_fine     = PRESET;
            for (int i = 0; i < 3; i++)
                g_fine_past[i] = PRESET;
            if (edge_number == enable_edge + START) begin
                g_mode    = ACQUIRING;
                g_seen    = 0;
                g_sum     = 0;
                g_settled = 0;
            end
        end else if (g_mode == ACQUIRING) begin
            g_run(error);
            if (g_settled) begin
                g_mode    = LOCKED;
                g_settled = 0;
            end else if (g_seen == 16) begin
                g_settled = 200 * (g_sum < 0 ? -g_sum : g_sum) < 16 * N * CYCLE;
                g_seen    = 0;
                g_sum     = 0;
            end else begin
                g_sum += error_shown[edge_number - 3];
                g_seen++;
            end
        end else begin
            if (drift)
                g_restore();
            else if (g_frozen || droop)
                g_shift();
            else
                g_run(error);
            if (!g_frozen) begin
                if (droop || drift) begin
                    g_frozen = 1;
                    g_quiet  = 0;
                    g_held   = 1;
                end
            end else if (quiet && g_quiet == 3) begin
                g_frozen = 0;
            end else if (g_held == 63) begin
                g_frozen = 0;
                g_mode    = ACQUIRING;
                g_seen    = 0;
                g_sum     = 0;
                g_settled = 0;
            end else begin
                g_quiet = quiet ? g_quiet + 1 : 0;
                g_held++;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Edge process
    // ------------------------------------------------------------------------

    // An edge with no phase shown leaves the phase still, an error of N
    // cycles, until measure() shows the next.
    always @(posedge ref_ck) begin
        cycle++;
        error_shown[cycle] = N * CYCLE;
        #2;
        if (compare) begin
            golden(cycle);
            check("fine",        fine,                        g_fine);
            check("integral",    dut.loop_filter.integral,    g_integral);
            check("oldest code", dut.loop_filter.fine_past[2], g_fine_past[2]);
            check("lock",        lock,                        g_mode == LOCKED);
            check("frozen",      frozen,                      g_frozen);
        end
        fine_log[cycle]     = fine;
        integral_log[cycle] = dut.loop_filter.integral;
        lock_log[cycle]     = lock;
        frozen_log[cycle]   = frozen;
    end

    // Shown 3 ns after the edge, once the edge process has logged it.
    task automatic next(input int error = 0);
        @(posedge ref_ck);
        #3;
        measure(error);
    endtask

    // The edge on which the next measurement shown is integrated.
    function automatic int due();
        return cycle + 5;
    endfunction

    task automatic settle(input int cycles);
        repeat (cycles) next(0);
    endtask

    function automatic int first_lock(input int from);
        for (int c = from; c < cycle; c++)
            if (lock_log[c] == 1)
                return c;
        return -1;
    endfunction

    function automatic int first_frozen(input int from);
        for (int c = from; c < cycle; c++)
            if (frozen_log[c] == 1)
                return c;
        return -1;
    endfunction

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------

    int start, droop_edge, restore_edge, held_code, lock_edge;

    initial begin
        for (int c = 0; c < LOG; c++) error_shown[c] = 0;

        // reset, then the presets, the gains and a LUT of 32 m through the bus
        repeat (3) @(posedge ref_ck);
        #1 rst_n = 1'b1;
        repeat (3) @(posedge ref_ck);
        #2 bus(8'h03, 16'h0300 | PRESET);
        @(posedge ref_ck) #2 bus(8'h04, KI);
        @(posedge ref_ck) #2 bus(8'h05, KP);
        for (int m = 0; m < 9; m++)
            @(posedge ref_ck) #2 bus(8'h10 + m, GRAIN * m);
        @(posedge ref_ck) #2 bus(8'h00, STOP);
        settle(2);
        compare = 1;
        enable_edge = cycle + 2;
        bus(8'h00, RUN);
        settle(START - 2);
        check("dco_en after start", dco_en, 1);
        check("band is the preset", band, 3);

        // rounding from preset 20: I = 20.5, 20.5, 20, 19.97, 18.97, 19.97,
        // the first error taken on the first edge of acquisition
        start = due();
        check("first integration after the start", start, enable_edge + START + 1);
        next(512);  next(0);  next(-512);
        next(-32);  next(-1024);  next(1024);
        settle(4);
        check("round 20.75 up",        fine_log[start],     21);
        check("round 20.5 half up",    fine_log[start + 1], 21);
        check("round 19.75",           fine_log[start + 2], 20);
        check("round 19.95",           fine_log[start + 3], 20);
        check("round 18.47 down",      fine_log[start + 4], 18);
        check("round 20.47 down",      fine_log[start + 5], 20);

        // clamp at the top: the integrator stops at 63, so one cycle of
        // -1 cycle error gives 63 - 1.5 - 0.75 = 60.75, code 61
        repeat (10) next(6144);
        start = due();
        next(-1536);
        settle(4);
        check("clamped at 63",         fine_log[start - 1], 63);
        check("integrator clamped",    fine_log[start],     61);

        // clamp at the bottom: 0 + 1.5 + 0.75 gives code 2
        repeat (12) next(-6144);
        start = due();
        next(1536);
        settle(4);
        check("clamped at 0",          fine_log[start - 1], 0);
        check("integrator at 0",       fine_log[start],     2);

        // closed loop from code 2 to lock near the centre code
        closed = 1;
        start = due();
        settle(200);
        lock_edge = first_lock(start);
        check("lock rose", lock_edge > 0, 1);
        check("lock code near centre", fine_log[cycle] >= CENTRE - 1 && fine_log[cycle] <= CENTRE + 1, 1);

        // a 3-cycle droop of 8 %: the code is held from the droop cycle to
        // the fourth quiet cycle, which comes 3 cycles after the droop has
        // left the four-cycle window, so 3 + 3 + 4 = 10 edges hold the code
        // and the flag is seen high after 9 of them
        held_code = fine_log[cycle];
        droop_edge = due();
        supply = 0.92;
        repeat (3) next();
        supply = 1.0;
        settle(20);
        check("droop frozen at once", frozen_log[droop_edge], 1);
        check("droop frozen 9 cycles", frozen_log[droop_edge + 8] == 1 && frozen_log[droop_edge + 9] == 0, 1);
        for (int c = droop_edge; c < droop_edge + 10; c++)
            check("droop code held", fine_log[c], held_code);
        for (int c = droop_edge; c < cycle; c++)
            check("droop lock kept", lock_log[c], 1);

        // a lasting 4.5 % droop stays under the per-cycle limit, is
        // integrated for one cycle, then the four-cycle rule restores the
        // code from four updates before
        settle(10);
        start = due();
        supply = 0.955;
        repeat (12) next();
        restore_edge = first_frozen(start);
        check("mean rule freezes on the second cycle", restore_edge, start + 1);
        check("first cycle integrated", frozen_log[start], 0);
        check("mean rule restores the code", fine_log[restore_edge], fine_log[restore_edge - 4]);
        check("mean rule sets the integrator to the code's middle", integral_log[restore_edge],
              fine_log[restore_edge] * UNIT);
        for (int c = restore_edge; c < cycle; c++)
            check("mean rule code held", fine_log[c], fine_log[restore_edge]);
        supply = 1.0;
        settle(30);
        check("mean rule released", frozen, 0);
        check("mean rule lock kept", lock, 1);

        // a restore, a quiet held cycle and a second restore, which must go
        // back to the state before the first +352. The integrator is nudged
        // first until a +352 moves the code, so that a restore from the wrong
        // history entry shows in the code as well.
        closed = 0;
        while ((g_integral + product(KI, 352) + product(KP, 352) + UNIT / 2) >>> 10
               == (g_integral + UNIT / 2) >>> 10) begin
            next(384);
            settle(6);
        end
        held_code = fine_log[cycle];
        start = due();
        next(352);  next(0);  next(0);  next(352);  next(-352);  next(480);
        settle(12);
        check("first window integrated", frozen_log[start + 2], 0);
        check("first restore", frozen_log[start + 3], 1);
        check("second restore keeps the state", fine_log[start + 5], held_code);
        check("restores set the integrator to the code's middle", integral_log[start + 5],
              held_code * UNIT);
        check("restores released", frozen, 0);
        check("restores leave the code", fine, held_code);
        closed = 1;
        settle(10);

        // a 10 % supply step down that never returns: 64 edges hold the code,
        // the last of them clears lock and frozen, and the loop retunes to
        // 16 + 0.112 / 0.0035 = 48
        start = due();
        held_code = fine_log[cycle];
        supply = 1.0 / 1.112;
        repeat (80) next();
        check("step down frozen", frozen_log[start], 1);
        check("step down lock for 64 cycles", lock_log[start + 62] == 1 && lock_log[start + 63] == 0, 1);
        check("step down frozen for 64 cycles", frozen_log[start + 62] == 1 && frozen_log[start + 63] == 0, 1);
        check("step down retunes after 64 cycles", fine_log[start + 64] > held_code, 1);
        for (int c = start; c < start + 64; c++)
            check("step down code held", fine_log[c], held_code);
        settle(300);
        check("step down relocked", lock, 1);
        check("step down retuned", fine >= 47 && fine <= 49, 1);

        // a 10 % step back up, which must freeze too and then retune to 16
        start = due();
        held_code = fine_log[cycle];
        supply = 1.0;
        repeat (80) next();
        check("step up frozen", frozen_log[start], 1);
        check("step up lock for 64 cycles", lock_log[start + 62] == 1 && lock_log[start + 63] == 0, 1);
        for (int c = start; c < start + 64; c++)
            check("step up code held", fine_log[c], held_code);
        settle(300);
        check("step up relocked", lock, 1);
        check("step up retuned", fine >= CENTRE - 1 && fine <= CENTRE + 1, 1);

        // limits at one grain either side: 5 % of N is 384 units, 1.5 % over
        // four cycles is a sum of 460.8
        closed = 0;
        settle(4);
        start = due();
        next(384);
        settle(6);
        check("384 does not freeze", frozen_log[start], 0);
        start = due();
        next(416);
        settle(8);
        check("416 freezes", frozen_log[start], 1);
        check("416 released", frozen, 0);
        start = due();
        next(224);  next(224);
        settle(6);
        check("sum 448 does not freeze", frozen_log[start + 1], 0);
        start = due();
        next(224);  next(256);
        settle(10);
        check("sum 480 freezes", frozen_log[start + 1], 1);
        check("sum 480 released", frozen, 0);

        // products rounded to 2^-10 LSB, half up: with ki = 3 the errors
        // 32, -32, 96 and -96 step the integrator by 1.5, -1.5, 4.5 and
        // -4.5 units, so by 2, -1, 5 and -4. The gains change while the
        // errors integrated are zero, so either gain gives the same step.
        settle(6);
        bus(8'h04, 3);
        next();
        bus(8'h05, 5);
        next();
        g_ki = 3;
        g_kp = 5;
        settle(6);
        start = due();
        next(32);  next(-32);  next(96);  next(-96);
        settle(8);
        check("product 1.5 rounds to 2",   integral_log[start] - integral_log[start - 1],     2);
        check("product -1.5 rounds to -1", integral_log[start + 1] - integral_log[start],    -1);
        check("product 4.5 rounds to 5",   integral_log[start + 2] - integral_log[start + 1], 5);
        check("product -4.5 rounds to -4", integral_log[start + 3] - integral_log[start + 2], -4);
        bus(8'h04, KI);
        next();
        bus(8'h05, KP);
        next();
        g_ki = KI;
        g_kp = KP;
        settle(6);

        // disable returns every output to its idle value
        compare = 0;
        bus(8'h00, STOP);
        repeat (3) @(posedge ref_ck);
        #3;
        check("disabled dco_en", dco_en, 0);
        check("disabled lock", lock, 0);
        check("disabled frozen", frozen, 0);
        check("disabled code is the preset", fine, PRESET);

        // lock needs a window of sixteen errors of acquisition whose sum is
        // below 614.4. The window is judged on the edge after its sixteenth
        // error and dumped, and lock follows on the next edge, so 608 in the
        // first window locks on the 18th edge, and 640 misses it and locks
        // after the second window, on the 35th. The window runs one error
        // ahead of the filter, so a 640 that the first integration takes is
        // in no window and locks on the 18th.
        for (int trial = 0; trial < 3; trial++) begin
            settle(4);
            enable_edge = cycle + 2;
            bus(8'h00, RUN);
            compare = 1;
            settle(trial == 2 ? START - 2 : START - 1);
            next(trial == 0 ? 608 : 640);
            settle(40);
            check($sformatf("lock edge, trial %0d", trial), first_lock(enable_edge),
                  enable_edge + START + (trial == 1 ? 35 : 18));
            compare = 0;
            bus(8'h00, STOP);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "filter_tb failed");
        $finish;
    end

endmodule
