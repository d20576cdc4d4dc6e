* ----------------------------------------------------------------------------
* dco.spice   three-stage ring with switched MOS-capacitor bands
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gated stage
* ----------------------------------------------------------------------------
* A NAND2 stage, so en low holds every node high. The input pair uses twice
* the minimum length because flicker noise sets the ring's jitter.

.subckt dco_stage in out en vdd vss
xpi  out  in  vdd  vdd  sg13_lv_pmos  w=28u   l=0.26u  ng=8  $ fast-band edges within 2% of T/6 against the nmos stack
xpe  out  en  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ pulls the node high within 10 ns of a stop, small for little load
xni  out  in  mid  vss  sg13_lv_nmos  w=8u    l=0.26u  ng=4  $ 0.97 GHz at the fast end, 1.6 mW at 0.6 GHz
xne  mid  en  vss  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=6  $ static switch, wide and short to cost the stack little drive
.ends dco_stage

* ----------------------------------------------------------------------------
* Switched capacitor unit
* ----------------------------------------------------------------------------
* Each unit is an nmos and a pmos with source and drain on the ring node and
* the gate on a code line. With gn high and gp low the nmos channel loads the
* lower part of the swing and the pmos channel the upper part. Turned off, the
* node sees only junctions and overlaps, about a sixth of the on value at
* 1 um length. The gate is kept off the node because a gate over the
* substrate keeps a third of its capacitance when off.
* The nmos is 1.3 times as wide as the pmos. Equal widths left the falling
* edges 4.5% long at the slow bands of the slow corner.

.subckt dco_cap node gn gp vdd vss wn=1u wp=1u l=1u mult=1
xn  node  gn  node  vss  sg13_lv_nmos  w={wn}  l={l}  m={mult}
xp  node  gp  node  vdd  sg13_lv_pmos  w={wp}  l={l}  m={mult}
.ends dco_cap

* ----------------------------------------------------------------------------
* Code line driver
* ----------------------------------------------------------------------------
* Code bit low switches its capacitors on, so code 0 is the slow end. The
* lines carry the channel charge of all three nodes, so the drivers are sized
* with the weight they drive to keep the lines quiet.

.subckt dco_line bit gn gp vdd vss wn=1u
xn1  gn  bit  vss  vss  sg13_lv_nmos  w={wn}      l=0.13u
xp1  gn  bit  vdd  vdd  sg13_lv_pmos  w={1.5*wn}  l=0.13u
xn2  gp  gn   vss  vss  sg13_lv_nmos  w={wn}      l=0.13u
xp2  gp  gn   vdd  vdd  sg13_lv_pmos  w={1.5*wn}  l=0.13u
.ends dco_line

* ----------------------------------------------------------------------------
* Node load
* ----------------------------------------------------------------------------
* Every ring node carries the same banks. Its wire is not estimated here,
* because the drawn cell has no such capacitor and LVS compares the two. The
* benches and the analog top place circuits/ring_wire.spice on the nodes.

.subckt dco_load node gb0 pb0 gb1 pb1 gb2 pb2 gf0 pf0 gf1 pf1 gf2 pf2
+ gf3 pf3 gf4 pf4 gf5 pf5 vdd vss

* fine bank, binary weighted, 0.26% of frequency a step at band 3
xf0  node  gf0  pf0  vdd  vss  dco_cap  wn=0.2u  wp=0.15u  l=0.85u  mult=1
xf1  node  gf1  pf1  vdd  vss  dco_cap  wn=0.2u  wp=0.15u  l=0.85u  mult=2
xf2  node  gf2  pf2  vdd  vss  dco_cap  wn=0.2u  wp=0.15u  l=0.85u  mult=4
xf3  node  gf3  pf3  vdd  vss  dco_cap  wn=0.2u  wp=0.15u  l=0.85u  mult=8
xf4  node  gf4  pf4  vdd  vss  dco_cap  wn=0.2u  wp=0.15u  l=0.85u  mult=16
xf5  node  gf5  pf5  vdd  vss  dco_cap  wn=0.2u  wp=0.15u  l=0.85u  mult=32

