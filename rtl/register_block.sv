// ----------------------------------------------------------------------------
// register_block.sv   bus registers of the loop controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module register_block (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic [7:0]  bus_addr,
    input  logic        bus_write,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    // control
    output logic        enable,
    output logic [2:0]  n_div,
    output logic        bypass,
    output logic        use_presets,
    output logic        gain_override,
    output logic        lut_override,
    output logic        cal_start,
    output logic        monitor_clear,
    output logic        n_written,
    output logic [2:0]  preset_band,
    output logic [5:0]  preset_fine,

    // gains in use, written by the bus or by the gain measurement
    input  logic        gain_load,
    input  logic [9:0]  gain_ki_measured,
    input  logic [9:0]  gain_kp_measured,
    output logic [9:0]  gain_ki,
    output logic [9:0]  gain_kp,

    // LUT write port and the entries in use
    output logic        lut_write,
    output logic [3:0]  lut_address,
    output logic [9:0]  lut_data,
    input  logic [89:0] lut,

    // status and read-only values
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        frozen,
    input  logic        ref_lost,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        droop_cycle,
    input  logic        droop_fast,
    input  logic        droop_mean,
    input  logic        holdover,
    input  logic [2:0]  band,
    input  logic [5:0]  fine,
    input  logic [15:0] kdco,
    input  logic [15:0] band_step,
    input  logic [15:0] monitor_min,
    input  logic [15:0] monitor_max
);

    localparam logic [7:0] CONTROL   = 8'h00;
    localparam logic [7:0] STATUS    = 8'h01;
    localparam logic [7:0] CODES     = 8'h02;
    localparam logic [7:0] PRESET    = 8'h03;
    localparam logic [7:0] KI        = 8'h04;
    localparam logic [7:0] KP        = 8'h05;
    localparam logic [7:0] KDCO      = 8'h06;
    localparam logic [7:0] BAND_STEP = 8'h07;
    localparam logic [7:0] MON_MIN   = 8'h08;
    localparam logic [7:0] MON_MAX   = 8'h09;
    localparam logic [7:0] LUT_FIRST = 8'h10;
    localparam logic [7:0] LUT_LAST  = 8'h18;

    localparam int KI_RESET = 128;      // 3 LSB per cycle of error
    localparam int KP_RESET = 64;       // 1.5 LSB per cycle of error

    logic write_control;
    logic n_valid;

    assign write_control = bus_write && bus_addr == CONTROL;
    assign n_valid       = bus_wdata[3:1] >= 3'd4 && bus_wdata[3:1] <= 3'd6;

    // ------------------------------------------------------------------------
    // Strobes
    // ------------------------------------------------------------------------
    // cal_start, monitor_clear and n_written last one cycle and read as zero.
    // They stay on the free-running clock, because a strobe set on a write's
    // edge behind a gate that then closes would never clear.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_start     <= 1'b0;
            monitor_clear <= 1'b0;
            n_written     <= 1'b0;
        end else begin
            cal_start     <= write_control && bus_wdata[8];
            monitor_clear <= write_control && bus_wdata[9];
            n_written     <= write_control && n_valid && bus_wdata[3:1] != n_div;
        end
    end

    // ------------------------------------------------------------------------
    // Writable registers
    // ------------------------------------------------------------------------
    // They are clocked only on a bus write or a load of measured gains. A
    // write of an N other than 4, 5 or 6 keeps the N in use.

    logic config_ck;

    clock_gate config_gate (
        .clk       (clk),
        .enable    (bus_write || gain_load),
        .gated_clk (config_ck)
    );

    always_ff @(posedge config_ck or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            n_div         <= 3'd5;
            bypass        <= 1'b0;
            use_presets   <= 1'b0;
            gain_override <= 1'b0;
            lut_override  <= 1'b0;
            preset_band   <= 3'd4;
            preset_fine   <= 6'd32;
            gain_ki       <= 10'(KI_RESET);
            gain_kp       <= 10'(KP_RESET);
        end else begin
            if (write_control) begin
                enable        <= bus_wdata[0];
                bypass        <= bus_wdata[4];
                use_presets   <= bus_wdata[5];
                gain_override <= bus_wdata[6];
                lut_override  <= bus_wdata[7];
                if (n_valid)
                    n_div <= bus_wdata[3:1];
            end
            if (bus_write && bus_addr == PRESET) begin
                preset_fine <= bus_wdata[5:0];
                preset_band <= bus_wdata[10:8];
            end
            if (bus_write && bus_addr == KI)
                gain_ki <= bus_wdata[9:0];
            else if (gain_load && !gain_override)
                gain_ki <= gain_ki_measured;
            if (bus_write && bus_addr == KP)
                gain_kp <= bus_wdata[9:0];
            else if (gain_load && !gain_override)
                gain_kp <= gain_kp_measured;
        end
    end

    logic lut_addressed;

    assign lut_addressed = bus_addr >= LUT_FIRST && bus_addr <= LUT_LAST;
    assign lut_write     = bus_write && lut_addressed;
    assign lut_address   = 4'(bus_addr - LUT_FIRST);
    assign lut_data      = bus_wdata[9:0];

    // ------------------------------------------------------------------------
    // Read select
    // ------------------------------------------------------------------------
    // The read port registers a one-hot decode of the address, so bus_rdata
    // follows bus_addr one edge later and the path from the select to
    // bus_rdata is a flat AND-OR. No path runs from the bus through the LUT
    // to bus_rdata. An address that names no register selects nothing and
    // reads zero. The select is clocked only when the decode moves.

    localparam int REGISTERS = 10;      // control to monitor_max, 0x00 to 0x09
    localparam int ENTRIES   = 9;       // LUT entries, 0x10 to 0x18
    localparam int SOURCES   = REGISTERS + ENTRIES;

    logic [SOURCES-1:0] decoded;
    logic [SOURCES-1:0] select;
    logic               select_ck;

    always_comb begin
        decoded = '0;
        if (bus_addr < 8'(REGISTERS))
            decoded[bus_addr[3:0]] = 1'b1;
        else if (lut_addressed)
            decoded[REGISTERS + 32'(lut_address)] = 1'b1;
    end

    clock_gate select_gate (
        .clk       (clk),
        .enable    (decoded != select),
        .gated_clk (select_ck)
    );

    always_ff @(posedge select_ck or negedge rst_n) begin
        if (!rst_n)
            select <= SOURCES'(1);
        else
            select <= decoded;
    end

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------

    logic [SOURCES-1:0][15:0] source;

    assign source[CONTROL]   = {8'b0, lut_override, gain_override, use_presets,
                                bypass, n_div, enable};
    assign source[STATUS]    = {state, 3'b0, holdover, droop_mean, droop_fast,
                                droop_cycle, cal_fail, cal_done, ref_lost, frozen,
                                lock};
    assign source[CODES]     = {5'b0, band, 2'b0, fine};
    assign source[PRESET]    = {5'b0, preset_band, 2'b0, preset_fine};
    assign source[KI]        = {6'b0, gain_ki};
    assign source[KP]        = {6'b0, gain_kp};
    assign source[KDCO]      = kdco;
    assign source[BAND_STEP] = band_step;
    assign source[MON_MIN]   = monitor_min;
    assign source[MON_MAX]   = monitor_max;

    for (genvar m = 0; m < ENTRIES; m++) begin : lut_source
        assign source[REGISTERS + m] = {6'b0, lut[10 * m +: 10]};
    end

    always_comb begin
        bus_rdata = '0;
        for (int i = 0; i < SOURCES; i++)
            bus_rdata = bus_rdata | (source[i] & {16{select[i]}});
    end

endmodule
