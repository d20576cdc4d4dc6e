// ----------------------------------------------------------------------------
// ctrl_cosim.sv   rumflo_ctrl started through its registers for d_cosim
// ----------------------------------------------------------------------------
// d_cosim maps the ports of the only top module in declaration order, inputs
// first, so every port is a single bit and the order matches ctrl_cosim.spice.

`timescale 1ns / 1ps

module ctrl_cosim #(
    parameter int          PRESET_BAND = 3,
    parameter int          PRESET_FINE = 32,
    parameter int          N_DIV       = 5,
    parameter int          GAIN_KI     = 159,
    parameter int          GAIN_KP     = 85,
    parameter bit          USE_PRESETS = 1'b1,
    parameter logic [89:0] LUT         = {10'd680, 10'd600, 10'd520, 10'd440, 10'd360,
                                          10'd280, 10'd200, 10'd120, 10'd40}
) (
    input  logic ref_ck,
    input  logic rst_n,
    input  logic p0, p1, p2, p3, p4, p5,
    input  logic q0, q1, q2, q3,
    input  logic t0, t1, t2, t3, t4, t5, t6, t7,
    input  logic div16,
    input  logic dco_on,
    input  logic cfg_ck,
    output logic band0, band1, band2,
    output logic fine0, fine1, fine2, fine3, fine4, fine5,
    output logic dco_en,
    output logic lock,
    output logic frozen,
    output logic bypass,
    output logic ref_lost
);

    // ------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------
    // The controller holds its own reset for two edges after rst_n rises, so
    // the writes are taken from edge 3 on: preset, ki, kp, the nine LUT
    // entries, and control last, which starts the loop from the presets with
    // the written gains and LUT. With USE_PRESETS clear, control sets enable,
    // N and lut_override only, so the controller searches the band and
    // measures its gains from enable. The preset write then goes unused, and
    // the measurement overwrites the written gains.
    //
    // Every write but control is taken on cfg_ck, a fast clock that the deck
    // stops low after the writes, because on ref_ck they cost 16 reference
    // cycles of the transistor run with the ring still off. The controller
    // moves to ref_ck on a falling edge of ref_ck after the last of them,
    // while both clocks are low, and control is written on ref_ck. A deck
    // that ties cfg_ck to ref_ck takes every write on ref_ck.

    localparam int WRITE_FIRST = 2;
    localparam int WRITES      = 13;
    localparam int CONTROL_AT  = WRITE_FIRST + WRITES - 1;

    localparam logic [15:0] CONTROL = 16'h0081 | 16'(N_DIV << 1)
                                    | (USE_PRESETS ? 16'h0060 : 16'h0000);

    logic [4:0]  edge_count;
    logic [4:0]  step;
    logic        bus_write;
    logic [7:0]  bus_addr;
    logic [15:0] bus_wdata;
    logic [15:0] bus_rdata;
    logic        ctrl_ck;

    // The deck holds rst_n low from the start, so no falling edge resets
    // on_ref before ref_ck first falls. It starts at 0 here, because an
    // unknown select gives the controller an unknown clock, which the clock
    // gate's latch holds, and the writes on cfg_ck would be lost.
    logic        on_ref = 1'b0;

    // clock of the controller and the writes
    assign ctrl_ck = on_ref ? ref_ck : cfg_ck;

    always_ff @(negedge ref_ck or negedge rst_n) begin
        if (!rst_n)
            on_ref <= 1'b0;
        else if (edge_count == 5'(CONTROL_AT))
            on_ref <= 1'b1;
    end

    always_ff @(posedge ctrl_ck or negedge rst_n) begin
        if (!rst_n)
            edge_count <= '0;
        else if (edge_count != 5'(WRITE_FIRST + WRITES)
                 && (edge_count != 5'(CONTROL_AT) || on_ref))
            edge_count <= edge_count + 5'd1;
    end

    assign step      = edge_count - 5'(WRITE_FIRST);
    assign bus_write = edge_count >= 5'(WRITE_FIRST)
                    && edge_count < 5'(WRITE_FIRST + WRITES)
                    && (edge_count != 5'(CONTROL_AT) || on_ref);

    always_comb begin
        bus_addr  = 8'h00;
        bus_wdata = CONTROL;
        case (step)
            5'd0:    begin bus_addr = 8'h03; bus_wdata = 16'({PRESET_BAND[2:0], 2'b0, PRESET_FINE[5:0]}); end
            5'd1:    begin bus_addr = 8'h04; bus_wdata = 16'(GAIN_KI); end
            5'd2:    begin bus_addr = 8'h05; bus_wdata = 16'(GAIN_KP); end
            5'd12:   begin bus_addr = 8'h00; bus_wdata = CONTROL; end
            default: begin bus_addr = 8'h10 + 8'(step - 5'd3);
                           bus_wdata = 16'(LUT[10 * (step - 5'd3) +: 10]); end
        endcase
    end

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------

    logic [2:0] band;
    logic [5:0] fine;

    rumflo_ctrl rumflo_ctrl (
        .ref_ck    (ctrl_ck),
        .rst_n     (rst_n),
        .div16     (div16),
        .dco_on    (dco_on),
        .p         ({p5, p4, p3, p2, p1, p0}),
        .q         ({q3, q2, q1, q0}),
        .t         ({t7, t6, t5, t4, t3, t2, t1, t0}),
        .bus_addr  (bus_addr),
        .bus_write (bus_write),
        .bus_wdata (bus_wdata),
        .bus_rdata (bus_rdata),
        .dco_en    (dco_en),
        .band      (band),
        .fine      (fine),
        .bypass    (bypass),
        .lock      (lock),
        .frozen    (frozen),
        .ref_lost  (ref_lost)
    );

    assign {band2, band1, band0}                      = band;
    assign {fine5, fine4, fine3, fine2, fine1, fine0} = fine;

endmodule
