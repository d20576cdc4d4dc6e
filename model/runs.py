# ----------------------------------------------------------------------------
# runs.py   model jobs run inside the cocotb process
# ----------------------------------------------------------------------------
# Each job takes the controller as DUT and plain arguments, and returns what
# JSON can hold. Times are in seconds.

from model import figures
from model.harness import (CODES, KI, KP, LUT, STATUS, CAL_DONE, CAL_FAIL,
                           Harness, T_REF)
from model.plant import Parameters, Plant, droop, piecewise

LOCK_LIMIT   = 600     # reference cycles from enable to the lock flag
CAL_LIMIT    = 6000    # reference cycles that a calibration may add to it
SETTLE       = 48      # cycles in lock before a disturbance
WINDOW       = 32      # cycles that set the locked period
DROOP_AFTER  = 64      # cycles run after a droop ends
DITHER       = 512     # cycles of code activity in lock
LUT_ENTRIES  = 9
ENABLE_LIMIT = 4       # reference cycles from the control word to the ring's enable


def _plant(parameters, start_phase=0.0):
    return Plant(Parameters(parameters), start_phase=start_phase)


async def _lock(harness, limit=LOCK_LIMIT):
    record = await harness.run(limit, until=lambda record: record["lock"] == 1)
    if record is None or record["lock"] != 1:
        raise figures.FigureError(f"no lock within {limit} reference cycles")
    return record


async def _quiet(harness, cycles=SETTLE, limit=LOCK_LIMIT + 2 * SETTLE):
    """Run until CYCLES records in a row have the lock flag up and no freeze."""
    run = 0
    for _ in range(limit):
        record = await harness.step()
        run = run + 1 if record["lock"] == 1 and record["frozen"] == 0 else 0
        if run >= cycles:
            return
    raise figures.FigureError(f"no quiet lock of {cycles} cycles within {limit}")


# ----------------------------------------------------------------------------
# Enable to lock
# ----------------------------------------------------------------------------

async def lock_times(dut, parameters, n_values, phases):
    """Enable-to-lock time for each N and starting ring phase.

    The loop starts from reset with no preset, so band search and gain
    measurement are inside the time. The calibration, which runs before the
    flag in use, is left out by the LUT override with the LUT at its reset
    value, so the loop acquires on the same LUT as it does ahead of the
    calibration. A run that never locks gives None.
    """
    result = []
    for n in n_values:
        for phase in phases:
            harness = Harness(dut, _plant(parameters, phase))
            await harness.reset()
            await harness.start(n, calibrate=False)
            enable = harness.edge
            record = await harness.run(LOCK_LIMIT, until=lambda r: r["lock"] == 1)
            time = record["time"] - enable if record["lock"] == 1 else None
            result.append({"n": n, "phase": phase, "lock_time": time,
                           "band": harness.plant.band, "fine": harness.plant.fine})
    return result


# ----------------------------------------------------------------------------
# Lock, calibration and the controller's own settings
# ----------------------------------------------------------------------------

async def acquire(dut, parameters, n, phase=0.0, record_cycles=DITHER):
    """Start at N, calibrate, lock, and read back codes, gains and LUT.

    The calibration runs before the flag rises, so the time to the flag
    includes it. Then the code activity is recorded over RECORD_CYCLES cycles,
    and quiet says whether the whole record kept the lock flag, no freeze
    and one band.
    """
    harness = Harness(dut, _plant(parameters, phase))
    await harness.reset()
    await harness.start(n)
    enable = harness.edge
    record = await harness.run(LOCK_LIMIT + CAL_LIMIT, until=lambda r: r["lock"] == 1)
    if record["lock"] != 1:
        return {"n": n, "locked": False, "reason": "no lock from reset",
                "band": harness.plant.band, "fine": harness.plant.fine}
    locked = harness.edge
    status = 0
    for _ in range(CAL_LIMIT):
        await harness.step()
        status = await harness.read(STATUS)
        if status & (CAL_DONE | CAL_FAIL):
            break
    try:
        await _quiet(harness)
    except figures.FigureError as error:
        return {"n": n, "locked": False, "reason": str(error),
                "band": harness.plant.band, "fine": harness.plant.fine}

    start = harness.edge
    codes, bands, quiet = [], set(), True
    for _ in range(int(record_cycles)):
        step = await harness.step()
        codes.append(step["fine"])
        bands.add(step["band"])
        quiet = quiet and step["lock"] == 1 and step["frozen"] == 0
    rises = [time for time in harness.plant.rises if time >= start]
    spread, changes, jitter = figures.dither(codes, rises)

    codes_register = await harness.read(CODES)
    return {
        "n": n, "locked": True, "lock_time": locked - enable, "status": status,
        "cal_done": bool(status & CAL_DONE), "cal_fail": bool(status & CAL_FAIL),
        "band": codes_register >> 8 & 7, "fine": codes_register & 63,
        "ki": await harness.read(KI), "kp": await harness.read(KP),
        "lut": [await harness.read(LUT + index) for index in range(LUT_ENTRIES)],
        "dither_lsb": spread, "code_changes": changes, "dither_jitter_s": jitter,
        "codes": codes, "quiet": quiet and len(bands) == 1,
        "locked_period_s": figures.locked_period(rises, start, harness.edge),
    }


