# ----------------------------------------------------------------------------
# catalogue.py   logic bench scenarios, plants and pass conditions
# ----------------------------------------------------------------------------
# One row a scenario: name, plant corner, pass condition. The bench runs them
# in this order, each in its own simulation.

SCENARIOS = [
    ("lock_n4_ff", "ff",
     "band search locks at N = 4 within 300 reference cycles of enable, the "
     "flag holds for 64 cycles and the ring is within 1000 ppm of 4 times the "
     "reference over the last 32"),
    ("lock_n5_tt", "tt",
     "as lock_n4_ff at N = 5"),
    ("lock_n6_ss", "ss",
     "as lock_n4_ff at N = 6"),
    ("band_between", "tt",
     "with the target halfway between two bands' mid codes, lock within 300 "
     "cycles in one of the two, with the fine code within 0.45 of a fine span "
     "of the kept band's mid code"),
    ("droop", "tt",
     "a 10% droop of 200 ns with 1 ns edges in lock at N = 6 sets droop_cycle "
     "with droop_fast clear, the flag holds, and 40 cycles after the droop "
     "band and fine code are within 1 LSB of their values before it"),
    ("droop_under", "tt",
     "a droop whose per-cycle error is 80% of the per-cycle threshold leaves "
     "droop_cycle clear, sets droop_mean, and leaves the code within 1 LSB"),
    ("step_up", "tt",
     "a lasting 10% supply step up in lock at N = 6 sets droop_cycle and "
     "droop_fast within 8 cycles"),
    ("step_down", "tt",
     "a lasting 5% supply step down in lock at N = 5 ends the freeze within 64 "
     "cycles, the loop locks again within 400 cycles of the step, and the ring "
     "is within 1000 ppm over the last 32 cycles"),
    ("ripple", "tt",
     "a 2% supply ripple at 1 MHz for 4 us in lock keeps the flag up and no "
     "freeze lasts 64 cycles"),
    ("supply_ramp", "ss",
     "a supply ramp of 1% a microsecond to +5%, down to -5% and back in lock "
     "keeps the flag up, steps the band at least once, and ends within 1000 "
     "ppm"),
    ("temperature_ramp", "ff",
     "a frequency drift of 1% a microsecond to +10%, down to -10% and back in "
     "lock keeps the flag up, steps the band at least once, and ends within "
     "1000 ppm"),
    ("write_n", "tt",
     "a write of N = 4 while locked at N = 5 restarts band search, locks within "
     "300 cycles of the write and ends within 1000 ppm of 4 times the reference"),
    ("ref_lost_lock", "tt",
     "a 1 us gap of the reference in lock sets ref_lost within the gap, holds "
     "band and fine code, clears ref_lost and locks again within 300 cycles "
     "of the reference's return in the same band"),
    ("ref_lost_search", "tt",
     "a 1 us gap of the reference during band search sets ref_lost, and the "
     "loop locks within 400 cycles of the reference's return"),
    ("calibration", "ss",
     "calibration after lock ends with cal_done and without cal_fail within "
     "4400 cycles of lock, each LUT entry read back lies within one fine-line "
     "code of the midpoint of the plant's tap interval, and the loop locks "
     "again"),
    ("calibration_fail", "tt",
     "with a fine line too slow for any tap to fall inside the coarse step, "
     "calibration sets cal_fail, keeps the ideal LUT, and the loop locks "
     "again"),
    ("bypass", "tt",
     "bypass selected for 1.6 us in lock stops the ring only after dco_on "
     "falls, never sets ref_lost, and the loop locks within 300 cycles of the "
     "return"),
    ("monitor", "tt",
     "over a 10% droop at N = 6 the monitor's minimum and maximum are within "
     "one fine-line code of the plant's own per-cycle error"),
]
