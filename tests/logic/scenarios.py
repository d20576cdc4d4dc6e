# ----------------------------------------------------------------------------
# scenarios.py   logic bench scenarios, cocotb tests around the plant
# ----------------------------------------------------------------------------

import math
import os
import traceback
from pathlib import Path

import cocotb
import numpy as np

import checks
import model.harness as registers
import rig as bench
from catalogue import SCENARIOS
from checks import Verdict, depth_for_error, ramp, step
from model.plant import constant, droop as droop_shape
from rig import Stop, Unknown

CATALOGUE = {name: (corner, condition) for name, corner, condition in SCENARIOS}

LOCK_LIMIT      = 300       # reference cycles, 3 us of the specification
CAL_LIMIT       = 4400      # 4096 cycles of sampling and the reacquisition
PPM_LIMIT       = 1000
FREEZE_MAX      = 64
FINE_SPAN       = 64
DROOP_WIDTH     = 200e-9
BYPASS_AFTER    = 16

# Bypass lengths of 1.50 to 1.65 us meet every phase of the watchdog's 4-bit
# reference count, so one of them restarts the ring on the count it stopped on.
BYPASS_CYCLES   = range(150, 166)

# The loop resumes 16 reference cycles after the reference returns, so the
# codes must hold for the first 12 at least.
HOLDOVER_CYCLES = 12

# Cycles that the flag must hold after its first rise from enable.
FIRST_LOCK_HOLD = 512

# Sequencer states as the status register reads them
SEARCH          = 2
HOLDOVER        = 7


# ----------------------------------------------------------------------------
# Scenario frame
# ----------------------------------------------------------------------------

async def play(dut, name, body):
    """Run BODY on a fresh rig and write its verdict, whatever happens."""
    corner, condition = CATALOGUE[name]
    verdict = Verdict(name, condition)
    rig = None
    try:
        rig = await bench.open_rig(dut, corner)
        await body(rig, verdict)
    except Stop:
        pass
    except Unknown as error:
        verdict.fail(f"unknown output: {error}")
    except Exception as error:  # a scenario that breaks is a failure, never a skip
        frame = traceback.extract_tb(error.__traceback__)[-1]
        verdict.fail(f"{type(error).__name__} at {Path(frame.filename).name}:"
                     f"{frame.lineno}: {error}")
    if rig is not None:
        rig.dump("trace.json")
    verdict.write(os.environ["LOGIC_VERDICTS"])
    assert verdict.passed, f"{name} failed"


def need(verdict, figure, value, passed, limit=""):
    """A check that later steps depend on: stop the scenario when it fails."""
    if not verdict.check(figure, value, passed, limit):
        raise Stop()


async def acquire(rig, verdict, n_div, flags, limit=LOCK_LIMIT):
    """Enable at N and wait for the lock flag; returns the cycles taken."""
    await rig.enable(n_div, flags)
    count = await rig.until(lambda r: r.last("lock") == 1, limit)
    need(verdict, "lock_cycles", count if count is not None else f"none in {limit}",
         count is not None, f"at most {limit}")
    return count


async def acquire_trimmed(rig, verdict, n_div, flags=0):
    """Lock with the LUT written from the plant's own tap times.

    A code whose interval starts beyond the coarse step gets the start of its
    interval, the nearest residue that can still reach it.
    """
    step_s = 1 / (6 * n_div * 1e8)
    taps = rig.tap_times()
    entries = checks.expected_lut(taps, step_s)
    for code in range(checks.CODES):
        value = entries.get(code, checks.UNITS_PER_STEP * taps[code - 1] / step_s)
        await rig.write(registers.LUT + code, min(int(round(value)), 1023))
    return await acquire(rig, verdict, n_div, registers.LUT_OVERRIDE | flags)


def check_ppm(rig, verdict, cycles=32):
    ppm = rig.error_ppm(cycles)
    verdict.check("error_ppm", round(ppm, 1), abs(ppm) <= PPM_LIMIT,
                  f"within {PPM_LIMIT}")


