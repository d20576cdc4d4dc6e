// ----------------------------------------------------------------------------
// reference_watchdog.sv   reference loss flag from the ring's clock
// ----------------------------------------------------------------------------
// A 4-bit Gray count of reference edges is sampled on div16 through two
// flip-flops. Between two samples it moves by 1 to 8 over the ring's whole
// range, so two equal samples in a row mean that the reference has stopped.
// The flag sets ref_lost asynchronously, so the first reference edge after a
// gap already sees it, and ref_lost falls through two reference flip-flops
// once the samples move again.
//
// div16 stops with the ring, so the div16 side is held cleared while the ring
// is disabled, and a restart never compares with a sample from before it.
// The crossings are the Gray count into the div16 domain, the loss flag into
// the reference domain, and the ring enable as the div16 side's clear, which
// is released while div16 is still stopped.

`timescale 1ns / 1ps

module reference_watchdog (
    input  logic ref_ck,
    input  logic rst_n,
    input  logic div16,
    input  logic ring_on,
    output logic ref_lost
);

    // ------------------------------------------------------------------------
    // Gray count of reference edges
    // ------------------------------------------------------------------------

    logic [3:0] count;
    logic [3:0] count_next;
    logic [3:0] gray;

    assign count_next = count + 4'd1;

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Samples on div16
    // ------------------------------------------------------------------------

    logic       clear_n;
    logic [3:0] stage;
    logic [3:0] sample;
    logic [3:0] previous;
    logic [1:0] filled;
    logic       loss;

    assign clear_n = rst_n && ring_on;

    always_ff @(posedge div16 or negedge clear_n) begin
        if (!clear_n) begin
            stage    <= '0;
            sample   <= '0;
            previous <= '0;
            filled   <= '0;
            loss     <= 1'b0;
        end else begin
            stage    <= gray;
            sample   <= stage;
            previous <= sample;
            if (filled != 2'd3)
                filled <= filled + 2'd1;
            loss <= filled == 2'd3 && sample == previous;
        end
    end

    // ------------------------------------------------------------------------
    // Flag into the reference domain
    // ------------------------------------------------------------------------

    // The two flip-flops have the loss as their only asynchronous control,
    // and reset reaches the output through a gate instead, because a cell
    // with both an asynchronous set and reset is not used. They settle to
    // zero on the reference edges in reset.

    logic lost_stage;
    logic lost_flag;

    always_ff @(posedge ref_ck or posedge loss) begin
        if (loss) begin
            lost_stage <= 1'b1;
            lost_flag  <= 1'b1;
        end else begin
            lost_stage <= 1'b0;
            lost_flag  <= lost_stage;
        end
    end

    assign ref_lost = lost_flag && rst_n;

endmodule
