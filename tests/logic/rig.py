# ----------------------------------------------------------------------------
# rig.py   scenario rig on the model's cocotb harness
# ----------------------------------------------------------------------------

import json
import os
from pathlib import Path

import numpy as np

from checks import CheckError, signed16
from model.harness import Harness, UnknownValue
from model.plant import Parameters, Plant

ROOT  = Path(__file__).resolve().parents[2]
PLANT = Path(os.environ.get("LOGIC_PLANT_DIR", ROOT / "tests" / "cases"))
START_PHASE = 0.37      # ring phase at reset, in cycles

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

CONTROL   = 0x00
STATUS    = 0x01
CODES     = 0x02
PRESET    = 0x03
KI        = 0x04
KP        = 0x05
KDCO      = 0x06
BAND_STEP = 0x07
MONITOR_MIN = 0x08
MONITOR_MAX = 0x09
LUT       = 0x10

ENABLE        = 1 << 0
BYPASS        = 1 << 4
USE_PRESETS   = 1 << 5
GAIN_OVERRIDE = 1 << 6
LUT_OVERRIDE  = 1 << 7
CAL_START     = 1 << 8
MONITOR_CLEAR = 1 << 9

LOCK        = 1 << 0
FROZEN      = 1 << 1
REF_LOST    = 1 << 2
CAL_DONE    = 1 << 3
CAL_FAIL    = 1 << 4
DROOP_CYCLE = 1 << 5
DROOP_FAST  = 1 << 6
DROOP_MEAN  = 1 << 7
HOLDOVER    = 1 << 8

OUTPUTS = ("dco_en", "band", "fine", "bypass", "lock", "frozen", "ref_lost")
INPUTS  = ("dco_on",)
REFERENCE = 10e-9


Unknown = UnknownValue


class Stop(Exception):
    """A scenario step that cannot go on; its check is already recorded."""


# ----------------------------------------------------------------------------
# Rig
# ----------------------------------------------------------------------------

class Rig:
    """The harness around one plant, with a record of every reference cycle.

    Every output of the controller is read on every cycle, and any x or z
    stops the scenario. Waits count reference cycles and never time.
    """

    def __init__(self, harness, corner):
        self.harness = harness
        self.corner  = corner
        self.n_div   = None
        self.control = 0
        self.trace   = {name: [] for name in OUTPUTS + INPUTS}
        self.phase   = []
        self.time    = []

    @property
    def plant(self):
        return self.harness.plant

    @property
    def cycle(self):
        return len(self.time)

    # ------------------------------------------------------------------------
    # Time
    # ------------------------------------------------------------------------

    def sample(self):
        for name in OUTPUTS:
            self.trace[name].append(self.harness.value(name))
        for name in INPUTS:
            self.trace[name].append(int(getattr(self.harness.dut, name).value))
        self.phase.append(self.plant.phase)
        self.time.append(self.plant.time)

    async def run(self, cycles, reference=True):
        for _ in range(cycles):
            await self.harness.step(reference)
            self.sample()

    async def until(self, test, limit):
        """Cycles run until TEST(rig) holds, or None after LIMIT cycles."""
        for count in range(1, limit + 1):
            await self.run(1)
            if test(self):
                return count
        return None

    async def gap(self, seconds):
        """Stop the reference for SECONDS while the ring runs on."""
        await self.run(int(round(seconds / REFERENCE)), reference=False)

    def dump(self, path):
        """Write the cycle record to PATH, for reading after a failure."""
        record = dict(self.trace, phase=self.phase, time=self.time)
        Path(path).write_text(json.dumps(record))

    def last(self, name):
        return self.trace[name][-1]

    def window(self, name, cycles):
        return self.trace[name][-cycles:]

    # ------------------------------------------------------------------------
    # Registers
    # ------------------------------------------------------------------------

    async def write(self, address, value):
        await self.harness.write(address, value)
        self.sample()

    async def read(self, address):
        return await self.harness.read(address)

    async def status(self):
        return await self.read(STATUS)

    async def lut(self):
        return [await self.read(LUT + code) for code in range(9)]

    async def monitor(self):
        return (signed16(await self.read(MONITOR_MIN)),
                signed16(await self.read(MONITOR_MAX)))

    async def enable(self, n_div, flags=0):
        self.n_div = n_div
        self.control = ENABLE | (n_div << 1) | flags
        await self.write(CONTROL, self.control)

    async def set_n(self, n_div):
        self.n_div = n_div
        self.control = (self.control & ~(0b111 << 1)) | (n_div << 1)
        await self.write(CONTROL, self.control)

    async def pulse(self, flag):
        """Write a self-clearing control bit."""
        await self.write(CONTROL, self.control | flag)

    async def set_bypass(self, on):
        self.control = self.control | BYPASS if on else self.control & ~BYPASS
        await self.write(CONTROL, self.control)

    # ------------------------------------------------------------------------
    # Plant
    # ------------------------------------------------------------------------

    def error_ppm(self, cycles):
        from checks import frequency_error_ppm
        return frequency_error_ppm(self.phase[-cycles - 1:], self.n_div)

    def coarse_step(self):
        """Mean coarse step of the running ring, in seconds."""
        return 1 / (6 * self.plant.frequency(self.plant.time))

    def tap_times(self):
        return list(self.plant.parameters.tap_s)

    def mid_frequency(self, band):
        return 1 / self.plant.parameters.period(band, 32)


async def open_rig(dut, corner):
    """A reset controller around the committed plant of CORNER."""
    parameters = Parameters.load(PLANT / f"plant_{corner}.json")
    harness = Harness(dut, Plant(parameters, start_phase=START_PHASE))
    await harness.reset()
    rig = Rig(harness, corner)
    rig.sample()
    return rig