async def clear_status(rig, verdict):
    """Clear the monitor and the droop bits, and check that they read clear."""
    await rig.pulse(registers.MONITOR_CLEAR)
    await rig.run(1)
    status = await rig.status()
    need(verdict, "droop_bits_after_clear",
         status & (registers.DROOP_CYCLE | registers.DROOP_MEAN),
         not status & (registers.DROOP_CYCLE | registers.DROOP_MEAN), "0")


# ----------------------------------------------------------------------------
# Band search to lock
# ----------------------------------------------------------------------------

async def lock_at(rig, verdict, n_div):
    await acquire(rig, verdict, n_div, registers.LUT_OVERRIDE)
    await rig.run(64)
    verdict.check("lock_dropped_cycles", 64 - sum(rig.window("lock", 64)),
                  min(rig.window("lock", 64)) == 1, "0")
    check_ppm(rig, verdict)


@cocotb.test()
async def lock_n4_ff(dut):
    await play(dut, "lock_n4_ff", lambda r, v: lock_at(r, v, 4))


@cocotb.test()
async def lock_n5_tt(dut):
    await play(dut, "lock_n5_tt", lambda r, v: lock_at(r, v, 5))


@cocotb.test()
async def lock_n6_ss(dut):
    await play(dut, "lock_n6_ss", lambda r, v: lock_at(r, v, 6))


@cocotb.test()
async def band_between(dut):
    async def body(rig, verdict):
        n_div = 5
        target = n_div * 1e8
        middles = [rig.mid_frequency(band) for band in range(8)]
        pairs = [((a + b) / 2, band) for band, (a, b)
                 in enumerate(zip(middles[:-1], middles[1:]))]
        centre, low = min(pairs, key=lambda pair: abs(pair[0] / target - 1))
        offset = target / centre - 1
        rig.plant.drift = constant(offset)
        await acquire(rig, verdict, n_div, registers.LUT_OVERRIDE)
        await rig.run(16)
        band, fine = rig.last("band"), rig.last("fine")
        verdict.check("fine_from_mid", abs(fine - 32), abs(fine - 32) <= 0.45 * FINE_SPAN,
                      f"at most {0.45 * FINE_SPAN:.1f}")
        verdict.check("band", band, band in (low, low + 1), f"{low} or {low + 1}")
    await play(dut, "band_between", body)


# ----------------------------------------------------------------------------
# Droop and supply steps
# ----------------------------------------------------------------------------

async def droop_in_lock(rig, verdict, n_div, depth):
    """Lock, clear, and apply a droop; returns (band, fine) before it."""
    await acquire_trimmed(rig, verdict, n_div)
    await rig.run(32)
    await clear_status(rig, verdict)
    before = rig.last("band"), rig.last("fine")
    nominal = rig.plant.parameters.vdd
    rig.plant.supply = droop_shape(nominal, rig.plant.time + 3.3e-9, depth, DROOP_WIDTH)
    return before


def check_return(rig, verdict, before):
    band, fine = rig.last("band"), rig.last("fine")
    verdict.check("band_moved", abs(band - before[0]), band == before[0], "0")
    verdict.check("fine_moved", abs(fine - before[1]), abs(fine - before[1]) <= 1,
                  "at most 1")


@cocotb.test()
async def droop(dut):
    async def body(rig, verdict):
        before = await droop_in_lock(rig, verdict, 6, 0.10)
        start = rig.cycle
        await rig.run(62)
        status = await rig.status()
        verdict.check("droop_cycle", int(bool(status & registers.DROOP_CYCLE)),
                      status & registers.DROOP_CYCLE, "1")
        verdict.check("droop_fast", int(bool(status & registers.DROOP_FAST)),
                      not status & registers.DROOP_FAST, "0")
        verdict.check("lock_dropped_cycles", rig.trace["lock"][start:].count(0),
                      0 not in rig.trace["lock"][start:], "0")
        check_return(rig, verdict, before)
    await play(dut, "droop", body)