# ----------------------------------------------------------------------------
# Droop
# ----------------------------------------------------------------------------

async def droops(dut, parameters, n, settings, cases):
    """Shortest period through each droop of CASES, in % of the locked period.

    SETTINGS are the codes, gains and LUT that acquire() read back; each run
    starts from them with every override set. A case is (depth, onset),
    onset being the droop's start after a reference edge.
    """
    result = []
    for depth, onset in cases:
        plant = _plant(parameters, 0.37)
        harness = Harness(dut, plant)
        await harness.reset()
        await harness.start(n, preset=(settings["band"], settings["fine"]),
                            ki=settings["ki"], kp=settings["kp"], lut=settings["lut"])
        await _quiet(harness)
        begin = harness.edge - WINDOW * T_REF
        start = harness.edge + onset
        plant.supply = droop(plant.parameters.vdd, start, depth)
        frozen = 0
        for _ in range(int(200e-9 / T_REF) + 1 + DROOP_AFTER):
            record = await harness.step()
            frozen = max(frozen, record["frozen"])
        locked = figures.locked_period(plant.rises, begin, start)
        share = figures.shortest_share(plant.rises, locked, start)
        result.append({"depth": depth, "onset": onset, "min_period_pct": share,
                       "frozen": frozen, "lock_after": record["lock"]})
    return result


# ----------------------------------------------------------------------------
# Fine-code trajectories
# ----------------------------------------------------------------------------

async def trajectory(dut, parameters, n, preset, ki, kp, lut, start_phase, cycles,
                     drift_step=0.0, step_after=0):
    """Fine code at each reference cycle from the ring's enable, from presets.

    The record starts at the first reference cycle with the ring enabled,
    as the transistor runs' records do, so its first code is the preset. A
    drift step of DRIFT_STEP (a fraction of frequency) can be applied
    STEP_AFTER cycles after enable.
    """
    plant = _plant(parameters, start_phase)
    harness = Harness(dut, plant)
    await harness.reset()
    await harness.start(n, preset=tuple(preset), ki=ki, kp=kp, lut=lut)

    # ring enable
    record = await harness.run(ENABLE_LIMIT, until=lambda record: record["dco_en"])
    if not record["dco_en"]:
        raise RuntimeError(f"the ring is not enabled {ENABLE_LIMIT} cycles after the control word")
    enable = record["time"]
    if drift_step:
        plant.drift = piecewise([(0.0, 0.0), (enable + step_after * T_REF, 0.0),
                                 (enable + step_after * T_REF + 1e-12, drift_step)])

    # cycles from enable
    records = [record]
    while len(records) < cycles:
        records.append(await harness.step())
    return {"enable": enable, "fine": [record["fine"] for record in records],
            "lock": [record["lock"] for record in records],
            "frozen": [record["frozen"] for record in records], "band": plant.band}


# ----------------------------------------------------------------------------
# LUT calibration on given tap times
# ----------------------------------------------------------------------------

async def calibration(dut, parameters, n, preset, ki, kp):
    """Run the controller's own calibration and read the LUT back."""
    harness = Harness(dut, _plant(parameters, 0.21))
    await harness.reset()
    await harness.start(n, preset=tuple(preset), ki=ki, kp=kp)
    await _lock(harness, LOCK_LIMIT + CAL_LIMIT)
    status = 0
    for _ in range(CAL_LIMIT):
        await harness.step()
        status = await harness.read(STATUS)
        if status & (CAL_DONE | CAL_FAIL):
            break
    return {"status": status, "cal_done": bool(status & CAL_DONE),
            "cal_fail": bool(status & CAL_FAIL),
            "lut": [await harness.read(LUT + index) for index in range(LUT_ENTRIES)]}


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

async def bench(dut, parameters, n_values, phases, onsets, depths, depth_onsets):
    """Every run of the model bench in one simulation.

    Lock time from reset at each N and starting phase, then at each N a lock
    with calibration that gives the controller's own settings and the code
    activity, then droops of every depth from those settings.
    """
    result = {"lock": await lock_times(dut, parameters, n_values, phases),
              "acquire": [], "droop": []}
    for n in n_values:
        settings = await acquire(dut, parameters, n)
        result["acquire"].append(settings)
        if not settings["locked"]:
            continue
        cases = [(max(depths), onset) for onset in onsets]
        cases += [(depth, onset) for depth in depths if depth != max(depths)
                  for onset in depth_onsets]
        for case in await droops(dut, parameters, n, settings, cases):
            result["droop"].append({"n": n, **case})
    return result


async def trajectories(dut, start_phases, **arguments):
    """trajectory() once for each starting phase."""
    return [await trajectory(dut, start_phase=phase, **arguments) for phase in start_phases]
