// ----------------------------------------------------------------------------
// ring_model.v   behavioural ring, counter and TDC for d_cosim
// ----------------------------------------------------------------------------
// Built with Verilator, because a deck holds only one Icarus simulation and
// that one is the controller. vlnggen maps one input and one output vector,
// most significant bit first:
//   control = {ref_ck, dco_en, band[2:0], fine[5:0]}
//   sense   = {n0, n1, n2, p[5:0], q[3:0], t[7:0]}
// ring_model_table.vh is written by the bench into its run folder and gives
// period_ps(band, fine), tap_ps(k), START_PS and SETTLE_PS.

`timescale 1ps / 1fs

module ring_model (
    input  wire [10:0] control,
    output wire [20:0] sense
);

    `include "ring_model_table.vh"

    wire       ref_ck = control[10];
    wire       enable = control[9];
    wire [2:0] band   = control[8:6];
    wire [5:0] fine   = control[5:0];

    // ------------------------------------------------------------------------
    // Ring
    // ------------------------------------------------------------------------
    // Edges in time order are n0 rise, n1 fall, n2 rise, n0 fall, n1 rise and
    // n2 fall. Each edge takes a sixth of the period that the codes give at
    // the edge before it. A stopped ring waits for n0 to rise.

    reg     n0 = 1'b0;
    reg     n1 = 1'b1;
    reg     n2 = 1'b0;
    reg     running = 1'b0;
    integer next_edge = 0;
    integer rises = 0;
    real    next_time = 0.0;

    // verilator lint_off ZERODLY
    always begin
        wait (enable);
        running   = 1'b1;
        next_time = $realtime + START_PS;
        while (enable) begin
            #(next_time - $realtime);
            case (next_edge)
                0:       begin n0 = 1'b1; rises = (rises + 1) % 16; end
                1:       n1 = 1'b0;
                2:       n2 = 1'b1;
                3:       n0 = 1'b0;
                4:       n1 = 1'b1;
                default: n2 = 1'b0;
            endcase
            next_edge = (next_edge + 1) % 6;
            next_time = next_time + period_ps(band, fine) / 6.0;
        end
        running = 1'b0;
    end
    // verilator lint_on ZERODLY

    // ------------------------------------------------------------------------
    // TDC
    // ------------------------------------------------------------------------
    // p is the after-edge level of each edge, so the run of ones ends at the
    // last edge passed. The counter reads one more rise when n0 is low, as
    // the capture on ref_s does. Tap k reads 1 when it lies before the next
    // edge. The outputs change SETTLE_PS after the reference edge.

    reg  [5:0] p = 6'b111000;
    reg  [3:0] q = 4'd0;
    reg  [7:0] t = 8'd0;
    reg  [5:0] p_next;
    reg  [3:0] q_next;
    reg  [7:0] t_next;
    real       residue;
    integer    k;

    always @(posedge ref_ck) begin
        residue = running ? next_time - $realtime : 0.0;
        p_next  = {~n2, n1, ~n0, n2, ~n1, n0};
        q_next  = 4'((rises + (n0 ? 0 : 1)) % 16);
        for (k = 0; k < 8; k = k + 1)
            t_next[k] = tap_ps(k) < residue;
        #(SETTLE_PS);
        p = p_next;
        q = q_next;
        t = t_next;
    end

    assign sense = {n0, n1, n2, p, q, t};

endmodule
