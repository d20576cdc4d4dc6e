* ----------------------------------------------------------------------------
* residue_gen.spice   stop edge selector and matched start path
* ----------------------------------------------------------------------------

.subckt residue_gen ref_ck n0 n1 n2 next0 next1 next2 next3 next4 next5
+ start stop vdd vss

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* The ring nodes and the reference enter through a splitter like the one
* in tdc_coarse, so the arbiters' decision point and the residue's zero
* move together with the ring's and the reference's edge rates.

Xs0   n0      a0    a3    vdd vss  residue_gen_split
Xs1   n1      a4    a1    vdd vss  residue_gen_split
Xs2   n2      a2    a5    vdd vss  residue_gen_split
Xsr   ref_ck  ar    arc   vdd vss  residue_gen_split

* ----------------------------------------------------------------------------
* Delay lines
* ----------------------------------------------------------------------------
* Every line carries its event as a rising input, so rise and fall skew in
* the lines cannot move one edge against another. The delay exceeds the
* arbiters' decision time, so next is settled before the edge it names
* arrives, and a late decision can only lengthen the residue.

Xd0   a0   lvl0  m0   vdd vss  residue_gen_delay
Xd1   a1   lvl1  m1   vdd vss  residue_gen_delay
Xd2   a2   lvl2  m2   vdd vss  residue_gen_delay
Xd3   a3   lvl3  m3   vdd vss  residue_gen_delay
Xd4   a4   lvl4  m4   vdd vss  residue_gen_delay
Xd5   a5   lvl5  m5   vdd vss  residue_gen_delay
Xdr   ar   refd  rst  vdd vss  residue_gen_delay

* the complement of the reference sees a level's load
Xdc   arc  dcl   vdd vss  residue_gen_delay_input

* wire estimates, each line output runs to its stack
Cw0   lvl0  vss  3f
Cw1   lvl1  vss  3f
Cw2   lvl2  vss  3f
Cw3   lvl3  vss  3f
Cw4   lvl4  vss  3f
Cw5   lvl5  vss  3f
Cwr   refd  vss  3f

* ----------------------------------------------------------------------------
* Stop
* ----------------------------------------------------------------------------
* One two-device stack per edge, the level nearest the node, so every edge
* discharges stop_n through the same path. stop_n is reset from the middle
* of the reference line, after next has closed and before the next start.

XPsr  stop_n  rst    vdd    vdd  sg13_lv_pmos w=0.4u  l=0.13u  $ reset, beats the keeper
XNs0  stop_n  lvl0   s0     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge stack
XNs1  stop_n  lvl1   s1     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge stack
XNs2  stop_n  lvl2   s2     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge stack
XNs3  stop_n  lvl3   s3     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge stack
XNs4  stop_n  lvl4   s4     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge stack
XNs5  stop_n  lvl5   s5     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge stack
XNt0  s0      next0  vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge select
XNt1  s1      next1  vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge select
XNt2  s2      next2  vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge select
XNt3  s3      next3  vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge select
XNt4  s4      next4  vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge select
XNt5  s5      next5  vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge select
XPso  stop    stop_n vdd    vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ fine line input and wire
XNso  stop    stop_n vss    vss  sg13_lv_nmos w=1.0u  l=0.13u  $ fine line input and wire
XPsk  stop_n  stop   vdd    vdd  sg13_lv_pmos w=0.15u l=0.5u   $ weak keeper
XNsk  stop_n  stop   vss    vss  sg13_lv_nmos w=0.15u l=0.5u   $ weak keeper

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* The same node with the delayed reference in one stack and the other five
* stacks idle, so start leaves exactly as a stop edge would. Of the five
* stacks that stop does not select, three have their level high, so their
* middle nodes load stop_n. Three idle stacks here have their upper gate on
* to load start_n alike.

