* ----------------------------------------------------------------------------
* tdc_coarse.spice   six ring-edge arbiters, coarse code and capture
* ----------------------------------------------------------------------------

.subckt tdc_coarse ref_ck n0 n1 n2 p0 p1 p2 p3 p4 p5
+ next0 next1 next2 next3 next4 next5 ref_s vdd vss

* ----------------------------------------------------------------------------
* Ring levels
* ----------------------------------------------------------------------------
* Edge i is decided on its after-edge level: e0 n0 high, e1 n1 low, e2 n2
* high, e3 n0 low, e4 n1 high, e5 n2 low.

Xs0   n0  lvl0  lvl3  vdd vss  tdc_coarse_split
Xs1   n1  lvl4  lvl1  vdd vss  tdc_coarse_split
Xs2   n2  lvl2  lvl5  vdd vss  tdc_coarse_split

* The counter clocks on n0 alone, so n1 and n2 carry a copy of its clock
* input to keep the three ring nodes equally loaded.
XPc1  cd1  n1   vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ copy of counter input
XNc1  cd1  n1   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ copy of counter input
XPc2  cd2  n2   vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ copy of counter input
XNc2  cd2  n2   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ copy of counter input

* capture logic loads lvl0 with 0.75 um and lvl3 with 0.5 um of gate, the
* other levels get the same gate area
XNd0  vss  lvl0  vss  vss  sg13_lv_nmos w=0.25u l=0.13u  $ level load balance
XNd1  vss  lvl1  vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ level load balance
XNd2  vss  lvl2  vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ level load balance
XNd3  vss  lvl3  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ level load balance
XNd4  vss  lvl4  vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ level load balance
XNd5  vss  lvl5  vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ level load balance

* wire estimates, each level runs to its arbiter
Cw0   lvl0  vss  3f
Cw1   lvl1  vss  3f
Cw2   lvl2  vss  3f
Cw3   lvl3  vss  3f
Cw4   lvl4  vss  3f
Cw5   lvl5  vss  3f

* ----------------------------------------------------------------------------
* Reference tree
* ----------------------------------------------------------------------------
* ref_t drives six arbiters as a level drives one. The input stage is
* undersized on purpose, so that an arbiter decides about 50 ps after the
* edge that residue_gen would pass with zero residue. A residue near a
* coarse boundary is then small and positive rather than negative, which
* the fine line cannot measure. The clock branch has its own input stage.
* Both branches follow a delay pair of about 50 ps at tt, which repays the
* longer true path of the splitters, so that the decision keeps its place
* against the residue's zero.

XPdl1 refx  ref_ck vdd  vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ delay pair, as the old input stages' load
XNdl1 refx  ref_ck vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ delay pair
XPdl2 refd  refx   vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ delay pair
XNdl2 refd  refx   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ delay pair
XPr1  refb  refd   vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ slow, sets decision before residue zero
XNr1  refb  refd   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ slow, sets decision before residue zero
XPr2  ref_t refb   vdd  vdd  sg13_lv_pmos w=7.2u  l=0.13u  $ six level output stages
XNr2  ref_t refb   vss  vss  sg13_lv_nmos w=3.6u  l=0.13u  $ six level output stages
XNrd  vss   ref_t  vss  vss  sg13_lv_nmos w=3.0u  l=0.13u  $ six level load balances

* wire estimate, ref_t runs along the six arbiters
Cwr   ref_t vss  18f

XPr3  refc  refd   vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ clock branch input
XNr3  refc  refd   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ clock branch input
XPr4  refl  refc   vdd  vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ latch and gating clock
XNr4  refl  refc   vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ latch and gating clock
XPr5  refn  refl   vdd  vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ latch clock complement
XNr5  refn  refl   vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ latch clock complement
XPr6  refk  refn   vdd  vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ twelve hold gates and resets
XNr6  refk  refn   vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ twelve hold gates and resets

* ----------------------------------------------------------------------------
* Arbiters
* ----------------------------------------------------------------------------

Xa0   lvl0  ref_t refk refl refn  ga0  gb0  p0  vdd vss  tdc_coarse_arbiter
Xa1   lvl1  ref_t refk refl refn  ga1  gb1  p1  vdd vss  tdc_coarse_arbiter
Xa2   lvl2  ref_t refk refl refn  ga2  gb2  p2  vdd vss  tdc_coarse_arbiter
Xa3   lvl3  ref_t refk refl refn  ga3  gb3  p3  vdd vss  tdc_coarse_arbiter
Xa4   lvl4  ref_t refk refl refn  ga4  gb4  p4  vdd vss  tdc_coarse_arbiter
Xa5   lvl5  ref_t refk refl refn  ga5  gb5  p5  vdd vss  tdc_coarse_arbiter

* ----------------------------------------------------------------------------
* First edge after the reference
* ----------------------------------------------------------------------------
* next[j] = edge j-1 won and the reference beat edge j. refl closes every
* next before the arbiters release, because a released arbiter hands its
* grant to a waiting level and would otherwise pulse next.

