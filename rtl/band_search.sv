// ----------------------------------------------------------------------------
// band_search.sv   binary band search with a neighbour step
// ----------------------------------------------------------------------------
// Three binary steps at mid fine code keep a band bit when the ring reads
// slow (positive error sum). The third step's band and its neighbour on the
// other side of the target then both have an error sum, and the fourth step
// keeps the one nearer N. Each step asks for its band on one edge, which the
// filter loads on the next, and the first whole cycle at the new band reaches
// the error L edges after that. A step of seven reference cycles sums the
// errors of 6 - L cycles in the shared window and decides on the seventh
// from the registered sum, which keeps the window's adder off the path to
// the next band. The kept band is the last trial, which holds until the
// next start.
//
// While band search is idle its registers also serve the LUT calibration as
// plain storage. bank reads step, trial and measured as one word, and
// bank_load writes bank_next into them. The calibration runs only between a
// gain measurement and the next band search, so the result it overwrites
// is never read again. A start takes priority over the bank, because a
// write of N in calibration restarts band search on an edge that the
// calibration may still load.

`timescale 1ns / 1ps

module band_search #(
    parameter int LATENCY = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               active,
    input  logic               settled,
    input  logic signed [20:0] sum,
    input  logic signed [20:0] saved,
    input  logic [4:0]         taken,
    input  logic               bank_load,
    input  logic [7:0]         bank_next,
    output logic               window_add,
    output logic               window_save,
    output logic               window_clear,
    output logic               load,
    output logic [2:0]         load_band,
    output logic               done,
    output logic [2:0]         result,
    output logic [7:0]         bank
);

    localparam int STEP_CYCLES = 6;
    localparam int SAMPLES     = STEP_CYCLES - LATENCY;

    logic [1:0] step;
    logic [2:0] trial;
    logic [2:0] measured;

    // ------------------------------------------------------------------------
    // Decision of the current step
    // ------------------------------------------------------------------------

    logic       sample;
    logic       decide;
    logic       slow;
    logic [2:0] bit_mask;
    logic [2:0] kept;
    logic [2:0] next_trial;
    logic       finish;

    assign sample   = active && settled && taken != 5'(SAMPLES);
    assign decide   = active && settled && taken == 5'(SAMPLES);
    assign slow     = sum > 0;
    assign bit_mask = 3'b100 >> step;
    assign kept     = slow ? trial : trial & ~bit_mask;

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

    logic [20:0] sum_size;
    logic [20:0] saved_size;
    logic        nearer;

    assign sum_size   = sum < 0 ? 21'(-sum) : 21'(sum);
    assign saved_size = saved < 0 ? 21'(-saved) : 21'(saved);
    assign nearer     = sum_size < saved_size;

    // ------------------------------------------------------------------------
    // Window and code requests
    // ------------------------------------------------------------------------

    assign result       = trial;
    assign bank         = {step, trial, measured};
    assign window_add   = sample;
    assign window_save  = decide && step == 2'd2;
    assign window_clear = start || (decide && step != 2'd2);
    assign load         = start || (decide && !finish);
    assign load_band    = start ? 3'd4 : next_trial;

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= '0;
            trial    <= 3'd4;
            measured <= '0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                step  <= '0;
                trial <= 3'd4;
            end else if (bank_load) begin
                {step, trial, measured} <= bank_next;
            end else if (decide) begin
                if (step == 2'd2)
                    measured <= trial;
                if (finish) begin
                    done  <= 1'b1;
                    trial <= step == 2'd3 ? (nearer ? trial : measured) : kept;
                end else begin
                    step  <= step + 2'd1;
                    trial <= next_trial;
                end
            end
        end
    end

endmodule
