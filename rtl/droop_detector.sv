// ----------------------------------------------------------------------------
// droop_detector.sv   filter freeze on a supply droop or step
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module droop_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               active,
    input  logic               ignore,
    input  logic [2:0]         n_div,
    input  logic signed [15:0] error,
    input  logic [2:0][11:0]   history,
    output logic               frozen,
    output logic               hold,
    output logic               restore,
    output logic               timeout,
    output logic               cycle_acted,
    output logic               mean_acted
);

    localparam int QUIET_CYCLES  = 4;
    localparam int FREEZE_CYCLES = 64;

    // ------------------------------------------------------------------------
    // Thresholds
    // ------------------------------------------------------------------------
    // Per cycle the limit is 5 % of N, |e| > 76.8 N, tested as 5 |e| > 384 N.
    // Over four cycles the mean limit is 1.5 % of N, |sum4| > 92.16 N, tested
    // as 25 |sum4| > 2304 N. Both compare magnitudes, so a supply step up
    // freezes as a droop does. Both are decided on the edge that registers
    // the filter's products from the same error, so the decision reaches the
    // filter with them and off the path from the error. While ignore is high,
    // after a band tracking step, neither rule acts on the step that the loop
    // made itself.

    logic signed [17:0] sum4;
    logic [15:0]        error_size;
    logic [17:0]        sum4_size;
    logic               over_cycle;
    logic               over_mean;

    assign sum4       = 18'(error) + 18'($signed(history[0])) + 18'($signed(history[1]))
                      + 18'($signed(history[2]));
    assign error_size = error < 0 ? 16'(-error) : 16'(error);
    assign sum4_size  = sum4 < 0 ? 18'(-sum4) : 18'(sum4);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            over_cycle <= 1'b0;
            over_mean  <= 1'b0;
        end else begin
            over_cycle <= 19'(error_size) * 19'd5 > 19'(n_div) * 19'd384;
            over_mean  <= 23'(sum4_size) * 23'd25 > 23'(n_div) * 23'd2304;
        end
    end

    logic droop;
    logic drift;
    logic quiet;

    assign droop = !ignore && over_cycle;
    assign drift = !ignore && over_mean;
    assign quiet = !droop && !drift;

    // ------------------------------------------------------------------------
    // Freeze state
    // ------------------------------------------------------------------------
    // A quiet cycle has both the error and the four-cycle mean within their
    // limits. The fourth quiet cycle in a row releases the freeze, and the
    // 64th frozen cycle releases it with timeout, which ends lock. A restore
    // is asked for on every cycle whose four-cycle mean is over its limit.
    // The counts are zero whenever the loop is not frozen, so the state is
    // clocked only while frozen or when a rule acts.

    logic [1:0] quiet_count;
    logic [5:0] freeze_count;
    logic       release_now;
    logic       freeze_ck;

    assign release_now = frozen && quiet && quiet_count == 2'(QUIET_CYCLES - 1);
    assign timeout     = active && frozen && !release_now
                      && freeze_count == 6'(FREEZE_CYCLES - 1);
    assign hold        = active && (frozen || droop || drift);
    assign restore     = active && drift;
    assign cycle_acted = active && droop;
    assign mean_acted  = active && drift;

    clock_gate gate (
        .clk       (clk),
        .enable    (frozen || (active && (droop || drift))),
        .gated_clk (freeze_ck)
    );

    always_ff @(posedge freeze_ck or negedge rst_n) begin
        if (!rst_n) begin
            frozen       <= 1'b0;
            quiet_count  <= '0;
            freeze_count <= '0;
        end else if (!active) begin
            frozen       <= 1'b0;
            quiet_count  <= '0;
            freeze_count <= '0;
        end else if (!frozen) begin
            if (droop || drift) begin
                frozen       <= 1'b1;
                quiet_count  <= '0;
                freeze_count <= 6'd1;
            end
        end else if (release_now || timeout) begin
            frozen       <= 1'b0;
            quiet_count  <= '0;
            freeze_count <= '0;
        end else begin
            quiet_count  <= quiet ? quiet_count + 2'd1 : 2'd0;
            freeze_count <= freeze_count + 6'd1;
        end
    end

endmodule
