# ----------------------------------------------------------------------------
# catalogue.py   logic bench scenarios, plants and pass conditions
# ----------------------------------------------------------------------------
# One row a scenario: name, plant corner, pass condition. The bench runs them
# in this order, each in its own simulation.

SCENARIOS = [
    ("lock_n4_ff", "ff",
     "band search from reset, with calibration off, locks at N = 4 within 300 "
     "reference cycles of enable, the flag holds for the next 64 cycles, and "
     "the ring is within 1000 ppm of N times the reference over the last 32"),
    ("lock_n5_tt", "tt",
     "as lock_n4_ff at N = 5"),
    ("lock_n6_ss", "ss",
     "as lock_n4_ff at N = 6"),
    ("band_between", "tt",
     "with the ring's target halfway between two bands' mid codes, lock at "
     "N = 5 within 300 cycles in one of the two bands, with the fine code "
     "within 0.45 of a fine span of the mid code"),
    ("droop", "tt",
     "a 10% droop of 200 ns with 1 ns edges in lock at N = 6 sets droop_cycle "
     "with droop_fast clear, the flag holds, and 40 cycles after the droop "
     "the band is unchanged and the fine code within 1 LSB"),
    ("droop_under", "tt",
     "a droop whose per-cycle error stays 1.5 fine-line codes under the "
     "per-cycle threshold leaves droop_cycle clear, sets droop_mean, holds "
     "the flag, and leaves the band unchanged and the fine code within 1 LSB"),
    ("step_up", "tt",
     "a lasting 10% supply step up in lock at N = 6 sets droop_cycle and "
     "droop_fast within 8 cycles"),
    ("step_down", "tt",
     "a lasting 5% supply step down in lock at N = 5 freezes the loop for at "
     "most 64 cycles, the flag is up again within 400 cycles of the step, and "
     "the ring ends within 1000 ppm"),
    ("ripple", "tt",
     "a 2% supply ripple at 1 MHz for 4 us in lock at N = 5 keeps the flag up, "
     "and no freeze lasts 64 cycles"),
    ("supply_ramp", "ss",
     "after the calibration from enable, a supply ramp of 1% a microsecond to "
     "+5%, down to -5% "
     "and back in lock at N = 5 keeps the flag up, never holds the fine code "
     "at an end for 16 cycles, steps the band wherever the plant's tuning "
     "takes the code within 4 LSB of an end, and ends within 1000 ppm"),
    ("temperature_ramp", "ff",
     "as supply_ramp with a frequency drift of 2% a microsecond to +12%, down "
     "to -12% and back, which the fine span alone cannot carry"),
    ("write_n", "tt",
     "a write of N = 4 while locked at N = 5 drops the flag and restarts band "
     "search, the loop locks again within 300 cycles of the write, and the "
     "ring ends within 1000 ppm of 4 times the reference"),
    ("ref_lost_lock", "tt",
     "a 1 us gap of the reference in lock at N = 5 sets ref_lost within the "
     "gap, holds band and fine code through it and the first 12 cycles after "
     "it, passes through holdover, and locks again without band search, in "
     "the same band, within 300 cycles of the reference's return"),
    ("ref_lost_search", "tt",
     "a 1 us gap of the reference during band search sets ref_lost, holds the "
     "codes and passes through holdover as for ref_lost_lock, restarts band "
     "search, and locks within 400 cycles of the reference's return"),
    ("calibration_n4_ff", "ff",
     "calibration from enable at N = 4, the most codes in a coarse step, ends "
     "without cal_fail before the flag rises within 4700 cycles of enable, "
     "each LUT entry read back lies within a quarter of a fine-line code of "
     "the midpoint of the plant's tap interval, and the flag holds for the "
     "next 64 cycles"),
    ("calibration_n6_ss", "ss",
     "as calibration_n4_ff at N = 6, the fewest codes in a coarse step"),
    ("calibration_fail", "tt",
     "with the fine line's taps moved beyond the coarse step, so that only "
     "code 0 is ever hit, calibration sets cal_fail and keeps the LUT it had, "
     "and the flag rises after it within 4700 cycles of enable"),
    ("first_lock", "tt",
     "from enable with no preset or override at N = 5, the calibration ends "
     "before the flag rises within 4700 cycles, the flag rises once and "
     "holds for the next 512 cycles, and the ring is within 1000 ppm"),
    ("bypass", "tt",
     "bypass selected with the ring disabled, 16 times for 1.50 to 1.65 us "
     "(1.6 us among them), stops the ring only after dco_on falls, never sets "
     "ref_lost, and the loop locks within 300 cycles of the last return"),
    ("monitor", "tt",
     "over a 10% droop at N = 6 the monitor's minimum and maximum lie within "
     "one fine-line code, the widest inside the coarse step, of the plant's "
     "own per-cycle error"),
]
