// ----------------------------------------------------------------------------
// band_search.sv   binary band search with a neighbour step
// ----------------------------------------------------------------------------
// Three binary steps at mid fine code keep a band bit when the ring reads
// slow (positive error sum). The third step's band and its neighbour on the
// other side of the target then both have an error sum, and the fourth step
// keeps the one nearer N. Each step asks for its band on one edge, which the
// filter loads on the next, and the first whole cycle at the new band reaches
// error_next L edges after that. A step of six reference cycles therefore
// sums the errors of 6 - L cycles.

`timescale 1ns / 1ps

module band_search #(
    parameter int LATENCY = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               active,
    input  logic signed [15:0] error_next,
    output logic               load,
    output logic [2:0]         load_band,
    output logic               done,
    output logic [2:0]         result
);

    localparam int STEP_CYCLES = 6;
    localparam int SAMPLES     = STEP_CYCLES - LATENCY;

    logic [1:0]         step;
    logic [2:0]         trial;
    logic [2:0]         dwell;
    logic [2:0]         taken;
    logic signed [17:0] sum;
    logic [2:0]         measured;
    logic signed [17:0] measured_sum;
    logic signed [17:0] final_sum;
    logic               comparing;

    // ------------------------------------------------------------------------
    // Decision of the current step
    // ------------------------------------------------------------------------

    logic               sample;
    logic               decide;
    logic signed [17:0] total;
    logic               slow;
    logic [2:0]         bit_mask;
    logic [2:0]         kept;
    logic [2:0]         next_trial;
    logic               finish;

    assign sample     = active && dwell >= 3'(LATENCY);
    assign decide     = sample && taken == 3'(SAMPLES - 1);
    assign total      = sum + 18'(error_next);
    assign slow       = total > 0;
    assign bit_mask   = 3'b100 >> step;
    assign kept       = slow ? trial : trial & ~bit_mask;

    always_comb begin
        next_trial = kept | (bit_mask >> 1);
        finish     = 1'b0;
        case (step)
            2'd2: begin
                next_trial = slow ? trial + 3'd1 : trial - 3'd1;
                if (slow && trial == 3'd7)
                    finish = 1'b1;
            end
            2'd3:
                finish = 1'b1;
            default: ;
        endcase
    end

    // ------------------------------------------------------------------------
    // Neighbour comparison
    // ------------------------------------------------------------------------
    // The fourth step's sum is compared with the third's on the edge after
    // it, to keep the magnitudes off the path from error_next.

    logic [17:0] measured_size;
    logic [17:0] final_size;

    assign measured_size = measured_sum < 0 ? 18'(-measured_sum) : 18'(measured_sum);
    assign final_size    = final_sum < 0 ? 18'(-final_sum) : 18'(final_sum);

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    assign load      = start || (decide && !finish);
    assign load_band = start ? 3'd4 : next_trial;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= '0;
            trial         <= 3'd4;
            dwell         <= '0;
            taken         <= '0;
            sum           <= '0;
            measured      <= '0;
            measured_sum  <= '0;
            final_sum     <= '0;
            comparing     <= 1'b0;
            done          <= 1'b0;
            result        <= 3'd4;
        end else begin
            done      <= 1'b0;
            comparing <= 1'b0;
            if (start) begin
                step  <= '0;
                trial <= 3'd4;
                dwell <= '0;
                taken <= '0;
                sum   <= '0;
            end else if (active) begin
                if (dwell != 3'd7)
                    dwell <= dwell + 3'd1;
                if (sample) begin
                    sum   <= total;
                    taken <= taken + 3'd1;
                end
                if (comparing) begin
                    done   <= 1'b1;
                    result <= final_size < measured_size ? trial : measured;
                end
                if (decide) begin
                    if (step == 2'd2) begin
                        measured     <= trial;
                        measured_sum <= total;
                    end
                    if (finish && step == 2'd3) begin
                        final_sum <= total;
                        comparing <= 1'b1;
                    end else if (finish) begin
                        done   <= 1'b1;
                        result <= kept;
                    end else begin
                        step  <= step + 2'd1;
                        trial <= next_trial;
                        dwell <= '0;
                        taken <= '0;
                        sum   <= '0;
                    end
                end
            end
        end
    end

endmodule
