// ----------------------------------------------------------------------------
// decoder_tb.sv   phase decoding, LUT and frequency error wrap
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decoder_tb;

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
    // Devices
    // ------------------------------------------------------------------------

    logic               clk      = 1'b0;
    logic               rst_n;
    logic               write    = 1'b0;
    logic [3:0]         address  = '0;
    logic [9:0]         data     = '0;
    logic [89:0]        lut;
    logic [5:0]         p        = '0;
    logic [3:0]         q        = '0;
    logic [7:0]         t        = '0;
    logic [3:0]         count;
    logic [2:0]         coarse;
    logic signed [11:0] fraction;
    logic [3:0]         code;
    logic               valid;
    logic [3:0]         count_in    = '0;
    logic [2:0]         coarse_in   = '0;
    logic [3:0]         code_in     = '0;
    logic [89:0]        lut_in      = '0;
    int                 steps       = 0;
    logic [2:0]         n_div       = 3'd5;
    logic signed [15:0] error;
    logic [2:0][11:0]   history;

    always #5 clk = ~clk;

    fine_lut fine_lut (
        .clk     (clk),
        .rst_n   (rst_n),
        .write   (write),
        .address (address),
        .data    (data),
        .entries (lut)
    );

    phase_decoder phase_decoder (
        .p        (p),
        .q        (q),
        .t        (t),
        .count    (count),
        .coarse   (coarse),
        .code     (code),
        .valid    (valid)
    );

    // fraction of a cycle that the decoder's outputs stand for
    assign fraction = 12'((13'(coarse) + 13'd1) * 13'd256 - 13'(lut[10 * code +: 10]));

    frequency_detector frequency_detector (
        .clk      (clk),
        .rst_n    (rst_n),
        .count    (count_in),
        .coarse   (coarse_in),
        .code     (code_in),
        .lut      (lut_in),
        .n_div    (n_div),
        .error    (error),
        .history  (history)
    );

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    // p for coarse code c, a run of three ones ending at bit c
    function automatic logic [5:0] run_to(input int c);
        logic [5:0] bits;
        bits = '0;
        for (int i = 0; i < 3; i++)
            bits[(c - i + 6) % 6] = 1'b1;
        return bits;
    endfunction

    task automatic decode(input int c, input int count_code, input logic [7:0] taps,
                          input string what, input int want_count, input int want_fraction);
        p = run_to(c);
        q = 4'(count_code);
        t = taps;
        #1;
        check({what, ", count"}, count, want_count);
        check({what, ", fraction"}, fraction, want_fraction);
    endtask

    task automatic write_lut(input int m, input int value);
        @(negedge clk);
        write   = 1'b1;
        address = 4'(m);
        data    = 10'(value);
        @(negedge clk);
        write   = 1'b0;
    endtask

    // Shows a phase at a falling edge and returns after the rising edge. The
    // phase is registered on that edge and the error on the next, so the
    // error then holds the advance between the two phases shown before. The
    // fraction is shown as the lowest coarse code whose residue reaches it,
    // with the residue in the LUT entry of a fine code of its own, taken in
    // turn over the nine, because both phases read the LUT as it stands.
    task automatic step(input int whole, input int part);
        int c;
        c = 0;
        while ((c + 1) * 256 - part < 0 || (c + 1) * 256 - part > 1023)
            c++;
        @(negedge clk);
        count_in                       = 4'(whole);
        coarse_in                      = 3'(c);
        code_in                        = 4'(steps % 9);
        lut_in[10 * (steps % 9) +: 10] = 10'((c + 1) * 256 - part);
        steps++;
        @(posedge clk);
        #1;
    endtask

    task automatic check_history(input string what, input int newest, input int middle,
                                 input int oldest);
        check({what, ", history 0"}, $signed(history[0]), newest);
        check({what, ", history 1"}, $signed(history[1]), middle);
        check({what, ", history 2"}, $signed(history[2]), oldest);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // Reset falls from unknown, as rst_sync_n does, because the LUT's
    // registers are clocked only on a write and take reset from its edge.
    initial begin
        #1  rst_n = 1'b0;
        #11 rst_n = 1'b1;

        // reset LUT, 80 m + 40
        for (int m = 0; m < 9; m++)
            check($sformatf("default entry %0d", m), lut[10 * m +: 10], 80 * m + 40);

        // every coarse code with q = 5 and no tap passed: the count drops to
        // 4 from c = 1 on, and the fraction is (c + 1) * 256 - 40
        decode(0, 5, 8'h00, "c = 0", 5, 216);
        decode(1, 5, 8'h00, "c = 1", 4, 472);
        decode(2, 5, 8'h00, "c = 2", 4, 728);
        decode(3, 5, 8'h00, "c = 3", 4, 984);
        decode(4, 5, 8'h00, "c = 4", 4, 1240);
        decode(5, 5, 8'h00, "c = 5", 4, 1496);

        // c = 1 with q = 6 lies one coarse step after c = 0 with q = 5
        decode(1, 6, 8'h00, "c = 1, q = 6", 5, 472);

        // LUT subtraction at c = 2, q = 6, which is 768 - (80 m + 40)
        for (int m = 0; m <= 8; m++) begin
            decode(2, 6, 8'((1 << m) - 1), $sformatf("m = %0d", m), 5, 768 - (80 * m + 40));
            check($sformatf("m = %0d, code", m), code, m);
            check($sformatf("m = %0d, valid", m), valid, 1);
        end

        // a bubble in the thermometer counts its ones and is not valid
        decode(2, 6, 8'b0001_0111, "bubble of four", 5, 768 - 360);
        check("bubble of four, code", code, 4);
        check("bubble of four, valid", valid, 0);

        // a written entry replaces the default, an address above 8 is ignored
        write_lut(3, 700);
        decode(2, 6, 8'b0000_0111, "written entry 3", 5, 768 - 700);
        write_lut(12, 5);
        check("address 12 ignored", lut[10 * 8 +: 10], 680);

        // fraction below zero: q = 0, c = 0, m = 8 is 256 - 680, kept negative
        decode(0, 0, 8'hff, "fraction below zero", 0, -424);

        // count below zero: q = 0 with c = 1 is count 15
        decode(1, 0, 8'h00, "count wraps to 15", 15, 472);

        // a whole cycle of fraction is not wrapped into the count: count 15,
        // c = 5 and a zero residue is fraction 1536
        write_lut(0, 0);
        decode(5, 0, 8'h00, "fraction of a whole cycle", 15, 1536);

        // a p that is no single run decodes by its lowest run end
        p = 6'b100101;
        q = 4'd5;
        t = 8'h00;
        #1;
        check("two runs take the lowest end, count", count, 5);
        check("two runs take the lowest end, fraction", fraction, 256);
        check("two runs are not valid", valid, 0);

        // frequency error: N = 5 is 7680 units a cycle. The counts are
        // subtracted modulo 16 and the fractions plainly. The history holds
        // the three errors before, within 2047 units.
        repeat (20) @(posedge clk);
        check("still phase after reset", error, 7680);
        check_history("still phase saturated", 2047, 2047, 2047);
        step(0, 1000);
        step(5, 1000);
        step(12, 0);
        check("error exact", error, 0);
        step(15, 1536);
        check("error fast", error, 7680 - 9752);
        check_history("exact error", 0, 2047, 2047);
        step(4, -424);
        check("error of a whole-cycle fraction", error, 7680 - 6144);
        check_history("fast error saturated", -2047, 0, 2047);
        step(9, -767);
        check("error across the count wrap to a negative fraction", error, 7680 - 5720);
        step(0, 1536);
        check("error from a negative fraction", error, 7680 - 7337);
        check_history("three errors", 1960, 1536, -2047);
        step(0, 1536);
        check("error across the count wrap to 0", error, 7680 - 13055);
        step(4, 1025);
        check("error ring stopped", error, 7680);
        check_history("large fast error", -2047, 343, 1960);
        step(11, 1);
        check("error 2047", error, 2047);
        check_history("stopped ring saturated", 2047, -2047, 343);
        step(1, 512);
        check("error -2048", error, -2048);
        step(4, 1536);
        check("error -2047", error, -2047);
        check_history("-2048 saturated, 2047 kept", -2047, 2047, 2047);
        step(8, 1000);
        check("error 2048", error, 2048);
        check_history("-2047 kept", -2047, -2047, 2047);

        // N = 4 and 6 scale the error. The error takes N on the edge that
        // registers it, so N set before a step applies to that step's error.
        n_div = 3'd4;
        step(14, 1200);
        check("N = 4 scales the error", error, 6144 - 5608);
        check_history("2048 saturated", 2047, -2047, -2047);
        n_div = 3'd6;
        step(4, 1200);
        check("N = 6 scales the error", error, 9216 - 9416);
        check_history("N = 4 error", 536, 2047, -2047);
        step(10, 1200);
        check("N = 6 exact across the count wrap", error, 0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "decoder_tb failed");
        $finish;
    end

endmodule
