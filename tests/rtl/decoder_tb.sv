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

    logic               clk     = 1'b0;
    logic               rst_n   = 1'b0;
    logic               write   = 1'b0;
    logic [3:0]         address = '0;
    logic [9:0]         data    = '0;
    logic [89:0]        lut;
    logic [5:0]         p       = '0;
    logic [3:0]         q       = '0;
    logic [7:0]         t       = '0;
    logic [14:0]        phase;
    logic [14:0]        phase_in = '0;
    logic [2:0]         n_div    = 3'd5;
    logic signed [15:0] error;
    logic signed [17:0] sum4;
    logic signed [19:0] sum16;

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
        .p     (p),
        .q     (q),
        .t     (t),
        .lut   (lut),
        .phase (phase)
    );

    frequency_detector frequency_detector (
        .clk   (clk),
        .rst_n (rst_n),
        .phase (phase_in),
        .n_div (n_div),
        .error (error),
        .sum4  (sum4),
        .sum16 (sum16)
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
                          input string what, input int want);
        p = run_to(c);
        q = 4'(count_code);
        t = taps;
        #1;
        check(what, phase, want);
    endtask

    task automatic write_lut(input int m, input int value);
        @(negedge clk);
        write   = 1'b1;
        address = 4'(m);
        data    = 10'(value);
        @(negedge clk);
        write   = 1'b0;
    endtask

    // Shows a phase at a falling edge and returns after the rising edge, when
    // the error holds the advance between the two phases shown before.
    task automatic step(input int units);
        @(negedge clk);
        phase_in = 15'(units);
        @(posedge clk);
        #1;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        #12 rst_n = 1'b1;

        // reset LUT, 80 m + 40
        for (int m = 0; m < 9; m++)
            check($sformatf("default entry %0d", m), lut[10 * m +: 10], 80 * m + 40);

        // every coarse code with q = 5 and no tap passed: the count drops to
        // 4 from c = 1 on, so 5 * 1536 + 256 - 40 at c = 0 and
        // 4 * 1536 + (c + 1) * 256 - 40 above
        decode(0, 5, 8'h00, "c = 0", 7896);
        decode(1, 5, 8'h00, "c = 1", 6616);
        decode(2, 5, 8'h00, "c = 2", 6872);
        decode(3, 5, 8'h00, "c = 3", 7128);
        decode(4, 5, 8'h00, "c = 4", 7384);
        decode(5, 5, 8'h00, "c = 5", 7640);

        // c = 1 with q = 6 lies one coarse step after c = 0 with q = 5
        decode(1, 6, 8'h00, "c = 1, q = 6", 8152);

        // LUT subtraction at c = 2, q = 6, which is 8448 - (80 m + 40)
        for (int m = 0; m <= 8; m++)
            decode(2, 6, 8'((1 << m) - 1), $sformatf("m = %0d", m), 8448 - (80 * m + 40));

        // a bubble in the thermometer counts its ones
        decode(2, 6, 8'b0001_0111, "bubble of four", 8448 - 360);

        // a written entry replaces the default, an address above 8 is ignored
        write_lut(3, 700);
        decode(2, 6, 8'b0000_0111, "written entry 3", 8448 - 700);
        write_lut(12, 5);
        check("address 12 ignored", lut[10 * 8 +: 10], 680);

        // wrap below zero: q = 0, c = 0, m = 8 is 256 - 680 = -424
        decode(0, 0, 8'hff, "wrap below zero", 24576 - 424);

        // count below zero: q = 0 with c = 1 is count 15
        decode(1, 0, 8'h00, "count wraps to 15", 15 * 1536 + 512 - 40);

        // wrap at 16 cycles: count 15, c = 5 and a zero residue is 24576
        write_lut(0, 0);
        decode(5, 0, 8'h00, "wrap at 16 cycles", 0);

        // a p that is no single run decodes by its lowest run end
        p = 6'b100101;
        q = 4'd5;
        t = 8'h00;
        #1 check("two runs take the lowest end", phase, 5 * 1536 + 256);

        // frequency error: N = 5 is 7680 units a cycle, and a still phase
        // (a stopped ring) reads as an error of N
        repeat (20) @(posedge clk);
        step(1000);
        step(8680);
        step(18680);
        check("error exact", error, 0);
        step(23000);
        check("error fast", error, 7680 - 10000);
        step(5000);
        check("error slow", error, 7680 - 4320);
        step(5000);
        check("error across the wrap", error, 7680 - 6576);
        // N = 4 from here: the error takes N on the edge that registers the
        // older of its two phases, so the next error still has N = 5
        n_div = 3'd4;
        step(5000);
        check("error ring stopped", error, 7680);
        check("sum of four", sum4, 7680 + 1104 + 3360 - 2320);
        check("sum of sixteen", sum16, 7680 + 1104 + 3360 - 2320 + 0 + 6680 + 10 * 7680);

        // N = 4 and 6 scale the error, with N = 6 set for the second
        n_div = 3'd6;
        step(11144);
        check("N = 4", error, 6144);
        step(20360);
        check("N = 6", error, 9216 - 6144);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "decoder_tb failed");
        $finish;
    end

endmodule
