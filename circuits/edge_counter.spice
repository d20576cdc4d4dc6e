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
* 0.6 ns after n0 rises at the typical corner and 0.9 ns at the slow corner,
* more than half a ring cycle at the top of the range.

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

* ref_s rises 0.7 to 0.9 ns after the reference at the slow corner, or 0.6
* ns after an n0 rise, while the ripple of that rise still runs. Each bit is
* therefore captured one ripple hop after the bit below it, so every bit
* reads the same count. rsc samples bit 0 and starts a copy of the hop for
* each bit above.
XPs1  rsb   ref_s vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u  $ fanout 3 into rsc stage
XNs1  rsb   ref_s vss  vss  sg13_lv_nmos w=0.75u l=0.13u  $ fanout 3 into rsc stage
XPs2  rsc   rsb   vdd  vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ one capture clock and a hop copy
XNs2  rsc   rsb   vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ one capture clock and a hop copy

Xh1   rsc   rsc1  vdd  vss  edge_counter_hop
Xh2   rsc1  rsc2  vdd  vss  edge_counter_hop
Xh3   rsc2  rsc3  vdd  vss  edge_counter_hop

* the last capture clock carries a hop's input like the others
XPh4  vdd   rsc3  vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ hop input load
XNh4  vss   rsc3  vss  vss  sg13_lv_nmos w=2.0u  l=0.13u  $ hop input load

Xc0   rsc   qb0   q0   vdd  vss  edge_counter_capture
Xc1   rsc1  qb1   q1   vdd  vss  edge_counter_capture
Xc2   rsc2  qb2   q2   vdd  vss  edge_counter_capture
Xc3   rsc3  qb3   q3   vdd  vss  edge_counter_capture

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

* ----------------------------------------------------------------------------
* edge_counter_hop   copy of one ripple hop
* ----------------------------------------------------------------------------
* A toggle stage whose rise of out follows the rise of in as a stage's qb
* follows its clock, its input node pulled down by out as the rise goes on.
* The clocked foot of the output stage is held on, so out falls again with
* in, where a toggle stage would hold its output. It is narrow, so that a
* short strobe keeps its width down the chain of copies.

.subckt edge_counter_hop in out vdd vss
XP1  x    out  vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ as the toggle's input stage
XP2  a    in   x    vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ as the toggle's input stage
XN1  a    out  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ slows the evaluation, as there
XP3  b    in   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ as the precharge
XN2  b    a    y    vss  sg13_lv_nmos w=2.0u  l=0.13u  $ as the evaluate stack
XN3  y    in   vss  vss  sg13_lv_nmos w=2.0u  l=0.13u  $ as the evaluate stack
XP4  out  b    vdd  vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ as the output stage
XN4  out  b    z    vss  sg13_lv_nmos w=1.5u  l=0.13u  $ as the output stage
XN5  z    vdd  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ held on and narrow, so out falls slower than it rises
.ends edge_counter_hop
