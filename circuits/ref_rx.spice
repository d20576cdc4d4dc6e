* ----------------------------------------------------------------------------
* ref_rx.spice   Schmitt-trigger receiver of the 100 MHz reference
* ----------------------------------------------------------------------------

.subckt ref_rx ref_in ref_ck vdd vss

* ----------------------------------------------------------------------------
* Schmitt stage
* ----------------------------------------------------------------------------
* The feedback pair is small against the input stacks, which holds the
* hysteresis near a tenth of vdd instead of the usual third. Widening it
* raises the hysteresis and the delay together. The hysteresis halves from
* -40 C to 125 C, so the pair is sized on the hot and fast end.

xmn1  sn      ref_in  vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ wide, so the stack follows the slow pad edge
xmn2  sb      ref_in  sn    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ equal to the lower device
xmn3  vdd     sb      sn    vss  sg13_lv_nmos  w=0.7u  l=0.13u         $ 0.6 um left 58.7 mV of hysteresis at ff, 125 C
xmp1  sp      ref_in  vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4   $ twice the n stack, centres the thresholds
xmp2  sb      ref_in  sp    vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4   $ equal to the upper device
xmp3  vss     sb      sp    vdd  sg13_lv_pmos  w=1.4u  l=0.13u         $ twice the n, keeps the thresholds centred

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

xmn4  b1      sb      vss   vss  sg13_lv_nmos  w=1u    l=0.13u         $ light load on the Schmitt node
xmp4  b1      sb      vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u         $ twice the n, equal edges
xmn5  b2      b1      vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2   $ fanout of three
xmp5  b2      b1      vdd   vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=2   $ twice the n, equal edges
xmn6  ref_ck  b2      vss   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4   $ drives 40 fF of TDC inputs and clock tree
xmp6  ref_ck  b2      vdd   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=8   $ twice the n, equal edges

* wire estimates
cw1   sb      vss  1f
cw2   b2      vss  2f

.ends ref_rx