@cocotb.test()
async def droop_under(dut):
    async def body(rig, verdict):
        n_div = 6
        threshold = 0.05 * n_div * checks.UNITS_PER_CYCLE
        step_s = 1 / (6 * n_div * 1e8)
        code = checks.fine_lsb(rig.tap_times(), step_s)
        share = (threshold - 1.5 * code) / (n_div * checks.UNITS_PER_CYCLE)
        depth = depth_for_error(rig.plant.parameters.supply_gain,
                                rig.plant.parameters.vdd, share)
        before = await droop_in_lock(rig, verdict, n_div, depth)
        start = rig.cycle
        await rig.run(62)
        errors = checks.per_cycle_error(rig.phase[start - 1:], n_div)
        need(verdict, "plant_error_share_of_threshold", round(errors.max() / threshold, 3),
             errors.max() < threshold - code, "under the threshold by one code")
        status = await rig.status()
        verdict.check("droop_cycle", int(bool(status & registers.DROOP_CYCLE)),
                      not status & registers.DROOP_CYCLE, "0")
        verdict.check("droop_mean", int(bool(status & registers.DROOP_MEAN)),
                      status & registers.DROOP_MEAN, "1")
        verdict.check("lock_dropped_cycles", rig.trace["lock"][start:].count(0),
                      0 not in rig.trace["lock"][start:], "0")
        check_return(rig, verdict, before)
    await play(dut, "droop_under", body)


@cocotb.test()
async def step_up(dut):
    async def body(rig, verdict):
        await acquire_trimmed(rig, verdict, 6)
        await rig.run(32)
        await clear_status(rig, verdict)
        nominal = rig.plant.parameters.vdd
        rig.plant.supply = step(nominal, 0.10, rig.plant.time + 3.3e-9)
        await rig.run(8)
        status = await rig.status()
        verdict.check("droop_cycle", int(bool(status & registers.DROOP_CYCLE)),
                      status & registers.DROOP_CYCLE, "1")
        verdict.check("droop_fast", int(bool(status & registers.DROOP_FAST)),
                      status & registers.DROOP_FAST, "1")
    await play(dut, "step_up", body)


@cocotb.test()
async def step_down(dut):
    async def body(rig, verdict):
        await acquire_trimmed(rig, verdict, 5)
        await rig.run(32)
        nominal = rig.plant.parameters.vdd
        rig.plant.supply = step(nominal, -0.05, rig.plant.time + 3.3e-9)
        start = rig.cycle
        await rig.run(80)
        frozen = checks.longest_run(rig.trace["frozen"][start:])
        verdict.check("longest_freeze", frozen, 0 < frozen <= FREEZE_MAX,
                      f"1 to {FREEZE_MAX}")
        count = await rig.until(lambda r: r.last("lock") == 1, 400 - 80)
        need(verdict, "lock_after_step_cycles", 80 + count if count else "none in 400",
             count is not None, "at most 400")
        await rig.run(48)
        check_ppm(rig, verdict)
    await play(dut, "step_down", body)


@cocotb.test()
async def ripple(dut):
    async def body(rig, verdict):
        await acquire_trimmed(rig, verdict, 5)
        await rig.run(32)
        nominal = rig.plant.parameters.vdd
        start_time = rig.plant.time
        rig.plant.supply = lambda time: nominal * (
            1 + 0.02 * np.sin(2 * np.pi * 1e6 * (np.asarray(time) - start_time)))
        start = rig.cycle
        await rig.run(400)
        verdict.check("lock_dropped_cycles", rig.trace["lock"][start:].count(0),
                      0 not in rig.trace["lock"][start:], "0")
        frozen = checks.longest_run(rig.trace["frozen"][start:])
        verdict.check("longest_freeze", frozen, frozen < FREEZE_MAX,
                      f"under {FREEZE_MAX}")
    await play(dut, "ripple", body)


# ----------------------------------------------------------------------------
# Band tracking
# ----------------------------------------------------------------------------

async def acquire_calibrated(rig, verdict, n_div):
    """Lock from enable with the calibration that runs before the flag."""
    status = await acquire_through_calibration(rig, verdict, n_div)
    need(verdict, "cal_fail", int(bool(status & registers.CAL_FAIL)),
         not status & registers.CAL_FAIL, "0")


