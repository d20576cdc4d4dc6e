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
// The counter's dynamic stages can pulse div16 falsely while they settle
// after the ring starts, so the first eight samples after the clear are
// never compared. The crossings are the Gray count into the div16 domain,
// the loss flag into the reference domain, and the ring enable as the div16
// side's clear, released through two div16 flip-flops.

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
    // The count is kept in Gray code, so the register that the div16 side
    // samples is the count itself.

    logic [3:0] gray;
    logic [3:0] binary;
    logic [3:0] binary_next;

    always_comb begin
        binary[3] = gray[3];
        for (int i = 2; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
    end

    assign binary_next = binary + 4'd1;

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n)
            gray <= '0;
        else
            gray <= binary_next ^ (binary_next >> 1);
    end

    // ------------------------------------------------------------------------
    // Samples on div16
    // ------------------------------------------------------------------------

    localparam int SETTLE = 8;
    localparam int FILLED = SETTLE + 3;

    logic       clear_n;
    logic [1:0] release_stage;
    logic       watch_n;
    logic [3:0] stage;
    logic [3:0] sample;
    logic [3:0] previous;
    logic [3:0] filled;
    logic       loss;

    assign clear_n = rst_n && ring_on;

    always_ff @(posedge div16 or negedge clear_n) begin
        if (!clear_n)
            release_stage <= '0;
        else
            release_stage <= {release_stage[0], 1'b1};
    end

    assign watch_n = release_stage[1];

    always_ff @(posedge div16 or negedge watch_n) begin
        if (!watch_n) begin
            stage    <= '0;
            sample   <= '0;
            previous <= '0;
            filled   <= '0;
            loss     <= 1'b0;
        end else begin
            stage    <= gray;
            sample   <= stage;
            previous <= sample;
            if (filled != 4'(FILLED))
                filled <= filled + 4'd1;
            loss <= filled == 4'(FILLED) && sample == previous;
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