* band bank, binary weighted, step about 0.77 of the fine span
xb0  node  gb0  pb0  vdd  vss  dco_cap  wn=8.1u  wp=6.2u   l=1u     mult=1
xb1  node  gb1  pb1  vdd  vss  dco_cap  wn=8.1u  wp=6.2u   l=1u     mult=2
xb2  node  gb2  pb2  vdd  vss  dco_cap  wn=8.1u  wp=6.2u   l=1u     mult=4
.ends dco_load

* ----------------------------------------------------------------------------
* Output and dummy buffers
* ----------------------------------------------------------------------------

.subckt dco_buf in out vdd vss
xn1  mid  in   vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u  $ small first stage keeps the node load low
xp1  mid  in   vdd  vdd  sg13_lv_pmos  w=0.9u   l=0.13u
xn2  out  mid  vss  vss  sg13_lv_nmos  w=1.5u   l=0.13u  $ drives the clock mux input and its wire
xp2  out  mid  vdd  vdd  sg13_lv_pmos  w=2.25u  l=0.13u
.ends dco_buf

* ----------------------------------------------------------------------------
* Enable delay
* ----------------------------------------------------------------------------

.subckt dco_delay in out vdd vss
xn1  slow  in    vss  vss  sg13_lv_nmos  w=0.15u  l=1.2u   $ weak pull-down sets the 1 to 2 ns delay
xp1  slow  in    vdd  vdd  sg13_lv_pmos  w=0.3u   l=1u
xc   vss   slow  vss  vss  sg13_lv_nmos  w=1u     l=1u     $ gate load on the slow node
xn2  out   slow  vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  $ drives the stage enable gates
xp2  out   slow  vdd  vdd  sg13_lv_pmos  w=0.75u  l=0.13u
.ends dco_delay

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

.subckt dco en band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 n0 n1 n2
+ ck_dco vdd vss

* enable
* Stage 1 is enabled 1 to 2 ns after the others, longer than a stage delay of
* the slowest band. Stages 2 and 3 settle with n2 low and n0 high, and stage 1
* then releases a single edge into the ring, because three stages released
* at once would sit at their common trip point.
xde  en  en_late  vdd  vss  dco_delay

* ring
xs1  n0  n1  en_late  vdd  vss  dco_stage
xs2  n1  n2  en       vdd  vss  dco_stage
xs3  n2  n0  en       vdd  vss  dco_stage

* code lines
xlb0  band0  gb0  pb0  vdd  vss  dco_line  wn=4u
xlb1  band1  gb1  pb1  vdd  vss  dco_line  wn=8u
xlb2  band2  gb2  pb2  vdd  vss  dco_line  wn=16u
xlf0  fine0  gf0  pf0  vdd  vss  dco_line  wn=1u
xlf1  fine1  gf1  pf1  vdd  vss  dco_line  wn=1u
xlf2  fine2  gf2  pf2  vdd  vss  dco_line  wn=1u
xlf3  fine3  gf3  pf3  vdd  vss  dco_line  wn=1u
xlf4  fine4  gf4  pf4  vdd  vss  dco_line  wn=2u
xlf5  fine5  gf5  pf5  vdd  vss  dco_line  wn=4u

* node loads
xk0  n0  gb0 pb0 gb1 pb1 gb2 pb2 gf0 pf0 gf1 pf1 gf2 pf2 gf3 pf3 gf4 pf4 gf5 pf5  vdd  vss  dco_load
xk1  n1  gb0 pb0 gb1 pb1 gb2 pb2 gf0 pf0 gf1 pf1 gf2 pf2 gf3 pf3 gf4 pf4 gf5 pf5  vdd  vss  dco_load
xk2  n2  gb0 pb0 gb1 pb1 gb2 pb2 gf0 pf0 gf1 pf1 gf2 pf2 gf3 pf3 gf4 pf4 gf5 pf5  vdd  vss  dco_load

* output and equal dummies
xo0  n0  ck_dco   vdd  vss  dco_buf
xo1  n1  dummy1   vdd  vss  dco_buf
xo2  n2  dummy2   vdd  vss  dco_buf
.ends dco
