* ----------------------------------------------------------------------------
* rumflo_core.spice   analog top of the Rumflo clock generator
* ----------------------------------------------------------------------------
* The blocks and the kit's standard cells come from the including deck.

.subckt rumflo_core ref_in en_in band_in0 band_in1 band_in2
+ fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5
+ ck_byp sel rst_n lane
+ p0 p1 p2 p3 p4 p5 q0 q1 q2 q3
+ t0 t1 t2 t3 t4 t5 t6 t7
+ ref_ck div16 dco_on vdd vddl vss drawn=0

* ----------------------------------------------------------------------------
* Reference receiver
* ----------------------------------------------------------------------------

xref_rx      ref_in ref_ck vdd vss                   ref_rx

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* The controller's outputs are placed away from the ring, so each code bit
* is rebuffered beside the DCO and the ring never sees the logic's edges.

xbuf_en      en    en_in    vdd vss                  sg13g2_buf_1
xbuf_band0   band0 band_in0 vdd vss                  sg13g2_buf_1
xbuf_band1   band1 band_in1 vdd vss                  sg13g2_buf_1
xbuf_band2   band2 band_in2 vdd vss                  sg13g2_buf_1
xbuf_fine0   fine0 fine_in0 vdd vss                  sg13g2_buf_1
xbuf_fine1   fine1 fine_in1 vdd vss                  sg13g2_buf_1
xbuf_fine2   fine2 fine_in2 vdd vss                  sg13g2_buf_1
xbuf_fine3   fine3 fine_in3 vdd vss                  sg13g2_buf_1
xbuf_fine4   fine4 fine_in4 vdd vss                  sg13g2_buf_1
xbuf_fine5   fine5 fine_in5 vdd vss                  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Ring oscillator
* ----------------------------------------------------------------------------

xdco         en band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5
+            n0 n1 n2 ck_dco vdd vss                 dco

* ----------------------------------------------------------------------------
* Time-to-digital converter
* ----------------------------------------------------------------------------

xcounter     n0 ref_s q0 q1 q2 q3 div16 vdd vss      edge_counter

xtdc_coarse  ref_ck n0 n1 n2 p0 p1 p2 p3 p4 p5
+            next0 next1 next2 next3 next4 next5
+            ref_s vdd vss                           tdc_coarse

xresidue     ref_ck n0 n1 n2 next0 next1 next2 next3 next4 next5
+            start stop vdd vss                      residue_gen

xfine_line   start stop t0 t1 t2 t3 t4 t5 t6 t7 vdd vss
+                                                    fine_line

* ----------------------------------------------------------------------------
* Output path
* ----------------------------------------------------------------------------

xmux         ck_dco ck_byp sel rst_n ck_out dco_on vdd vss
+                                                    clk_mux
xlane_drv    ck_out lane vddl vss                    lane_drv

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
* Estimates at 0.2 fF/um of routed metal for the floorplan distances given.
* The ring nodes take theirs from ring_wire, as every bench that loads the
* ring does, and drawn=1 leaves out the share inside the DCO's layout.

xwire        n0 n1 n2 vss                            ring_wire  drawn={drawn}

cw_ref_ck    ref_ck vss 25f     $ wire estimate, 120 um receiver to TDC
cw_ref_s     ref_s  vss 10f     $ wire estimate, 50 um TDC to counter
cw_start     start  vss 6f      $ wire estimate, 30 um residue to line
cw_stop      stop   vss 6f      $ wire estimate, 30 um residue to line
cw_ck_dco    ck_dco vss 12f     $ wire estimate, 60 um ring to mux
cw_ck_out    ck_out vss 8f      $ wire estimate, 40 um mux to driver
cw_en        en     vss 4f      $ wire estimate, 20 um code buffer to ring
cw_band0     band0  vss 4f      $ wire estimate, 20 um code buffer to ring
cw_band1     band1  vss 4f      $ wire estimate, 20 um code buffer to ring
cw_band2     band2  vss 4f      $ wire estimate, 20 um code buffer to ring
cw_fine0     fine0  vss 4f      $ wire estimate, 20 um code buffer to ring
cw_fine1     fine1  vss 4f      $ wire estimate, 20 um code buffer to ring
cw_fine2     fine2  vss 4f      $ wire estimate, 20 um code buffer to ring
cw_fine3     fine3  vss 4f      $ wire estimate, 20 um code buffer to ring
cw_fine4     fine4  vss 4f      $ wire estimate, 20 um code buffer to ring
cw_fine5     fine5  vss 4f      $ wire estimate, 20 um code buffer to ring

.ends rumflo_core
