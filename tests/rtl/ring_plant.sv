// ----------------------------------------------------------------------------
// ring_plant.sv   behavioural ring, counter and TDC for the logic benches
// ----------------------------------------------------------------------------
// The ring's period falls linearly with the fine code, as a capacitor bank's
// does, from 1 / f0(band) at code 0 to 1 / (f0(band) (1 + 63 step)) at code
// 63, and the frequency is scaled by the supply factor. The phase advances
// in 50 ps steps while the ring is enabled. At each rising
// reference edge the TDC codes follow the conventions of the analog blocks:
// the coarse code c counts the ring edges passed since n0 rose, the residue
// r = c + 1 - 6 frac(phase) is the time to the next edge in coarse steps,
// and the fine line passes tap k when r exceeds its threshold. div16 is n0
// divided by 16 and stops with the ring.

`timescale 1ns / 1ps

module ring_plant (
    input  logic       ref_ck,
    input  logic       dco_en,
    input  logic [2:0] band,
    input  logic [5:0] fine,
    output logic [5:0] p,
    output logic [3:0] q,
    output logic [7:0] t,
    output logic       div16
);

    localparam realtime TICK = 0.05;

    real f0 [8];                // GHz at fine code 0
    real step       = 0.0035;   // frequency step per fine LSB over the band, relative
    real supply     = 1.0;      // frequency factor of the supply
    real tap [8];               // tap thresholds in coarse steps
    real phase      = 0.37;     // ring cycles
    int  glitches   = 0;        // false div16 pulses as the ring starts
    bit  glitch     = 0;
    bit  stuck_fine = 0;        // fine line stuck at code 0
    bit  bubble     = 0;        // thermometer with a bubble on every sample
    realtime last_tick = 0;

    initial begin
        for (int b = 0; b < 8; b++)
            f0[b] = 0.28 * (1.18 ** b);
        for (int k = 0; k < 8; k++)
            tap[k] = 0.25 * (k + 1);
        p     = 6'b110001;
        q     = '0;
        t     = '0;
        div16 = 1'b0;
    end

    function automatic real tuned(input int b, input real code);
        real low, high;
        low  = 1.0 / f0[b];
        high = 1.0 / (f0[b] * (1.0 + 63.0 * step));
        return 1.0 / (low - (low - high) * code / 63.0);
    endfunction

    function automatic real frequency();
        return tuned(band, fine) * supply;
    endfunction

    // Phase at the present time, whether or not this time's tick has run
    function automatic real phase_now();
        return dco_en === 1'b1 ? phase + frequency() * ($realtime - last_tick) : phase;
    endfunction

    // ------------------------------------------------------------------------
    // Ring phase and div16
    // ------------------------------------------------------------------------

    always begin
        #(TICK);
        if (dco_en === 1'b1)
            phase += frequency() * TICK;
        last_tick = $realtime;
        div16 = (int'($floor(phase / 8.0)) % 2 == 1) ^ glitch;
    end

    // The counter's dynamic stages can pulse div16 while they settle after
    // the ring starts.
    always @(posedge dco_en)
        for (int k = 0; k < glitches; k++) begin
            #2 glitch = 1;
            #1 glitch = 0;
        end

    // ------------------------------------------------------------------------
    // TDC at the reference edge
    // ------------------------------------------------------------------------

    always @(posedge ref_ck) begin
        real    now, fraction, residue;
        int     whole, coarse, taps;
        now      = phase_now();
        fraction = now - $floor(now);
        whole    = int'($floor(now)) % 16;
        coarse   = int'($floor(6.0 * fraction));
        if (coarse > 5)
            coarse = 5;
        residue = coarse + 1 - 6.0 * fraction;
        taps    = 0;
        for (int k = 0; k < 8; k++)
            if (residue > tap[k])
                taps++;
        #1;
        p = '0;
        for (int i = 0; i < 3; i++)
            p[(coarse - i + 6) % 6] = 1'b1;
        q = 4'((whole + (coarse >= 1 ? 1 : 0)) % 16);
        t = stuck_fine ? 8'h00 : 8'((1 << taps) - 1);
        if (bubble)
            t = 8'b0000_0101;
    end

endmodule