def tracking_needed(rig, low, high):
    """Whether ring speed shares LOW and HIGH carry the locked fine code to
    within 4 LSB of an end, where band tracking must step."""
    parameters = rig.plant.parameters
    band, target = rig.last("band"), rig.n_div * 1e8
    slowest = 1 / parameters.period(band, 4)
    fastest = 1 / parameters.period(band, 59)
    return target / high < slowest or target / low > fastest


async def track(rig, verdict, peak, rate, on_supply):
    await acquire_calibrated(rig, verdict, 5)
    await rig.run(32)
    band_step = checks.signed16(await rig.read(registers.BAND_STEP)) / 16
    verdict.note(f"band step {band_step:.1f} LSB")
    nominal = rig.plant.parameters.vdd
    shape, cycles = ramp(peak, rate, rig.plant.time + 0.2e-6)
    if on_supply:
        gain = rig.plant.parameters.supply_gain
        low = gain(nominal * (1 - peak)) / gain(nominal)
        high = gain(nominal * (1 + peak)) / gain(nominal)
        rig.plant.supply = lambda time: nominal * (1 + shape(time))
    else:
        low, high = 1 - peak, 1 + peak
        rig.plant.drift = shape
    needed = tracking_needed(rig, low, high)
    verdict.note(f"ring moved {low - 1:+.1%} to {high - 1:+.1%}, tracking "
                 + ("needed" if needed else "not needed"))
    start = rig.cycle
    await rig.run(cycles + 80)
    verdict.check("lock_dropped_cycles", rig.trace["lock"][start:].count(0),
                  0 not in rig.trace["lock"][start:], "0")
    railed = checks.longest_run([int(f in (0, 63)) for f in rig.trace["fine"][start:]])
    verdict.check("longest_rail", railed, railed < 16, "under 16")
    bands = rig.trace["band"][start:]
    changes = int(np.count_nonzero(np.diff(bands)))
    verdict.check("band_steps", changes, changes >= 1 or not needed,
                  "at least 1" if needed else "any, not needed")
    check_ppm(rig, verdict)


@cocotb.test()
async def supply_ramp(dut):
    async def body(rig, verdict):
        await track(rig, verdict, 0.05, 0.01 / 1e-6, True)
    await play(dut, "supply_ramp", body)


@cocotb.test()
async def temperature_ramp(dut):
    async def body(rig, verdict):
        await track(rig, verdict, 0.12, 0.02 / 1e-6, False)
    await play(dut, "temperature_ramp", body)


# ----------------------------------------------------------------------------
# A write of N
# ----------------------------------------------------------------------------

@cocotb.test()
async def write_n(dut):
    async def body(rig, verdict):
        await acquire(rig, verdict, 5, registers.LUT_OVERRIDE)
        await rig.run(32)
        await rig.set_n(4)
        start = rig.cycle
        count, states = await watch(rig, LOCK_LIMIT, lambda r: r.last("lock") == 1
                                    and 0 in r.trace["lock"][start:])
        verdict.check("band_search_after_write", int(SEARCH in states),
                      SEARCH in states, "1")
        need(verdict, "relock_cycles", count if count else f"none in {LOCK_LIMIT}",
             count is not None, f"at most {LOCK_LIMIT}")
        await rig.run(64)
        check_ppm(rig, verdict)
    await play(dut, "write_n", body)


# ----------------------------------------------------------------------------
# Loss of reference
# ----------------------------------------------------------------------------

async def watch(rig, limit, test):
    """Run until TEST(rig) holds, reading the state every cycle.

    Returns (cycles run or None after LIMIT, states seen).
    """
    states = []
    for count in range(1, limit + 1):
        await rig.run(1)
        states.append(await rig.state())
        if test(rig):
            return count, states
    return None, states


