* ----------------------------------------------------------------------------
* clk_mux.spice   glitch-free switch between ring and bypass clocks
* ----------------------------------------------------------------------------

.subckt clk_mux ck_dco ck_byp sel rst_n ck_out dco_on vdd vss

* ----------------------------------------------------------------------------
* Select
* ----------------------------------------------------------------------------
* Each side starts only when both stages of the other side's synchroniser are
* empty, so a switch left half done by a stopped clock can never enable both
* sides when that clock returns.

xsel    sel_n    sel                               vdd  vss  sg13g2_inv_1     $ static, least drive
xdreq   dco_d    sel      byp_1    byp_en          vdd  vss  sg13g2_nor3_1    $ one flip-flop input
xbreq   byp_d    sel_n    dco_1    dco_en          vdd  vss  sg13g2_nor3_1    $ one flip-flop input

* ----------------------------------------------------------------------------
* Ring side
* ----------------------------------------------------------------------------
* The synchroniser is clocked through an inverter, so its enable moves only
* while ck_dco is low and the gate can never cut a high pulse.

xdclk   dco_ck   ck_dco                            vdd  vss  sg13g2_inv_1     $ two clock pins, least ring load
xdff1   dco_1    dco_1n   dco_ck   dco_d    rst_n  vdd  vss  sg13g2_dfrbp_1
xdff2   dco_en   dco_enn  dco_ck   dco_1    rst_n  vdd  vss  sg13g2_dfrbp_1
xdgate  dco_g    ck_dco   dco_en                   vdd  vss  sg13g2_nand2_1   $ drives only the merge gate
xdon    dco_on   dco_1    dco_en                   vdd  vss  sg13g2_or2_1     $ one controller input

* ----------------------------------------------------------------------------
* Bypass side
* ----------------------------------------------------------------------------

xbclk   byp_ck   ck_byp                            vdd  vss  sg13g2_inv_1     $ two clock pins
xbff1   byp_1    byp_1n   byp_ck   byp_d    rst_n  vdd  vss  sg13g2_dfrbp_1
xbff2   byp_en   byp_enn  byp_ck   byp_1    rst_n  vdd  vss  sg13g2_dfrbp_1
xbgate  byp_g    ck_byp   byp_en                   vdd  vss  sg13g2_nand2_1   $ same as the ring side

* ----------------------------------------------------------------------------
* Merge
* ----------------------------------------------------------------------------
* Each edge passes one series nmos pair and one pmos, so rise and fall
* delays match and the duty cycle passes through unchanged.

xmerge  ck_out   dco_g    byp_g                    vdd  vss  sg13g2_nand2_2   $ double drive for the driver input and wire

* wire estimates, the ck_out route is carried by the analog top
cw1     dco_ck   vss  3f
cw2     byp_ck   vss  3f

.ends clk_mux
