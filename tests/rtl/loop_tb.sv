// ----------------------------------------------------------------------------
// loop_tb.sv   whole controller closed around the behavioural ring
// ----------------------------------------------------------------------------
// The controller starts from its reset registers, so band search, gain
// measurement, calibration and band tracking all act. Expected values are
// worked out from the plant's own tuning and tap thresholds.

`timescale 1ns / 1ps

module loop_tb;

    int passed = 0;
    int failed = 0;
    int cycle  = 0;

    task automatic check(input string what, input bit ok, input string detail = "");
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s %s (cycle %0d)", what, detail, cycle);
        end
    endtask

    task automatic check_range(input string what, input real got, input real low, input real high);
        check(what, got >= low && got <= high,
              $sformatf(": got %0.4f, want %0.4f to %0.4f", got, low, high));
    endtask

    // ------------------------------------------------------------------------
    // Clock, plant, mux and device
    // ------------------------------------------------------------------------

    logic        ref_ck      = 1'b0;
    bit          ref_running = 1;
    logic        rst_n       = 1'b0;
    logic [7:0]  bus_addr    = '0;
    logic        bus_write   = 1'b0;
    logic [15:0] bus_wdata   = '0;
    logic [15:0] bus_rdata;
    logic        dco_on      = 1'b0;
    logic [5:0]  p;
    logic [3:0]  q;
    logic [7:0]  t;
    logic        div16;
    logic        dco_en;
    logic [2:0]  band;
    logic [5:0]  fine;
    logic        bypass;
    logic        lock;
    logic        frozen;
    logic        ref_lost;

    // The reference stops low while ref_running is clear.
    always begin
        #5;
        if (ref_running || ref_ck)
            ref_ck = ~ref_ck;
    end

    ring_plant plant (
        .ref_ck (ref_ck),
        .dco_en (dco_en),
        .band   (band),
        .fine   (fine),
        .p      (p),
        .q      (q),
        .t      (t),
        .div16  (div16)
    );

    // The mux turns its DCO side on or off 30 ns after the request.
    logic dco_side;
    assign dco_side = !bypass && dco_en === 1'b1;
    always @(dco_side)
        dco_on <= #30 dco_side;

    rumflo_ctrl dut (
        .ref_ck    (ref_ck),
        .rst_n     (rst_n),
        .div16     (div16),
        .dco_on    (dco_on),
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

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    localparam int CONTROL   = 8'h00, STATUS = 8'h01, CODES = 8'h02, PRESET = 8'h03;
    localparam int KI        = 8'h04, KP = 8'h05, KDCO = 8'h06, BAND_STEP = 8'h07;
    localparam int MON_MIN   = 8'h08, MON_MAX = 8'h09, LUT0 = 8'h10;

    localparam int ENABLE = 1, BYPASS = 16, USE_PRESETS = 32, GAIN_OVERRIDE = 64;
    localparam int LUT_OVERRIDE = 128, CAL_START = 256, MONITOR_CLEAR = 512;

    localparam int IDLE = 0, START = 1, SEARCH = 2, GAIN = 3, ACQUIRE = 4;
    localparam int LOCK = 5, CALIBRATE = 6, HOLDOVER = 7;

    task automatic write(input int address, input int data);
        @(negedge ref_ck);
        bus_addr  = 8'(address);
        bus_wdata = 16'(data);
        bus_write = 1'b1;
        @(posedge ref_ck);
        #1 bus_write = 1'b0;
    endtask

    function automatic int signed16(input int value);
        return value >= 32768 ? value - 65536 : value;
    endfunction

    function automatic int control(input int n, input int flags);
        return flags | (n << 1);
    endfunction

    // ------------------------------------------------------------------------
    // Edge log
    // ------------------------------------------------------------------------

    localparam int LOG = 1 << 16;

    real phase_log  [LOG];
    int  state_log  [LOG];
    int  fine_log   [LOG];
    int  band_log   [LOG];
    int  lock_log   [LOG];
    int  frozen_log [LOG];
    int  lost_log   [LOG];

    always @(posedge ref_ck) begin
        cycle++;
        phase_log[cycle % LOG] = plant.phase_now();
        #2;
        state_log[cycle % LOG]  = dut.state;
        fine_log[cycle % LOG]   = fine;
        band_log[cycle % LOG]   = band;
        lock_log[cycle % LOG]   = lock;
        frozen_log[cycle % LOG] = frozen;
        lost_log[cycle % LOG]   = ref_lost;
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_ck);
        #3;
    endtask

    // The read port registers the address, so the data follows one edge later.
    task automatic read_reg(input int address, output int value);
        bus_addr = 8'(address);
        cycles(1);
        value = int'(bus_rdata);
    endtask

    // Mean frequency over the last 32 cycles, relative to N
    function automatic real offset(input int n);
        return (phase_log[cycle % LOG] - phase_log[(cycle - 32) % LOG]) / 32.0 / n - 1.0;
    endfunction

    // Cycles until the state is reached, or -1
    task automatic wait_state(input int wanted, input int limit, output int waited);
        waited = -1;
        for (int c = 0; c < limit; c++) begin
            if (dut.state == wanted) begin
                waited = c;
                return;
            end
            cycles(1);
        end
    endtask

    function automatic int first_state(input int wanted, input int from);
        for (int c = from; c <= cycle; c++)
            if (state_log[c % LOG] == wanted)
                return c;
        return -1;
    endfunction

    function automatic bit never(input int wanted, input int from);
        return first_state(wanted, from) < 0;
    endfunction

    function automatic int lock_rises(input int from);
        int rises = 0;
        for (int c = from + 1; c <= cycle; c++)
            rises += lock_log[c % LOG] == 1 && lock_log[(c - 1) % LOG] == 0;
        return rises;
    endfunction

    // ------------------------------------------------------------------------
    // Expected values from the plant
    // ------------------------------------------------------------------------

    // Code of band b at which the ring runs at n times the reference
    function automatic real lock_code(input int b, input int n);
        real low, high;
        low  = 1.0 / plant.f0[b];
        high = 1.0 / (plant.f0[b] * (1.0 + 63.0 * plant.step));
        return (low - 1.0 / (0.1 * n)) / (low - high) * 63.0;
    endfunction

    // Ki for 1 MHz from the gain at the lock point, in 3/128 LSB per cycle
    function automatic real expected_ki(input int b, input int n);
        real k;
        k = (plant.tuned(b, lock_code(b, n) + 0.5) - plant.tuned(b, lock_code(b, n) - 0.5)) * 10.0;
        return 0.049036 / k * 128.0 / 3.0;
    endfunction

    // Secant gain from 16 to 48 in 1/4096 cycle per LSB
    function automatic real expected_kdco(input int b);
        return (plant.tuned(b, 48) - plant.tuned(b, 16)) / 32.0 * 10.0 * 4096.0;
    endfunction

    // Code of band b as fast as code 8 of band b + 1, less 8, in 1/16 LSB
    function automatic real expected_band_step(input int b);
        real low, high, target;
        low    = 1.0 / plant.f0[b];
        high   = 1.0 / (plant.f0[b] * (1.0 + 63.0 * plant.step));
        target = 1.0 / plant.tuned(b + 1, 8);
        return 16.0 * ((low - target) / (low - high) * 63.0 - 8.0);
    endfunction

    function automatic real expected_entry(input int m);
        real low, high;
        low  = m == 0 ? 0.0 : plant.tap[m - 1];
        high = plant.tap[m];
        if (low >= 1.0)
            return 256.0;
        if (high > 1.0)
            high = 1.0;
        return 128.0 * (low + high);
    endfunction

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------

    int from, waited, value, held_band, held_fine, lut_before [9];
    int lock_edge, enable_edge, settle_edge, tracked_band;
    real band_step_want;

    initial begin
        for (int k = 0; k < 8; k++)
            plant.tap[k] = 0.2 + 0.25 * k;
        plant.glitches = 4;

        repeat (3) @(posedge ref_ck);
        #1 rst_n = 1'b1;
        cycles(4);

        // ---- registers after reset
        read_reg(CONTROL, value);
        check("control after reset is N = 5, disabled", value == 10, $sformatf(": %0h", value));
        read_reg(STATUS, value);
        check("status after reset", value == 0, $sformatf(": %0h", value));
        read_reg(LUT0 + 3, value);
        check("LUT entry 3 after reset", value == 280, $sformatf(": %0d", value));
        write(CONTROL, control(7, 0));
        read_reg(CONTROL, value);
        check("N = 7 is not taken", value == 10, $sformatf(": %0h", value));
        write(CONTROL, control(5, CAL_START | MONITOR_CLEAR));
        read_reg(CONTROL, value);
        check("strobes read zero", value == 10, $sformatf(": %0h", value));
        write(PRESET, 16'h0529);
        read_reg(PRESET, value);
        check("preset reads back", value == 16'h0529, $sformatf(": %0h", value));
        write(PRESET, 16'h0420);

        // ---- N = 5 from reset: band search, gain, acquisition, calibration,
        // and then lock
        // START leaves band 4 at mid code on the running ring, so the first
        // step of the search sums its two cycles at once and decides on the
        // third, and the three that follow each wait four cycles for their
        // load, sum two and decide on the seventh.
        enable_edge = cycle + 1;
        write(CONTROL, control(5, ENABLE));
        wait_state(GAIN, 200, waited);
        check("band search ends", waited >= 0);
        check("band search keeps band 3 at N = 5", dut.band_search.result == 3,
              $sformatf(": %0d", dut.band_search.result));
        check("band search takes a step of three cycles, three of seven and its end",
              first_state(GAIN, enable_edge) - first_state(SEARCH, enable_edge) == 25,
              $sformatf(": %0d", first_state(GAIN, enable_edge) - first_state(SEARCH, enable_edge)));
        wait_state(CALIBRATE, 400, waited);
        settle_edge = first_state(CALIBRATE, enable_edge);
        check("no false loss as the ring starts with div16 pulsing", never(HOLDOVER, enable_edge));
        check("acquisition settles within 3 us of enable", settle_edge > 0
              && settle_edge - enable_edge <= 300 && state_log[(settle_edge - 1) % LOG] == ACQUIRE,
              $sformatf(": %0d cycles", settle_edge - enable_edge));
        check("the flag stays low until the calibration", never(LOCK, enable_edge)
              && lock_rises(enable_edge) == 0);
        $display("enable to settled acquisition at N = 5: %0d cycles", settle_edge - enable_edge);
        read_reg(KI, value);
        check_range("ki from the gain at the lock point", value, 0.96 * expected_ki(3, 5),
                    1.04 * expected_ki(3, 5));
        $display("ki %0d, expected %0.1f", value, expected_ki(3, 5));
        read_reg(KP, held_fine);
        check("kp is half of ki", held_fine == (value + 1) / 2, $sformatf(": %0d", held_fine));
        read_reg(KDCO, value);
        check_range("kdco in 1/4096 cycle", value, 0.96 * expected_kdco(3), 1.04 * expected_kdco(3));

        wait_state(ACQUIRE, 4200, waited);
        check("calibration ends", waited >= 0);
        read_reg(STATUS, value);
        check("cal_done without cal_fail", (value & 16'h18) == 16'h08, $sformatf(": %0h", value));
        for (int m = 0; m < 9; m++) begin
            read_reg(LUT0 + m, value);
            check_range($sformatf("calibrated LUT entry %0d", m), value,
                        expected_entry(m) - 3.0, expected_entry(m) + 3.0);
        end
        band_step_want = expected_band_step(3);
        read_reg(BAND_STEP, value);
        check_range("band step in 1/16 LSB", signed16(value), band_step_want - 24.0, band_step_want + 24.0);
        $display("band step %0d, expected %0.1f", signed16(value), band_step_want);
        wait_state(LOCK, 400, waited);
        lock_edge = first_state(LOCK, enable_edge);
        check("lock after calibration", waited >= 0);
        check("lock within 4700 cycles of enable", lock_edge > 0 && lock_edge - enable_edge <= 4700,
              $sformatf(": %0d cycles", lock_edge - enable_edge));
        $display("enable to lock at N = 5: %0d cycles", lock_edge - enable_edge);
        cycles(100);
        check("the flag rises once and holds", lock_rises(enable_edge) == 1 && lock == 1,
              $sformatf(": %0d rises", lock_rises(enable_edge)));
        check_range("N = 5 frequency offset in lock", offset(5), -0.001, 0.001);
        read_reg(STATUS, value);
        check("status reads lock in state 5", value[0] == 1 && value[15:12] == LOCK, $sformatf(": %0h", value));
        read_reg(CODES, value);
        check("codes register", value == {5'b0, band, 2'b0, fine}, $sformatf(": %0h", value));

        // ---- write of N = 6: search again, lock, calibrate again
        from = cycle;
        write(CONTROL, control(6, ENABLE));
        cycles(2);
        check("a write of N restarts band search", dut.state == SEARCH, $sformatf(": state %0d", dut.state));
        wait_state(CALIBRATE, 400, waited);
        check("N = 6 calibrates again before the flag", waited >= 0
              && never(LOCK, first_state(SEARCH, from)));
        wait_state(ACQUIRE, 4200, waited);
        wait_state(LOCK, 400, waited);
        check("N = 6 locks", waited >= 0);
        check("N = 6 in band 4", band == 4, $sformatf(": %0d", band));
        cycles(100);
        check("N = 6 flag rises once", lock_rises(from) == 1 && lock == 1);
        check_range("N = 6 frequency offset in lock", offset(6), -0.001, 0.001);
        read_reg(STATUS, value);
        check("N = 6 calibration passed", (value & 16'h18) == 16'h08, $sformatf(": %0h", value));

        // ---- a write of N in calibration: the edge that restarts band search
        // is also one on which the calibration counts a cycle into the
        // registers that it shares with band search
        write(CONTROL, control(6, ENABLE | CAL_START));
        wait_state(CALIBRATE, 400, waited);
        check("cal_start in lock calibrates", waited >= 0);
        cycles(100);
        write(CONTROL, control(5, ENABLE));
        check("the calibration loads its bank on the edge that restarts band search",
              dut.state == CALIBRATE && dut.bank_load == 1);
        cycles(1);
        check("band search restarts at band 4 from a clear window", dut.state == SEARCH
              && dut.band_search.step == 0 && dut.band_search.trial == 4
              && dut.window_sum == 0 && dut.window_taken == 0);
        wait_state(GAIN, 200, waited);
        check("the restarted search keeps band 3 at N = 5", waited >= 0
              && dut.band_search.result == 3, $sformatf(": %0d", dut.band_search.result));
        wait_state(CALIBRATE, 400, waited);
        wait_state(ACQUIRE, 4200, waited);
        wait_state(LOCK, 400, waited);
        check("lock after the write of N in calibration", waited >= 0 && band == 3,
              $sformatf(": band %0d", band));

        // ---- N = 4, whose target lies between two bands' mid codes
        from = cycle;
        write(CONTROL, control(4, ENABLE));
        cycles(2);
        wait_state(CALIBRATE, 400, waited);
        check("N = 4 calibrates before the flag", waited >= 0
              && never(LOCK, first_state(SEARCH, from)));
        wait_state(ACQUIRE, 4200, waited);
        wait_state(LOCK, 400, waited);
        check("N = 4 locks", waited >= 0);
        $display("N = 4 kept band %0d at fine %0d", band, fine);
        from = cycle;
        cycles(400);
        check_range("N = 4 frequency offset in lock", offset(4), -0.001, 0.001);
        check("N = 4 never flags a lost reference", never(HOLDOVER, from) && ref_lost == 0);
        check("N = 4 lock held", lock == 1);

        // ---- reference lost in lock for 1 us
        held_band = band;
        held_fine = fine;
        from = cycle;
        @(negedge ref_ck);
        ref_running = 0;
        #200;
        check("ref_lost rises in the gap", ref_lost == 1);
        #800;
        check("codes held through the gap", band == held_band && fine == held_fine);
        ref_running = 1;
        @(posedge ref_ck);
        #2;
        check("the first edge after the gap is in holdover", dut.state == HOLDOVER,
              $sformatf(": state %0d", dut.state));
        // The first edge may still apply a measurement from before the gap.
        held_band = band;
        held_fine = fine;
        read_reg(STATUS, value);
        check("status shows ref_lost and holdover", value[2] == 1 && value[8] == 1,
              $sformatf(": %0h", value));
        cycles(6);
        check("codes held in holdover", band == held_band && fine == held_fine);
        wait_state(ACQUIRE, 60, waited);
        check("holdover in lock resumes at acquisition", waited >= 0);
        check("fine code kept at the resume", fine == held_fine && band == held_band);
        wait_state(LOCK, 100, waited);
        check("relock after the gap", waited >= 0);
        check("no band search after a gap in lock", never(SEARCH, from));

        // ---- reference lost during band search
        from = cycle;
        write(CONTROL, control(5, ENABLE));
        cycles(8);
        check("band search running", dut.state == SEARCH);
        @(negedge ref_ck);
        ref_running = 0;
        #500;
        ref_running = 1;
        wait_state(HOLDOVER, 4, waited);
        check("holdover during band search", waited >= 0);
        wait_state(SEARCH, 60, waited);
        check("holdover during band search restarts band search", waited >= 0);
        cycles(2);
        check("band search restarts from band 4", band == 4, $sformatf(": %0d", band));
        wait_state(CALIBRATE, 400, waited);
        check("the restarted search calibrates before the flag", waited >= 0
              && never(LOCK, first_state(SEARCH, from)));
        wait_state(ACQUIRE, 4200, waited);
        wait_state(LOCK, 400, waited);
        check("lock after the restarted search", waited >= 0 && band == 3);
        cycles(40);

        // ---- bypass with the ring stopped for 1.6 us
        write(CONTROL, control(5, BYPASS | LUT_OVERRIDE));
        cycles(1);
        check("bypass selected", bypass == 1);
        check("ring kept on while the mux's DCO side is on", dco_en == 1 && dco_on == 1);
        value = 0;
        while (dco_on == 1 && value < 20) begin
            check("ring on until dco_on falls", dco_en == 1);
            cycles(1);
            value++;
        end
        cycles(4);
        check("ring off after dco_on falls", dco_en == 0);
        #1600;
        from = cycle;
        write(CONTROL, control(5, ENABLE | LUT_OVERRIDE));
        wait_state(LOCK, 400, waited);
        check("lock after the bypass", waited >= 0);
        cycles(200);
        check("no false loss after a 1.6 us bypass", never(HOLDOVER, from));

        // ---- a 6 % step up of the ring's frequency: the per-cycle rule acts,
        // ring fast
        write(CONTROL, control(5, ENABLE | LUT_OVERRIDE | MONITOR_CLEAR));
        cycles(4);
        plant.supply = 1.06;
        cycles(8);
        read_reg(STATUS, value);
        check("step up freezes", frozen == 1);
        check("step up: per-cycle rule acted, ring fast", value[5] == 1 && value[6] == 1,
              $sformatf(": %0h", value));
        wait_state(ACQUIRE, 80, waited);
        check("lasting step up reacquires after the freeze", waited >= 0);
        wait_state(LOCK, 400, waited);
        check("lock at the stepped supply", waited >= 0);
        cycles(40);

        // ---- supply step down back to 1: per-cycle rule acts, ring slow
        write(CONTROL, control(5, ENABLE | LUT_OVERRIDE | MONITOR_CLEAR));
        cycles(2);
        plant.supply = 1.0;
        cycles(8);
        read_reg(STATUS, value);
        check("step down: per-cycle rule acted, ring slow", value[5] == 1 && value[6] == 0,
              $sformatf(": %0h", value));
        wait_state(ACQUIRE, 80, waited);
        wait_state(LOCK, 600, waited);
        check("lock after the step back", waited >= 0);
        cycles(60);

        // ---- a 3 % droop of three cycles: only the four-cycle rule acts,
        // and the monitor holds the largest error
        write(CONTROL, control(5, ENABLE | LUT_OVERRIDE | MONITOR_CLEAR));
        cycles(2);
        from = cycle;
        plant.supply = 0.97;
        cycles(3);
        plant.supply = 1.0;
        cycles(30);
        read_reg(STATUS, value);
        check("3 % droop: four-cycle rule only", value[5] == 0 && value[7] == 1,
              $sformatf(": %0h", value));
        read_reg(MON_MAX, value);
        check_range("monitor maximum near 3 % of N in 1/1536 cycle", signed16(value),
                    0.03 * 5 * 1536 - 100, 0.03 * 5 * 1536 + 100);
        read_reg(MON_MIN, value);
        check_range("monitor minimum near zero", signed16(value), -100, 20);
        check("lock held through the droop", lock == 1);

        // ---- band tracking: a slow move of the ring carries it to the next
        // band up and back, with lock held and no freeze
        from = cycle;
        tracked_band = band;
        write(CONTROL, control(5, ENABLE | LUT_OVERRIDE | MONITOR_CLEAR));
        for (int c = 0; c < 2000; c++) begin
            plant.supply = 1.0 - 0.12 * c / 2000.0;
            cycles(1);
        end
        cycles(100);
        check("tracking stepped the band up", band == tracked_band + 1,
              $sformatf(": band %0d, fine %0d", band, fine));
        for (int c = 0; c < 2000; c++) begin
            plant.supply = 0.88 + 0.12 * c / 2000.0;
            cycles(1);
        end
        cycles(100);
        check("tracking stepped the band back down", band == tracked_band,
              $sformatf(": band %0d, fine %0d", band, fine));
        read_reg(STATUS, value);
        check("no freeze while tracking", value[5] == 0 && value[7] == 0, $sformatf(": %0h", value));
        check("lock held while tracking", lock == 1);
        value = 0;
        held_fine = -1;
        for (int c = from; c <= cycle; c++)
            if (lock_log[c % LOG] == 0 || frozen_log[c % LOG] == 1) begin
                value++;
                if (held_fine < 0)
                    held_fine = c;
            end
        check("no cycle unlocked or frozen while tracking", value == 0,
              $sformatf(": %0d, the first at cycle %0d", value, held_fine));

        // ---- calibration that cannot succeed: a stuck fine line
        for (int m = 0; m < 9; m++)
            read_reg(LUT0 + m, lut_before[m]);
        plant.stuck_fine = 1;
        write(CONTROL, control(5, ENABLE | LUT_OVERRIDE | CAL_START));
        wait_state(CALIBRATE, 200, waited);
        check("cal_start calibrates", waited >= 0);
        wait_state(ACQUIRE, 4200, waited);
        read_reg(STATUS, value);
        check("stuck fine line fails calibration", (value & 16'h18) == 16'h18, $sformatf(": %0h", value));
        for (int m = 0; m < 9; m++) begin
            read_reg(LUT0 + m, value);
            check($sformatf("failed calibration keeps LUT entry %0d", m), value == lut_before[m]);
        end
        plant.stuck_fine = 0;
        wait_state(LOCK, 400, waited);

        // ---- calibration that cannot succeed: code 1 can never be hit,
        // because taps 1 and 2 switch at the same residue
        plant.tap[1] = plant.tap[0];
        write(CONTROL, control(5, ENABLE | LUT_OVERRIDE | CAL_START));
        wait_state(CALIBRATE, 400, waited);
        wait_state(ACQUIRE, 4200, waited);
        read_reg(STATUS, value);
        check("a code with no hits inside the span fails calibration", (value & 16'h18) == 16'h18,
              $sformatf(": %0h", value));
        for (int m = 0; m < 9; m++) begin
            read_reg(LUT0 + m, value);
            check($sformatf("calibration with a hole keeps LUT entry %0d", m), value == lut_before[m]);
        end
        plant.tap[1] = 0.45;
        wait_state(LOCK, 400, waited);

        // ---- calibration that cannot succeed: no valid sample
        plant.bubble = 1;
        from = cycle;
        write(CONTROL, control(5, ENABLE | LUT_OVERRIDE | CAL_START));
        wait_state(CALIBRATE, 400, waited);
        from = cycle;
        wait_state(ACQUIRE, 4200, waited);
        check_range("no valid sample ends the calibration after 4096 cycles", cycle - from,
                    4096, 4110);
        read_reg(STATUS, value);
        check("no valid sample fails calibration", (value & 16'h18) == 16'h18, $sformatf(": %0h", value));
        plant.bubble = 0;

        // ---- a lasting 12 % step up that the band cannot carry: after the
        // freeze the fine code rails in acquisition and band search restarts
        wait_state(LOCK, 400, waited);
        cycles(20);
        from = cycle;
        plant.supply = 1.12;
        wait_state(ACQUIRE, 80, waited);
        check("12 % step reacquires after the freeze", waited >= 0);
        wait_state(SEARCH, 100, waited);
        check("a railed fine code restarts band search", waited >= 0);
        wait_state(LOCK, 400, waited);
        check("lock in the next band down", waited >= 0 && band == 2, $sformatf(": band %0d", band));
        cycles(100);
        check_range("frequency offset after the restarted search", offset(5), -0.001, 0.001);
        plant.supply = 1.0;
        wait_state(ACQUIRE, 80, waited);
        wait_state(LOCK, 600, waited);
        check("lock after the step back", waited >= 0);

        // ---- gain_override keeps the written gains through a measurement
        write(CONTROL, control(5, 0));
        write(KI, 100);
        write(KP, 50);
        write(CONTROL, control(5, ENABLE | GAIN_OVERRIDE | LUT_OVERRIDE));
        wait_state(ACQUIRE, 200, waited);
        read_reg(KI, value);
        check("gain_override keeps ki", value == 100, $sformatf(": %0d", value));
        read_reg(KP, value);
        check("gain_override keeps kp", value == 50, $sformatf(": %0d", value));
        read_reg(KDCO, value);
        check_range("gain_override still measures kdco", value, 0.96 * expected_kdco(3),
                    1.04 * expected_kdco(3));
        wait_state(LOCK, 400, waited);
        check("lock with the written gains", waited >= 0);

        // ---- presets with written gains: the closed transistor loop's start
        write(CONTROL, control(5, 0));
        write(PRESET, 16'h0310);
        write(KI, 140);
        write(KP, 70);
        enable_edge = cycle + 1;
        write(CONTROL, control(5, ENABLE | USE_PRESETS | GAIN_OVERRIDE | LUT_OVERRIDE));
        cycles(3);
        check("presets load the codes", band == 3 && fine == 16);
        wait_state(LOCK, 300, waited);
        check("presets lock without search", waited >= 0 && never(SEARCH, enable_edge)
              && never(GAIN, enable_edge));
        cycles(40);
        check("no calibration with lut_override", never(CALIBRATE, enable_edge));
        read_reg(KI, value);
        check("written ki kept", value == 140);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "loop_tb failed");
        $finish;
    end

endmodule