async def lose_reference(rig, verdict, limit):
    """A 1 us gap, then ref_lost clear and lock again within LIMIT cycles.

    Returns the states seen from the reference's return to lock.
    """
    held = rig.last("band"), rig.last("fine")
    await rig.gap(1e-6)
    verdict.check("ref_lost_in_gap", rig.last("ref_lost"), rig.last("ref_lost") == 1, "1")
    verdict.check("codes_moved_in_gap", int((rig.last("band"), rig.last("fine")) != held),
                  (rig.last("band"), rig.last("fine")) == held, "0")
    start = rig.cycle
    count, states = await watch(rig, limit, lambda r: r.cycle - start >= HOLDOVER_CYCLES
                                and r.last("ref_lost") == 0 and r.last("lock") == 1)
    after = list(zip(rig.trace["band"][start:], rig.trace["fine"][start:]))
    after = after[:HOLDOVER_CYCLES]
    moved = sum(1 for codes in after if codes != held)
    verdict.check("codes_moved_after_return", moved, moved == 0,
                  f"0 in {HOLDOVER_CYCLES} cycles")
    verdict.check("holdover_seen", int(HOLDOVER in states), HOLDOVER in states, "1")
    need(verdict, "relock_cycles", count if count else f"none in {limit}",
         count is not None, f"at most {limit}")
    return states


@cocotb.test()
async def ref_lost_lock(dut):
    async def body(rig, verdict):
        await acquire(rig, verdict, 5, registers.LUT_OVERRIDE)
        await rig.run(32)
        held = rig.last("band")
        states = await lose_reference(rig, verdict, LOCK_LIMIT)
        verdict.check("band_search_after_return", int(SEARCH in states),
                      SEARCH not in states, "0")
        verdict.check("band_changed", int(rig.last("band") != held),
                      rig.last("band") == held, "0")
        await rig.run(32)
        check_ppm(rig, verdict)
    await play(dut, "ref_lost_lock", body)


@cocotb.test()
async def ref_lost_search(dut):
    async def body(rig, verdict):
        await rig.enable(5, registers.LUT_OVERRIDE)
        count, _ = await watch(rig, 32, lambda r: r.last("state") == SEARCH)
        need(verdict, "cycles_to_band_search", count if count else "none in 32",
             count is not None, "at most 32")
        await rig.run(4)
        states = await lose_reference(rig, verdict, 400)
        verdict.check("band_search_after_return", int(SEARCH in states),
                      SEARCH in states, "1")
    await play(dut, "ref_lost_search", body)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

async def acquire_through_calibration(rig, verdict, n_div):
    """Enable with calibration on, and wait for the flag; returns the status.

    The calibration that follows enable runs before the flag rises, so the
    status read on the first cycle of the flag must already hold cal_done
    or cal_fail.
    """
    limit = LOCK_LIMIT + CAL_LIMIT
    await rig.enable(n_div, 0)
    count = await rig.until(lambda r: r.last("lock") == 1, limit)
    need(verdict, "lock_cycles", count if count is not None else f"none in {limit}",
         count is not None, f"at most {limit}")
    status = await rig.status()
    ended = status & (registers.CAL_DONE | registers.CAL_FAIL)
    verdict.check("calibration_ended_at_flag", int(bool(ended)), ended, "1")
    return status


async def calibrate_at(rig, verdict, n_div):
    """Calibrate from enable and compare the LUT with the plant's tap times.

    The bound is a quarter of a fine-line code, so that an entry taken at the
    edge of its code instead of the middle fails as well as a shifted LUT.
    """
    status = await acquire_through_calibration(rig, verdict, n_div)
    verdict.check("cal_fail", int(bool(status & registers.CAL_FAIL)),
                  not status & registers.CAL_FAIL, "0")
    readback = await rig.lut()
    step_s = 1 / (6 * n_div * 1e8)
    worst, code = checks.lut_misfit(readback, rig.tap_times(), step_s)
    width = checks.fine_lsb(rig.tap_times(), step_s)
    verdict.check("lut_misfit_codes", round(worst / width, 3), worst <= width / 4,
                  "at most 0.25")
    verdict.note(f"worst entry {worst:.1f}/256 of a coarse step off, at code {code}")
    start = rig.cycle
    await rig.run(64)
    falls = rig.trace["lock"][start:].count(0)
    verdict.check("lock_dropped_cycles", falls, falls == 0, "0")


@cocotb.test()
async def calibration_n4_ff(dut):
    await play(dut, "calibration_n4_ff", lambda r, v: calibrate_at(r, v, 4))


@cocotb.test()
async def calibration_n6_ss(dut):
    await play(dut, "calibration_n6_ss", lambda r, v: calibrate_at(r, v, 6))