Xn0   ga5  gb0  refl  next0  vdd vss  tdc_coarse_and3
Xn1   ga0  gb1  refl  next1  vdd vss  tdc_coarse_and3
Xn2   ga1  gb2  refl  next2  vdd vss  tdc_coarse_and3
Xn3   ga2  gb3  refl  next3  vdd vss  tdc_coarse_and3
Xn4   ga3  gb4  refl  next4  vdd vss  tdc_coarse_and3
Xn5   ga4  gb5  refl  next5  vdd vss  tdc_coarse_and3

* ----------------------------------------------------------------------------
* Counter capture
* ----------------------------------------------------------------------------
* ref_s rises once a reference cycle. With next at e1 the count has not
* moved since the reference, and ref_s follows the decision itself.
* Otherwise it follows the next n0 rise, which arm records, and the decoder
* takes one from q. The e1 arbiter alone picks the branch, so a near-tie at
* any other edge changes neither the capture nor the count, and a late e1
* decision has five sixths of a cycle before the next n0 rise. edge_counter
* captures each bit one ripple hop after the bit below it, so a capture
* while the ripple runs still reads one count. The capture comes at most
* five sixths of a ring cycle and the chain after the reference.

* seen, set by n0 low once the reference is high
XPsn  seen_n refk  vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ reset while reference low
XNsn  seen_n lvl3  seen_m vss  sg13_lv_nmos w=0.5u  l=0.13u  $ set stack
XNsr  seen_m refk  vss    vss  sg13_lv_nmos w=0.5u  l=0.13u  $ set stack
XPsi  seen   seen_n vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ one stack gate
XNsi  seen   seen_n vss   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ one stack gate
XPsk  seen_n seen  vdd    vdd  sg13_lv_pmos w=0.15u l=0.5u   $ weak keeper
XNsk  seen_n seen  vss    vss  sg13_lv_nmos w=0.15u l=0.5u   $ weak keeper

* arm, set by n0 high with next at e4, e5 or e0, or at e2 or e3 after seen
XParm  arm_n refk  vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ reset while reference low
XNarm  arm_n lvl0  arm_m vss  sg13_lv_nmos w=0.75u l=0.13u  $ set stack, three deep
XNar4  arm_m next4 vss   vss  sg13_lv_nmos w=0.5u  l=0.13u  $ set stack
XNar5  arm_m next5 vss   vss  sg13_lv_nmos w=0.5u  l=0.13u  $ set stack
XNar0  arm_m next0 vss   vss  sg13_lv_nmos w=0.5u  l=0.13u  $ set stack
XNars  arm_m seen  arm_s vss  sg13_lv_nmos w=0.75u l=0.13u  $ set stack, three deep
XNar2  arm_s next2 vss   vss  sg13_lv_nmos w=0.75u l=0.13u  $ set stack, three deep
XNar3  arm_s next3 vss   vss  sg13_lv_nmos w=0.75u l=0.13u  $ set stack, three deep
XPai   arm   arm_n vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ one stack gate
XNai   arm   arm_n vss   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ one stack gate
XPak   arm_n arm   vdd   vdd  sg13_lv_pmos w=0.15u l=0.5u   $ weak keeper
XNak   arm_n arm   vss   vss  sg13_lv_nmos w=0.15u l=0.5u   $ weak keeper

* capture, set by next at e1 or by arm
XPcap  cap_n refk  vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ reset while reference low
XNca1  cap_n next1 vss   vss  sg13_lv_nmos w=0.5u  l=0.13u  $ this cycle
XNcaa  cap_n arm   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u  $ after the next n0 rise
XPci   ref_s cap_n vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u  $ counter clock and wire
XNci   ref_s cap_n vss   vss  sg13_lv_nmos w=1.0u  l=0.13u  $ counter clock and wire
XPck   cap_n ref_s vdd   vdd  sg13_lv_pmos w=0.15u l=0.5u   $ weak keeper
XNck   cap_n ref_s vss   vss  sg13_lv_nmos w=0.15u l=0.5u   $ weak keeper

.ends tdc_coarse

* ----------------------------------------------------------------------------
* tdc_coarse_split   true and complement of a node at equal delay
* ----------------------------------------------------------------------------
* The arbiters act on rising levels only, so the complement's rise after a
* node fall is matched to the true output's rise after a node rise, on the
* ring's own slow edges. Both come through one input stage, because the
* node's slope turns any difference of threshold into skew, about 1 ps a
* millivolt at 0.4 GHz. At 0.17 um and a pull-up ratio of 2.5 its threshold
* stays within 10 mV of mid-supply at every process, supply and temperature.
* The complement then takes two stages and the true output one, slowed by a
* gate load, so that both rise together. The complement stages are skewed,
* so that it falls 18 ps or more before the true output rises, because the
* capture logic reads lvl3 and lvl0 together. The true path is about 50 ps
* longer than a plain buffer, which the reference tree's input pair repays.