XPtr  start_n rst    vdd    vdd  sg13_lv_pmos w=0.4u  l=0.13u  $ reset, as stop
XNu0  start_n refd   u0     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ edge stack
XNv0  u0      vdd    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ select, always on
XNu1  start_n vdd    u1     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ idle stack, level high
XNu2  start_n vdd    u2     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ idle stack, level high
XNu3  start_n vdd    u3     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ idle stack, level high
XNu4  start_n vss    u4     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ idle stack, level low
XNu5  start_n vss    u5     vss  sg13_lv_nmos w=0.6u  l=0.13u  $ idle stack, level low
XNv1  u1      vss    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ idle select, off
XNv2  u2      vss    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ idle select, off
XNv3  u3      vss    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ idle select, off
XNv4  u4      vss    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ idle select, off
XNv5  u5      vss    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u  $ idle select, off
XPto  start   start_n vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ fine line input and wire
XNto  start   start_n vss   vss  sg13_lv_nmos w=1.0u  l=0.13u  $ fine line input and wire
XPtk  start_n start  vdd    vdd  sg13_lv_pmos w=0.15u l=0.5u   $ weak keeper
XNtk  start_n start  vss    vss  sg13_lv_nmos w=0.15u l=0.5u   $ weak keeper

.ends residue_gen

* ----------------------------------------------------------------------------
* residue_gen_split   true and complement of a node at equal delay
* ----------------------------------------------------------------------------
* As tdc_coarse_split, with a heavier delay load on the true output for a
* delay line input in place of an arbiter. The delay lines carry rising
* events only. The reference passes the same true path, so the splitter's
* delay cancels in the residue and only its skew remains.

.subckt residue_gen_split in t c vdd vss

* input stage, threshold at mid-supply
XP1  inb  in   vdd  vdd  sg13_lv_pmos w=1.88u  l=0.17u  $ ring node load as two inverters
XN1  inb  in   vss  vss  sg13_lv_nmos w=0.75u  l=0.17u

* true output
XP2  t    inb  vdd  vdd  sg13_lv_pmos w=0.6u   l=0.13u  $ rise matches the complement's two stages
XN2  t    inb  vss  vss  sg13_lv_nmos w=0.6u   l=0.13u
XNt  vss  t    vss  vss  sg13_lv_nmos w=1.65u  l=0.13u  $ delay load

* complement output
XPb  cb   inb  vdd  vdd  sg13_lv_pmos w=2.0u   l=0.13u  $ fast rise, early complement fall
XNb  cb   inb  vss  vss  sg13_lv_nmos w=0.9u   l=0.13u
XPc  c    cb   vdd  vdd  sg13_lv_pmos w=1.8u   l=0.13u
XNc  c    cb   vss  vss  sg13_lv_nmos w=1.5u   l=0.13u  $ fast fall, before the true rise

* wire estimates
Cwt  t    vss  3f
Cwc  c    vss  3f
.ends residue_gen_split

* ----------------------------------------------------------------------------
* residue_gen_delay   delay line of four stages
* ----------------------------------------------------------------------------
* The first stage loads the splitter exactly as an arbiter and its level
* load do in tdc_coarse. m is the midpoint, in phase with the input.

.subckt residue_gen_delay in out m vdd vss
XP1  d1   in   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u  $ arbiter request load
XN1  d1   in   vss  vss  sg13_lv_nmos w=1.3u  l=0.13u  $ arbiter request and balance load
XP2  m    d1   vdd  vdd  sg13_lv_pmos w=1.0u  l=0.6u   $ long channel for delay
XN2  m    d1   vss  vss  sg13_lv_nmos w=0.5u  l=0.6u   $ long channel for delay
XP3  d3   m    vdd  vdd  sg13_lv_pmos w=1.0u  l=0.6u   $ long channel for delay
XN3  d3   m    vss  vss  sg13_lv_nmos w=0.5u  l=0.6u   $ long channel for delay
XP4  out  d3   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u  $ sharp edge into one stack gate
XN4  out  d3   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u  $ sharp edge into one stack gate
.ends residue_gen_delay

* ----------------------------------------------------------------------------
* residue_gen_delay_input   first stage of a delay line, as a load
* ----------------------------------------------------------------------------

.subckt residue_gen_delay_input in out vdd vss
XP1  out  in   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u  $ same load as a line input
XN1  out  in   vss  vss  sg13_lv_nmos w=1.3u  l=0.13u  $ same load as a line input
.ends residue_gen_delay_input