@cocotb.test()
async def calibration_fail(dut):
    async def body(rig, verdict):
        n_div = 5
        before = await rig.lut()
        taps = rig.plant.parameters.tap_s
        rig.plant.parameters.tap_s = taps - taps[0] + 2 / (6 * n_div * 1e8)
        status = await acquire_through_calibration(rig, verdict, n_div)
        verdict.check("cal_fail", int(bool(status & registers.CAL_FAIL)),
                      status & registers.CAL_FAIL, "1")
        after = await rig.lut()
        changed = sum(a != b for a, b in zip(before, after))
        verdict.check("lut_entries_changed", changed, changed == 0, "0")
    await play(dut, "calibration_fail", body)


# ----------------------------------------------------------------------------
# First lock from enable
# ----------------------------------------------------------------------------

@cocotb.test()
async def first_lock(dut):
    async def body(rig, verdict):
        await acquire_through_calibration(rig, verdict, 5)
        start = rig.cycle
        await rig.run(FIRST_LOCK_HOLD)
        rises = sum(1 for before, after in zip(rig.trace["lock"], rig.trace["lock"][1:])
                    if after > before)
        verdict.check("flag_rises", rises, rises == 1, "1")
        falls = rig.trace["lock"][start:].count(0)
        verdict.check("lock_dropped_cycles", falls, falls == 0,
                      f"0 in {FIRST_LOCK_HOLD}")
        check_ppm(rig, verdict)
    await play(dut, "first_lock", body)


# ----------------------------------------------------------------------------
# Bypass
# ----------------------------------------------------------------------------

@cocotb.test()
async def bypass(dut):
    async def body(rig, verdict):
        await acquire(rig, verdict, 5, registers.LUT_OVERRIDE)
        await rig.run(32)
        start = rig.cycle
        early = running_on = 0
        for cycles in BYPASS_CYCLES:
            begin = rig.cycle
            stopped = (rig.control | registers.BYPASS) & ~registers.ENABLE
            await rig.write(registers.CONTROL, stopped)
            await rig.run(cycles - 1)
            running = rig.trace["dco_en"][begin:]
            mux = rig.trace["dco_on"][begin:]
            early += sum(1 for k in range(1, len(running))
                         if running[k] == 0 and mux[k - 1] == 1)
            running_on += rig.last("dco_en")
            await rig.write(registers.CONTROL, rig.control & ~registers.BYPASS)
            await rig.run(BYPASS_AFTER)
        verdict.check("bypasses_with_the_ring_on", running_on, running_on == 0, "0")
        verdict.check("ring_stopped_before_dco_on_fell", early, early == 0, "0")
        count = await rig.until(lambda r: r.last("lock") == 1, LOCK_LIMIT)
        verdict.check("relock_cycles", count if count else f"none in {LOCK_LIMIT}",
                      count is not None, f"at most {LOCK_LIMIT}")
        lost = rig.trace["ref_lost"][start:].count(1)
        verdict.check("ref_lost_cycles", lost, lost == 0, "0")
    await play(dut, "bypass", body)


# ----------------------------------------------------------------------------
# Monitor
# ----------------------------------------------------------------------------

@cocotb.test()
async def monitor(dut):
    async def body(rig, verdict):
        n_div = 6
        await droop_in_lock(rig, verdict, n_div, 0.10)
        start = rig.cycle
        await rig.run(62)
        low, high = await rig.monitor()
        errors = checks.per_cycle_error(rig.phase[start - 1:], n_div)
        width = checks.widest_code(rig.tap_times(), 1 / (6 * n_div * 1e8))
        misfit = checks.monitor_misfit(low, high, errors)
        verdict.note(f"monitor {low} to {high}, plant {errors.min():.1f} to "
                     f"{errors.max():.1f}, one code {width:.1f}")
        verdict.check("monitor_misfit_codes", round(misfit / width, 3), misfit <= width,
                      "at most 1")
        verdict.check("monitor_max", high, high > 0.05 * n_div * checks.UNITS_PER_CYCLE,
                      "above the per-cycle threshold")
    await play(dut, "monitor", body)
