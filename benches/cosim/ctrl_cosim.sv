// ----------------------------------------------------------------------------
// ctrl_cosim.sv   rumflo_ctrl with fixed settings for d_cosim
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
    parameter logic [89:0] LUT         = {10'd680, 10'd600, 10'd520, 10'd440, 10'd360,
                                          10'd280, 10'd200, 10'd120, 10'd40}
) (
    input  logic ref_ck,
    input  logic rst_n,
    input  logic p0, p1, p2, p3, p4, p5,
    input  logic q0, q1, q2, q3,
    input  logic t0, t1, t2, t3, t4, t5, t6, t7,
    output logic band0, band1, band2,
    output logic fine0, fine1, fine2, fine3, fine4, fine5,
    output logic dco_en,
    output logic lock,
    output logic frozen
);

    // ------------------------------------------------------------------------
    // LUT load and enable
    // ------------------------------------------------------------------------
    // The controller holds its own reset for two edges after rst_n rises, so
    // the writes start on edge 4 and the enable follows on edge 14.

    localparam int WRITE_FIRST = 4;
    localparam int ENABLE_EDGE = 14;

    logic [3:0] edge_count;
    logic       enable;
    logic       lut_we;
    logic [3:0] lut_addr;

    always_ff @(posedge ref_ck or negedge rst_n) begin
        if (!rst_n) begin
            edge_count <= '0;
            enable     <= 1'b0;
        end else if (!enable) begin
            edge_count <= edge_count + 4'd1;
            enable     <= edge_count == 4'(ENABLE_EDGE - 1);
        end
    end

    assign lut_we   = !enable && edge_count >= 4'(WRITE_FIRST)
                   && edge_count < 4'(WRITE_FIRST + 9);
    assign lut_addr = edge_count - 4'(WRITE_FIRST);

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------

    logic [2:0] band;
    logic [5:0] fine;

    rumflo_ctrl rumflo_ctrl (
        .ref_ck      (ref_ck),
        .rst_n       (rst_n),
        .enable      (enable),
        .n_div       (3'(N_DIV)),
        .preset_band (3'(PRESET_BAND)),
        .preset_fine (6'(PRESET_FINE)),
        .gain_ki     (10'(GAIN_KI)),
        .gain_kp     (10'(GAIN_KP)),
        .p           ({p5, p4, p3, p2, p1, p0}),
        .q           ({q3, q2, q1, q0}),
        .t           ({t7, t6, t5, t4, t3, t2, t1, t0}),
        .lut_we      (lut_we),
        .lut_addr    (lut_addr),
        .lut_data    (lut_we ? LUT[10 * lut_addr +: 10] : 10'd0),
        .dco_en      (dco_en),
        .band        (band),
        .fine        (fine),
        .lock        (lock),
        .frozen      (frozen)
    );

    assign {band2, band1, band0}                      = band;
    assign {fine5, fine4, fine3, fine2, fine1, fine0} = fine;

endmodule
