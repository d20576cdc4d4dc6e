# ----------------------------------------------------------------------------
# rig.py   scenario rig on the model's cocotb harness
# ----------------------------------------------------------------------------

import json
from pathlib import Path

from checks import frequency_error_ppm, signed16
from model.harness import (CONTROL, ENABLE, LUT, MONITOR_MAX, MONITOR_MIN,
                           STATUS, T_REF, Harness, UnknownValue)
from model.plant import Parameters, Plant

ROOT  = Path(__file__).resolve().parents[2]
PLANT = ROOT / "tests" / "cases"
START_PHASE = 0.37      # ring phase at reset, in cycles

OUTPUTS = ("dco_en", "band", "fine", "bypass", "lock", "frozen", "ref_lost")
INPUTS  = ("dco_on",)
REFERENCE = T_REF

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
        self.harness.on_read_step = self.sample
        self.corner  = corner
        self.n_div   = None
        self.control = 0
        self.trace   = {name: [] for name in OUTPUTS + INPUTS + ("state",)}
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
        self.trace["state"].append(None)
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

    async def state(self):
        """The sequencer's state code, kept in the record's last cycle."""
        code = (await self.status()) >> 12
        self.trace["state"][-1] = code
        return code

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

    # ------------------------------------------------------------------------
    # Plant
    # ------------------------------------------------------------------------

    def error_ppm(self, cycles):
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
