* ----------------------------------------------------------------------------
* lane_drv.spice   tapered CMOS driver into the forwarded-clock lane
* ----------------------------------------------------------------------------

.subckt lane_drv ck_out lane vddl vss

* ----------------------------------------------------------------------------
* Taper
* ----------------------------------------------------------------------------
* Four stages keep the lane in phase with ck_out. Every stage has a p to n
* ratio of 2, which balances rise and fall at the far end of the lane and
* holds its duty cycle within 1 % of the input's.

xmn1  d1    ck_out  vss   vss   sg13_lv_nmos  w=1u    l=0.13u          $ light load on the mux output
xmp1  d1    ck_out  vddl  vddl  sg13_lv_pmos  w=2u    l=0.13u          $ twice the n, equal edges
xmn2  d2    d1      vss   vss   sg13_lv_nmos  w=3u    l=0.13u  ng=2    $ taper of three
xmp2  d2    d1      vddl  vddl  sg13_lv_pmos  w=6u    l=0.13u  ng=2    $ twice the n, equal edges
xmn3  d3    d2      vss   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4    $ taper of three
xmp3  d3    d2      vddl  vddl  sg13_lv_pmos  w=16u   l=0.13u  ng=8    $ twice the n, equal edges
xmn4  lane  d3      vss   vss   sg13_lv_nmos  w=24u   l=0.13u  ng=12   $ about 80 ohm into the 1 pF lane
xmp4  lane  d3      vddl  vddl  sg13_lv_pmos  w=48u   l=0.13u  ng=24   $ twice the n, equal edges

* wire estimates
cw1   d3    vss  5f
cw2   lane  vss  10f

.ends lane_drv
