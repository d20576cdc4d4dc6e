# ----------------------------------------------------------------------------
# harness.py   the controller RTL in Icarus around the plant
# ----------------------------------------------------------------------------

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

T_REF       = 10e-9
HIGH_TIME   = 5e-9
TDC_DELAY   = 1e-9     # p, q and t and the DCO codes change this long after the edge
STARTUP     = 4        # reference cycles in reset and after release

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

CONTROL, STATUS, CODES, PRESET = 0x00, 0x01, 0x02, 0x03
KI, KP, KDCO, BAND_STEP        = 0x04, 0x05, 0x06, 0x07
MONITOR_MIN, MONITOR_MAX       = 0x08, 0x09
LUT                            = 0x10

ENABLE        = 1 << 0
BYPASS        = 1 << 4
USE_PRESETS   = 1 << 5
GAIN_OVERRIDE = 1 << 6
LUT_OVERRIDE  = 1 << 7
CAL_START     = 1 << 8
MONITOR_CLEAR = 1 << 9

LOCK, FROZEN, REF_LOST, CAL_DONE, CAL_FAIL = 1, 2, 4, 8, 16
DROOP_CYCLE, DROOP_FAST, DROOP_MEAN, HOLDOVER = 32, 64, 128, 256


def control_word(n, enable=True, bypass=False, use_presets=False,
                 gain_override=False, lut_override=False):
    """The control register for divide ratio N and the given switches."""
    if n not in (4, 5, 6):
        raise ValueError(f"N must be 4, 5 or 6, not {n}")
    return (ENABLE * enable | n << 1 | BYPASS * bypass | USE_PRESETS * use_presets
            | GAIN_OVERRIDE * gain_override | LUT_OVERRIDE * lut_override)


def signed(value, bits=16):
    return value - (1 << bits) if value >> (bits - 1) else value


class UnknownValue(RuntimeError):
    """A controller output that reads X or Z."""


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

