* ----------------------------------------------------------------------------
* edge_counter.spice   4-bit TSPC ripple counter with held capture
* ----------------------------------------------------------------------------

.subckt edge_counter ck ref_s q0 q1 q2 q3 div16 vdd vss

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* The first stage is the ring node's load. tdc_coarse carries a copy of it
* on n1 and n2.

XPk1  ckb   ck    vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ small ring node load
XNk1  ckb   ck    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ small ring node load
XPk2  ckc   ckb   vdd  vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ sharp edge into first stage
XNk2  ckc   ckb   vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ sharp edge into first stage

* ----------------------------------------------------------------------------
* Ripple counter
* ----------------------------------------------------------------------------
* Each stage toggles on the rise of the previous inverted bit, that is on
* the fall of the previous count bit, so q counts up. Bit 3 settles about
* 0.7 ns after n0 rises at the typical corner, more than half a cycle at
* 0.94 GHz, so the capture below comes well after the n0 fall.

Xb0   ckc   qb0   vdd  vss  edge_counter_toggle
Xb1   qb0   qb1   vdd  vss  edge_counter_toggle
Xb2   qb1   qb2   vdd  vss  edge_counter_toggle
Xb3   qb2   qb3   vdd  vss  edge_counter_toggle

* free-running top bit, never stopped by ref_s
XPd   div16 qb3   vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ watchdog clock and wire
XNd   div16 qb3   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ watchdog clock and wire

* ----------------------------------------------------------------------------
* Capture
* ----------------------------------------------------------------------------

* ref_s rises 0.2 to 0.45 ns after an n0 fall, or later when the arbiters
* decide late. The count is stable from the ripple's end to the next n0
* rise, so the two stages to the capture clock are kept as short as their
* load allows, to leave the most room for a late decision.
XPs1  rsb   ref_s vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u  $ fanout 3 into rsc stage
XNs1  rsb   ref_s vss  vss  sg13_lv_nmos w=0.75u l=0.13u  $ fanout 3 into rsc stage
XPs2  rsc   rsb   vdd  vdd  sg13_lv_pmos w=4.0u  l=0.13u  $ four capture clocks
XNs2  rsc   rsb   vss  vss  sg13_lv_nmos w=2.0u  l=0.13u  $ four capture clocks

Xc0   rsc   qb0   q0   vdd  vss  edge_counter_capture
Xc1   rsc   qb1   q1   vdd  vss  edge_counter_capture
Xc2   rsc   qb2   q2   vdd  vss  edge_counter_capture
Xc3   rsc   qb3   q3   vdd  vss  edge_counter_capture

.ends edge_counter

* ----------------------------------------------------------------------------
* edge_counter_toggle   TSPC flip-flop fed back as a divide-by-two
* ----------------------------------------------------------------------------
* qb is the inverted count bit. It is dynamic while ck is low, for at most
* half of the slowest stage's period.

.subckt edge_counter_toggle ck qb vdd vss
XP1  x    qb   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ input stage, half a cycle to settle
XP2  a    ck   x    vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ input stage, half a cycle to settle
XN1  a    qb   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ input stage, half a cycle to settle
XP3  b    ck   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ precharge, half a cycle to settle
XN2  b    a    y    vss  sg13_lv_nmos w=2.0u  l=0.13u  $ evaluate, on the ripple path
XN3  y    ck   vss  vss  sg13_lv_nmos w=2.0u  l=0.13u  $ evaluate, on the ripple path
XP4  qb   b    vdd  vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ drives next stage clock
XN4  qb   b    z    vss  sg13_lv_nmos w=1.5u  l=0.13u  $ drives next stage clock
XN5  z    ck   vss  vss  sg13_lv_nmos w=1.5u  l=0.13u  $ drives next stage clock
.ends edge_counter_toggle

* ----------------------------------------------------------------------------
* edge_counter_capture   TSPC flip-flop with a static held output
* ----------------------------------------------------------------------------
* q = not(d) at the rise of ck, so the inverted count bit is captured as the
* count bit. The keeper holds the output node between captures.

.subckt edge_counter_capture ck d q vdd vss
XP1  x    d    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ input stage, small load on the count
XP2  a    ck   x    vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ input stage, small load on the count
XN1  a    d    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ input stage, small load on the count
XP3  b    ck   vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ precharge
XN2  b    a    y    vss  sg13_lv_nmos w=1.0u  l=0.13u  $ evaluate
XN3  y    ck   vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ evaluate
XP4  o    b    vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ output stage
XN4  o    b    z    vss  sg13_lv_nmos w=1.0u  l=0.13u  $ output stage
XN5  z    ck   vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ output stage
XP6  ob   o    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ keeper forward
XN6  ob   o    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ keeper forward
XP7  o    ob   vdd  vdd  sg13_lv_pmos w=0.15u l=0.5u   $ weak keeper
XN7  o    ob   vss  vss  sg13_lv_nmos w=0.15u l=0.5u   $ weak keeper
XP8  q    ob   vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ drives the output wire
XN8  q    ob   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ drives the output wire
.ends edge_counter_capture
