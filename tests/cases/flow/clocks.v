// ----------------------------------------------------------------------------
// clocks.v   seven flip-flops on every kind of clock path
// ----------------------------------------------------------------------------
// Free-running: direct, through two buffers, through an inverter (a
// falling-edge flip-flop) and through an assign. Gated: two behind the
// clock gate and a buffer. Divided: one on div16. The flow's netlist
// writer escapes names as here.

module rumflo_ctrl (div16,
    enable,
    ref_ck,
    rst_n,
    d,
    q);
 input div16;
 input enable;
 input ref_ck;
 input rst_n;
 input [1:0] d;
 output [6:0] q;

 wire clknet_0_ref_ck;
 wire clknet_1_ref_ck;
 wire ref_ck_n;
 wire ref_ck_alias;
 wire \clock_gate.gated_clk ;
 wire clknet_0_gated;
 wire \hold[0] ;

 sg13g2_buf_8 clkbuf_0_ref_ck (.A(ref_ck),
    .X(clknet_0_ref_ck));
 sg13g2_buf_2 clkbuf_1_ref_ck (.A(clknet_0_ref_ck),
    .X(clknet_1_ref_ck));
 sg13g2_inv_2 clkinv_ref_ck (.A(ref_ck),
    .Y(ref_ck_n));
 sg13g2_lgcp_1 \clock_gate.gate  (.CLK(clknet_1_ref_ck),
    .GATE(enable),
    .GCLK(\clock_gate.gated_clk ));
 sg13g2_buf_4 clkbuf_0_gated (.A(\clock_gate.gated_clk ),
    .X(clknet_0_gated));
 sg13g2_dfrbpq_1 \direct$_DFF_PN0_  (.CLK(ref_ck),
    .D(d[0]),
    .Q(q[0]),
    .RESET_B(rst_n));
 sg13g2_dfrbp_1 \buffered$_DFF_PN0_  (.CLK(clknet_1_ref_ck),
    .D(d[1]),
    .Q(q[1]),
    .Q_N(),
    .RESET_B(rst_n));
 sg13g2_dfrbpq_1 \p_held[0]$_DFF_NN0_  (.CLK(ref_ck_n),
    .D(d[0]),
    .Q(q[2]),
    .RESET_B(rst_n));
 sg13g2_dfrbpq_1 \aliased$_DFF_PN0_  (.CLK(ref_ck_alias),
    .D(d[1]),
    .Q(q[3]),
    .RESET_B(rst_n));
 sg13g2_dfrbpq_1 \hold[0]$_DFFE_PN0P_  (.CLK(clknet_0_gated),
    .D(d[0]),
    .Q(\hold[0] ),
    .RESET_B(rst_n));
 sg13g2_dfrbpq_1 \hold[1]$_DFFE_PN0P_  (.CLK(clknet_0_gated),
    .D(\hold[0] ),
    .Q(q[4]),
    .RESET_B(rst_n));
 sg13g2_dfrbpq_1 \watchdog.stage$_DFF_PN0_  (.CLK(div16),
    .D(d[1]),
    .Q(q[5]),
    .RESET_B(rst_n));
 sg13g2_tielo tie_low (.L_LO(q[6]));
 assign ref_ck_alias = ref_ck;
endmodule