class Harness:
    """Drives rumflo_ctrl (DUT) with PLANT, one call per reference edge.

    Each cycle the plant is stepped to the rising reference edge, which the
    TDC measures. p, q and t and the controller's new codes take effect
    TDC_DELAY after that edge, the controller reads p, q and t on the falling
    edge, and div16 toggles at the plant's own times in between. With the
    reference stopped, ref_ck stays low and the ring runs on.
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.edge = (int(self.now() / T_REF + 1e-6) + 1) * T_REF   # next rising edge
        self.cycle = 0
        plant.time = max(plant.time, self.now())
        self.pending = None       # bus write for the next rising edge
        self.address = 0          # read address driven between writes
        self.registered = 0       # read address the controller holds
        self.on_read_step = None  # called after a step that a read took
        self.records = []
        for name in ("ref_ck", "rst_n", "div16", "dco_on", "p", "q", "t",
                     "bus_addr", "bus_write", "bus_wdata"):
            getattr(dut, name).value = 0

    # ------------------------------------------------------------------------
    # Time
    # ------------------------------------------------------------------------

    def now(self):
        return get_sim_time("ps") * 1e-12

    async def _wait(self, time):
        delay = int(round((time - self.now()) * 1e12))
        if delay > 0:
            await Timer(delay, "ps")

    async def _until(self, time):
        """Step the plant to TIME and toggle div16 where the ring does."""
        for when, level in self.plant.advance(time):
            await self._wait(when)
            self.dut.div16.value = level
        await self._wait(time)
        self.dut.dco_on.value = int(self.plant.dco_on)

    # ------------------------------------------------------------------------
    # Outputs
    # ------------------------------------------------------------------------

    def value(self, name):
        """Integer value of output NAME; UnknownValue on X or Z."""
        handle = getattr(self.dut, name).value
        if not handle.is_resolvable:
            raise UnknownValue(f"{name} reads {handle} at {self.now() * 1e9:.1f} ns")
        return int(handle)

    def _apply_codes(self):
        self.plant.set_codes(self.value("band"), self.value("fine"),
                             self.value("dco_en"), self.value("bypass"))

    # ------------------------------------------------------------------------
    # Reference cycles
    # ------------------------------------------------------------------------

    async def step(self, reference=True):
        """One reference period from the next rising edge; returns its record."""
        edge = self.edge
        await self._until(edge)
        if reference:
            p, q, t = self.plant.read()
            self.registered = int(self.dut.bus_addr.value) if int(self.dut.rst_n.value) else 0
            self.dut.ref_ck.value = 1
        await self._until(edge + TDC_DELAY)
        if reference:
            self.dut.p.value, self.dut.q.value, self.dut.t.value = p, q, t
        self._apply_codes()
        await self._until(edge + HIGH_TIME)
        self.dut.ref_ck.value = 0
        self._drive_bus()
        record = {"time": edge, "band": self.plant.band, "fine": self.plant.fine,
                  "dco_en": int(self.plant.enabled), "dco_on": int(self.plant.dco_on),
                  "lock": self.value("lock"), "frozen": self.value("frozen"),
                  "ref_lost": self.value("ref_lost"), "reference": int(reference)}
        self.records.append(record)
        self.edge += T_REF
        self.cycle += 1
        return record

    async def run(self, cycles, reference=True, until=None):
        """Run CYCLES reference periods, or fewer once UNTIL(record) holds.

        Returns the last record.
        """
        record = None
        for _ in range(int(cycles)):
            record = await self.step(reference)
            if until is not None and until(record):
                break
        return record

    # ------------------------------------------------------------------------
    # Register bus
    # ------------------------------------------------------------------------

    def _drive_bus(self):
        if self.pending is None:
            self.dut.bus_addr.value = self.address
            self.dut.bus_write.value = 0
            return
        address, data = self.pending
        self.dut.bus_addr.value = address
        self.dut.bus_wdata.value = data
        self.dut.bus_write.value = 1
        self.pending = None

    async def write(self, address, data):
        """Write DATA to ADDRESS, one reference cycle.

        The strobe is driven on this cycle's falling edge and lands on the
        rising edge that opens the next step.
        """
        self.pending = (address, data & 0xFFFF)
        await self.step()

    async def read(self, address):
        """Read the register at ADDRESS.

        The controller registers the read address on a rising reference
        edge, so a read of another address than the last runs one reference
        cycle first, and calls on_read_step after it.
        """
        if self.registered != address:
            self.address = address
            self.dut.bus_addr.value = address
            await self.step()
            if self.on_read_step is not None:
                self.on_read_step()
            if self.registered != address:
                raise UnknownValue(f"read of {address:#04x} with no reference edge")
        await Timer(1, "ps")
        return self.value("bus_rdata")

    # ------------------------------------------------------------------------
    # Start
    # ------------------------------------------------------------------------

    async def reset(self):
        """Asynchronous reset for STARTUP cycles, then STARTUP cycles released."""
        self.dut.rst_n.value = 0
        await self.run(STARTUP)
        self.dut.rst_n.value = 1
        await self.run(STARTUP)

    async def start(self, n, preset=None, ki=None, kp=None, lut=None, calibrate=True):
        """Write the registers and enable the loop at divide ratio N.

        PRESET (band, fine), KI and KP in register units and the nine LUT
        entries each set their override when given. CALIBRATE false sets the
        LUT override with the LUT as it stands.
        """
        if preset is not None:
            band, fine = preset
            await self.write(PRESET, band << 8 | fine)
        if ki is not None:
            await self.write(KI, ki)
        if kp is not None:
            await self.write(KP, kp)
        for index, entry in enumerate(lut or []):
            await self.write(LUT + index, entry)
        await self.write(CONTROL, control_word(
            n, use_presets=preset is not None, gain_override=ki is not None,
            lut_override=lut is not None or not calibrate))
