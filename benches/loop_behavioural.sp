* ----------------------------------------------------------------------------
* loop_behavioural.sp   controller closed around a behavioural ring and TDC
* ----------------------------------------------------------------------------
* loop_behavioural.inc is written by loop_behavioural.py into the run folder.
* It holds vsupply and the include of ctrl_cosim, and the folder also holds
* ctrl_cosim.vvp and ring_model.so.

.include loop_behavioural.inc
.option method=trap

* ----------------------------------------------------------------------------
* Supply, reset and reference
* ----------------------------------------------------------------------------

vdd     vdd      0  {vsupply}
vrst    rst_n    0  pwl(0 0 12n 0 12.05n {vsupply})
vref    ref_src  0  pulse(0 {vsupply} 5n 50p 50p 4.95n 10n)
rref    ref_src  ref_ck  50
cref    ref_ck   0  20f

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

xctrl   ref_ck rst_n p0 p1 p2 p3 p4 p5 q0 q1 q2 q3 t0 t1 t2 t3 t4 t5 t6 t7
+       band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 dco_en lock frozen
+       vdd 0 ctrl_cosim vsupply={vsupply}

* ----------------------------------------------------------------------------
* Behavioural ring, counter and TDC
* ----------------------------------------------------------------------------
* The ring's edges leave the model at exact times and reach the analog nodes
* through 30 ps ramps, so the frequency is measured on the nodes themselves.

aring_in  [ref_ck dco_en band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0]
+         [m_ref_ck m_dco_en m_band2 m_band1 m_band0
+          m_fine5 m_fine4 m_fine3 m_fine2 m_fine1 m_fine0] ring_in
.model ring_in adc_bridge in_low={vsupply/2} in_high={vsupply/2}
+         rise_delay=1p fall_delay=1p

aring     [m_ref_ck m_dco_en m_band2 m_band1 m_band0
+          m_fine5 m_fine4 m_fine3 m_fine2 m_fine1 m_fine0]
+         [m_n0 m_n1 m_n2 m_p5 m_p4 m_p3 m_p2 m_p1 m_p0 m_q3 m_q2 m_q1 m_q0
+          m_t7 m_t6 m_t5 m_t4 m_t3 m_t2 m_t1 m_t0] ring_vlog
* The model delay is above the largest time step, so every output leaves at
* its exact time plus a constant instead of at a truncated step.
.model ring_vlog d_cosim simulation="./ring_model.so" delay=100p irreversible=2

aring_out [m_n0 m_n1 m_n2 m_p5 m_p4 m_p3 m_p2 m_p1 m_p0 m_q3 m_q2 m_q1 m_q0
+          m_t7 m_t6 m_t5 m_t4 m_t3 m_t2 m_t1 m_t0]
+         [n0 n1 n2 p5 p4 p3 p2 p1 p0 q3 q2 q1 q0 t7 t6 t5 t4 t3 t2 t1 t0] ring_out
.model ring_out dac_bridge out_low=0 out_high={vsupply} t_rise=30p t_fall=30p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* 40 ps is 50 steps a cycle at 0.5 GHz.

.control
set num_threads=1
tran 40p 2u 0 40p
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref_ck) v(n0) v(dco_en) v(lock) v(frozen) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5)
.endc

.end
