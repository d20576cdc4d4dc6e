// ----------------------------------------------------------------------------
// phase_decoder.sv   ring phase from the coarse, count and fine codes
// ----------------------------------------------------------------------------
// The phase is in units of 1/1536 cycle (a coarse step is 256 units) and
// wraps at 16 cycles (24576 units).

`timescale 1ns / 1ps

module phase_decoder (
    input  logic [5:0]  p,
    input  logic [3:0]  q,
    input  logic [7:0]  t,
    input  logic [89:0] lut,
    output logic [14:0] phase
);

    localparam int CYCLE = 1536;
    localparam int STEP  = 256;
    localparam int WRAP  = 16 * CYCLE;

    // ------------------------------------------------------------------------
    // Coarse code
    // ------------------------------------------------------------------------
    // A p that is not one circular run of ones decodes by its lowest run end.

    logic [5:0] run_end;
    logic [2:0] coarse;

    always_comb begin
        for (int i = 0; i < 6; i++)
            run_end[i] = p[i] & ~p[(i + 1) % 6];
        coarse = 3'd0;
        for (int i = 5; i >= 0; i--)
            if (run_end[i])
                coarse = 3'(i);
    end

    // ------------------------------------------------------------------------
    // Fine code and residue
    // ------------------------------------------------------------------------

    logic [3:0] fine_code;
    logic [9:0] residue;

    always_comb begin
        fine_code = '0;
        for (int k = 0; k < 8; k++)
            fine_code = fine_code + 4'(t[k]);
    end

    assign residue = lut[10 * fine_code +: 10];

    // ------------------------------------------------------------------------
    // Phase
    // ------------------------------------------------------------------------

    // The counter is captured on the n0 fall after the next n0 rise unless
    // the first edge after the reference is e1, so q holds one rise too many
    // for every coarse code but 0.

    logic [3:0]         count;
    logic signed [16:0] raw;

    assign count = q - 4'(coarse != 3'd0);
    assign raw   = 17'(count) * 17'(CYCLE) + (17'(coarse) + 17'd1) * 17'(STEP)
                 - 17'(residue);

    always_comb begin
        if (raw < 0)
            phase = 15'(raw + 17'(WRAP));
        else if (raw >= 17'(WRAP))
            phase = 15'(raw - 17'(WRAP));
        else
            phase = 15'(raw);
    end

endmodule
