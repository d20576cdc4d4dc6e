* ----------------------------------------------------------------------------
* ctrl_cosim.spice   loop controller in d_cosim with analog ports
* ----------------------------------------------------------------------------
* The deck runs in the folder where build.py compiled ctrl_cosim.vvp, because
* ngspice lowers the case of sim_args and an absolute path may not survive.

.subckt ctrl_cosim ref_ck rst_n p0 p1 p2 p3 p4 p5 q0 q1 q2 q3 t0 t1 t2 t3 t4
+ t5 t6 t7 div16 dco_on cfg_ck band0 band1 band2 fine0 fine1 fine2 fine3 fine4
+ fine5 dco_en lock frozen bypass ref_lost vdd vss
+ vsupply=1.2 tedge=50p tclkq=200p

* ----------------------------------------------------------------------------
* Input bridges, threshold at half the supply
* ----------------------------------------------------------------------------

ain  [%vd(ref_ck vss) %vd(rst_n vss) %vd(p0 vss) %vd(p1 vss) %vd(p2 vss)
+    %vd(p3 vss) %vd(p4 vss) %vd(p5 vss) %vd(q0 vss) %vd(q1 vss) %vd(q2 vss)
+    %vd(q3 vss) %vd(t0 vss) %vd(t1 vss) %vd(t2 vss) %vd(t3 vss) %vd(t4 vss)
+    %vd(t5 vss) %vd(t6 vss) %vd(t7 vss) %vd(div16 vss) %vd(dco_on vss)
+    %vd(cfg_ck vss)]
+    [d_ref_ck d_rst_n d_p0 d_p1 d_p2 d_p3 d_p4 d_p5 d_q0 d_q1 d_q2 d_q3 d_t0
+    d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_div16 d_dco_on d_cfg_ck]
+    ctrl_in
.model ctrl_in adc_bridge in_low={vsupply/2} in_high={vsupply/2}
+    rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------
* Each d_cosim instance of a deck needs its own irreversible value, so a
* second digital model in the same deck must use another one.

actrl [d_ref_ck d_rst_n d_p0 d_p1 d_p2 d_p3 d_p4 d_p5 d_q0 d_q1 d_q2 d_q3
+     d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_div16 d_dco_on d_cfg_ck]
+     [d_band0 d_band1 d_band2 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4
+     d_fine5 d_dco_en d_lock d_frozen d_bypass d_ref_lost]
+     ctrl_vlog
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"]
+     delay={tclkq} irreversible=1

* ----------------------------------------------------------------------------
* Output bridges, 0 to the supply
* ----------------------------------------------------------------------------

aout [d_band0 d_band1 d_band2 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5
+    d_dco_en d_lock d_frozen d_bypass d_ref_lost]
+    [band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 dco_en lock
+    frozen bypass ref_lost]
+    ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vsupply}
+    t_rise={tedge} t_fall={tedge}

.ends ctrl_cosim
