# ----------------------------------------------------------------------------
# output_path.py   clock mux, lane driver and lane load deck lines
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

LANE_NEAR_C = "0.5p"   # lane load, near capacitance
LANE_R      = 50       # lane load, series resistance
LANE_FAR_C  = "0.5p"   # lane load, far capacitance
CK_DCO_C    = "12f"    # wire estimate, 60 um ring to mux
CK_OUT_C    = "8f"     # wire estimate, 40 um mux to driver


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

def output_path(driver_supply="vdd"):
    """Mux, driver and lane load, as the analog top connects them.

    The mux takes ck_dco, ck_byp, sel and rst_n and gives ck_out and dco_on
    on vdd. The driver runs on DRIVER_SUPPLY and drives the lane from its
    near end (lane) to its far end (far).
    """
    return f"""* mux, driver and lane
xmux   ck_dco ck_byp sel rst_n ck_out dco_on vdd 0  clk_mux
cwdco  ck_dco  0  {CK_DCO_C}   $ wire estimate, ring to mux
cwout  ck_out  0  {CK_OUT_C}    $ wire estimate, mux to driver
xdrv   ck_out  lane  {driver_supply} 0  lane_drv
clane1 lane    0     {LANE_NEAR_C}
rlane  lane    far   {LANE_R}
clane2 far     0     {LANE_FAR_C}
"""