.subckt tdc_coarse_split in t c vdd vss

* input stage, threshold at mid-supply
XP1  inb  in   vdd  vdd  sg13_lv_pmos w=1.88u  l=0.17u  $ ring node load as two inverters
XN1  inb  in   vss  vss  sg13_lv_nmos w=0.75u  l=0.17u

* true output
XP2  t    inb  vdd  vdd  sg13_lv_pmos w=0.6u   l=0.13u  $ rise matches the complement's two stages
XN2  t    inb  vss  vss  sg13_lv_nmos w=0.6u   l=0.13u
XNt  vss  t    vss  vss  sg13_lv_nmos w=1.25u  l=0.13u  $ delay load

* complement output
XPb  cb   inb  vdd  vdd  sg13_lv_pmos w=2.0u   l=0.13u  $ fast rise, early complement fall
XNb  cb   inb  vss  vss  sg13_lv_nmos w=0.9u   l=0.13u
XPc  c    cb   vdd  vdd  sg13_lv_pmos w=1.8u   l=0.13u
XNc  c    cb   vss  vss  sg13_lv_nmos w=1.5u   l=0.13u  $ fast fall, before the true rise
.ends tdc_coarse_split

* ----------------------------------------------------------------------------
* tdc_coarse_arbiter   MUTEX with filter, grant hold and output latch
* ----------------------------------------------------------------------------
* Two cross-coupled NAND2 decide between the ring level and the reference.
* The level side holds its grant while refk is high, so a level that falls
* after the decision cannot hand the grant to the reference.

.subckt tdc_coarse_arbiter lvl ref_t refk refl refn ga gb p vdd vss

* level NAND with grant hold, outa = not(outb and (lvl or (refk and ga)))
XNa1  outa  outb  na1   vss  sg13_lv_nmos w=0.8u  l=0.13u  $ cross-coupled input
XNa2  na1   lvl   vss   vss  sg13_lv_nmos w=0.8u  l=0.13u  $ request, as reference side
XNa3  na1   refk  na3   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ grant hold
XNa4  na3   ga    vss   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ grant hold
XPa1  outa  outb  vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u  $ cross-coupled input
XPa2  pa2   lvl   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u  $ request, doubled for series pair
XPa3  outa  refk  pa2   vdd  sg13_lv_pmos w=1.2u  l=0.13u  $ grant hold
XPa4  outa  ga    pa2   vdd  sg13_lv_pmos w=1.2u  l=0.13u  $ grant hold

* reference NAND
XNb1  outb  outa  nb1   vss  sg13_lv_nmos w=0.8u  l=0.13u  $ cross-coupled input
XNb2  nb1   ref_t vss   vss  sg13_lv_nmos w=0.8u  l=0.13u  $ request
XPb1  outb  outa  vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u  $ cross-coupled input
XPb2  outb  ref_t vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u  $ request, load equal to level side

* metastability filter, each grant is powered from the other NAND output
XPfa  ga    outa  outb  vdd  sg13_lv_pmos w=0.8u  l=0.13u  $ passes only a clear decision
XNfa  ga    outa  vss   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ passes only a clear decision
XPfb  gb    outb  outa  vdd  sg13_lv_pmos w=0.8u  l=0.13u  $ passes only a clear decision
XNfb  gb    outb  vss   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ passes only a clear decision

* p latch, open while the reference is high, p = ga
XNl1  hold  refl  outa  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ small load on the MUTEX
XPl1  hold  refn  outa  vdd  sg13_lv_pmos w=0.3u  l=0.13u  $ small load on the MUTEX
XPl2  p     hold  vdd   vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ drives the output wire
XNl2  p     hold  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u  $ drives the output wire
XPk1  pk1   p     vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u  $ keeper
XPk2  hold  refl  pk1   vdd  sg13_lv_pmos w=0.3u  l=0.13u  $ keeper off while open
XNk2  hold  refn  nk1   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ keeper off while open
XNk1  nk1   p     vss   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ keeper
.ends tdc_coarse_arbiter

* ----------------------------------------------------------------------------
* tdc_coarse_and3   three-input AND for next
* ----------------------------------------------------------------------------

.subckt tdc_coarse_and3 a b c y vdd vss
XPn1  yb   a    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XPn2  yb   b    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XPn3  yb   c    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XNn1  yb   b    m1   vss  sg13_lv_nmos w=1.0u  l=0.13u  $ late input at the output
XNn2  m1   a    m2   vss  sg13_lv_nmos w=1.0u  l=0.13u  $ three in series
XNn3  m2   c    vss  vss  sg13_lv_nmos w=1.0u  l=0.13u  $ three in series
XPo   y    yb   vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u  $ residue stack, capture, wire
XNo   y    yb   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ residue stack, capture, wire
.ends tdc_coarse_and3
