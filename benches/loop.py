# ----------------------------------------------------------------------------
# loop.py   lock run and step run on transistors, and the model
# ----------------------------------------------------------------------------

import re
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.cosim.build import BuildError, build, gain_code  # noqa: E402
from benches.lib import core_deck, tuning  # noqa: E402
from benches.lib import tap_times, tdc_read  # noqa: E402
from benches.lib.core_deck import PIN_C, REF_DELAY, REF_PERIOD, includes, top  # noqa: E402
from benches.lib.ngspice import Corner, cpu_s, run_counted  # noqa: E402
from benches.lib.tdc_read import capture_delays, coarse_code, ring_phase  # noqa: E402
from benches.lib.wave import WaveError, crossings, frequency_error_ppm, load  # noqa: E402
from model.loop import trajectory  # noqa: E402
from model.plant import EDGES, FINE_BITS, Parameters, PlantError  # noqa: E402
from model.runner import RunError  # noqa: E402

N_DIV          = 5
GAIN_PRODUCT   = 0.049036  # Kdco Tref Ki for 1 MHz at L = 4, as the controller sets it
SAMPLE_AFTER   = 2.5e-9    # code sample after each reference rise
RESET_TIME     = 4e-9      # reset held across four configuration clock edges
CFG_PERIOD     = 1e-9      # configuration clock of the register writes
CFG_EDGES      = 20        # its pulses, reset and the writes before control
RAMP_TIME      = 5e-9      # supply rise at power-up
WINDOW         = 32        # reference cycles of the settled error

# The lock run starts at least LOCK_LSB from the tuning table's locked code,
# towards the band's middle, because the table misses the loop's own lock
# point by up to 1.5 LSB and a dead loop at the table's code passes the
# lock rows. It steps at 1/LOCK_STEPS of the ring's cycle at the faster of
# the preset and the target. A check at each reference cycle samples the
# code. The code has settled once the lock flag is up, the last
# SETTLE_CYCLES samples hold the two adjacent codes of the lock dither, each
# at least DITHER_LEAST times, and their mean differs from that of the
# SETTLE_CYCLES before by under SETTLE_DRIFT. The run then goes on for
# WINDOW more reference cycles and stops. The flag alone is no stop, because
# its 0.5% is five times the row's 0.1%. A steady code is no stop either:
# near lock the integrator creeps through one code for 20 or more cycles,
# 0.4 to 0.7 LSB from the lock point, before the dither starts. Windows of
# 8 settle no sooner on the recorded runs, because the dither's second lower
# code comes last.
LOCK_LSB       = 4
LOCK_STEPS     = 50
LOCK_MAX       = 1.5e-6
SETTLE_CYCLES  = 12
SETTLE_DRIFT   = 0.5
DITHER_LEAST   = 2
CHECK_PHASE    = 5e-9      # lock run's check after each reference source rise

# The step run takes a 32 LSB step from its own preset and stops once the
# code has stayed within TOLERANCE codes of the table's locked code for
# HOLD_CYCLES reference cycles. It gives the count check, the sign of the
# correction and the transistors' side of the comparison. It steps at
# 1/STEP_RUN_STEPS of the locked period, 34 to 37 steps of the ring's cycle
# at the preset, because it times the code rather than the ring's
# frequency. The model's settling run starts from the same preset and phase.
STEP_LSB       = 32
HOLD_CYCLES    = 8
STEP_RUN_STEPS = 40
STEP_MAX       = 1.5e-6
STEP_CHECK     = 20e-9
TOLERANCE      = 2         # band of the settling time, in fine codes
MODEL_CYCLES   = 300
PROGRESS_EVERY = 50e-9     # simulated time between progress lines

# At the slow corner the line spans almost four coarse steps, so the entries
# of codes that a residue of one coarse step never reaches overflow the
# controller's 10-bit LUT field. On the extracted line the first tap decides
# a few ps before start, so code 0 is never read and its entry falls below
# zero. Both are clamped to the field.
LUT_MAX        = 1023

STATUS         = ("v(sel)", "v(ref_lost)", "v(frozen)", "v(dco_on)")
START_SETTLE   = 20e-9     # ring start-up after enable, before its frequency is read
CAPTURE        = "v(xcore.xcounter.rsc)"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def settled_error_ppm(ring_edges, ref_edges, ratio, cycles=32):
    """Mean frequency error of the ring against RATIO times the reference.

    The window is the last CYCLES whole reference cycles that the ring's
    recorded edges cover, so the reference frequency is taken from the same
    two edges that bound the window.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    ref_edges  = np.asarray(ref_edges, dtype=float)
    if len(ring_edges) < 2:
        raise WaveError("fewer than two ring edges")
    start, stop = window_edges(ring_edges, ref_edges, cycles)
    target = ratio * cycles / (stop - start)
    return abs(frequency_error_ppm(ring_edges, start, stop, target))


def lock_flag_held(time, flag, level, frozen=None):
    """1 when FLAG rose once and never fell after its first rise, else 0.

    With FROZEN, a freeze above LEVEL after the flag's first rise reads 0 too.
    """
    flag = np.asarray(flag, dtype=float)
    rises = crossings(time, flag, level, "rise")
    falls = crossings(time, flag, level, "fall")
    if flag[0] > level or len(rises) == 0:
        return 0
    if np.any(falls > rises[0]) or flag[-1] <= level:
        return 0
    if frozen is not None:
        frozen = np.asarray(frozen, dtype=float)
        if frozen[-1] > level or np.any(crossings(time, frozen, level, "rise") > rises[0]):
            return 0
    return 1


def sample_code(time, bits, level, instants):
    """Binary code of BITS (least significant first) at each of INSTANTS."""
    code = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        if len(bit) != len(time):
            raise WaveError("a code bit differs in length from time")
        high = np.interp(instants, time, bit) > level
        code += high.astype(int) << weight
    return code


def settle_time(instants, codes, tolerance=TOLERANCE, tail=32, final=None):
    """Time from zero until CODES stay within TOLERANCE of their final value.

    The final value is FINAL where given, else the median of the last TAIL
    samples. A code that is outside the band at the last sample has not
    settled and raises.
    """
    instants = np.asarray(instants, dtype=float)
    codes    = np.asarray(codes, dtype=float)
    least = 1 if final is not None else tail
    if len(codes) != len(instants) or len(codes) < least:
        raise WaveError(f"fewer than {least} code samples")
    if final is None:
        final = np.median(codes[-tail:])
    outside = np.nonzero(np.abs(codes - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(codes) - 1:
        raise WaveError("the code is outside its final band at the end")
    return float(instants[outside[-1] + 1])


def ring_hz(ring_edges, start, stop):
    """Mean ring frequency over the whole cycles between START and STOP."""
    inside = np.asarray(ring_edges, dtype=float)
    inside = inside[(inside >= start) & (inside <= stop)]
    if len(inside) < 3:
        raise WaveError("fewer than three ring edges in the window")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def window_edges(ring_edges, ref_edges, cycles):
    """First and last reference edge of the last CYCLES cycles under the ring's edges."""
    covered = ref_edges[(ref_edges >= ring_edges[0]) & (ref_edges <= ring_edges[-1])]
    if len(covered) < cycles + 1:
        raise WaveError(f"fewer than {cycles} reference cycles under the ring's edges")
    return covered[-cycles - 1], covered[-1]


def status_highs(waves, names, level):
    """Whether each named status net was ever above LEVEL in the run."""
    return {name: bool(np.any(np.asarray(waves[name]) > level)) for name in names}


def preset_end(instants, codes):
    """Last instant at which CODES still hold their first value."""
    codes = np.asarray(codes)
    moved = np.nonzero(codes != codes[0])[0]
    if len(moved) == 0:
        raise WaveError("the fine code never moves from its preset")
    if moved[0] < 2:
        raise WaveError("the fine code leaves its preset at the first sample")
    return float(instants[moved[0] - 1])


def edges_and_codes(waves, level):
    """Ring and reference rises, the enable, and the fine code a cycle from enable.

    The code is sampled SAMPLE_AFTER each reference rise after the ring's
    enable, which must rise exactly once.
    """
    time = waves["time"]
    ring = crossings(time, waves["v(xcore.n0)"], level, "rise")
    ref = crossings(time, waves["v(ref_ck)"], level, "rise")
    enable = crossings(time, waves["v(en_in)"], level, "rise")
    if len(enable) != 1:
        raise WaveError(f"the ring enable rose {len(enable)} times, not once")
    instants = ref + SAMPLE_AFTER
    instants = instants[(instants > enable[0]) & (instants < time[-1])]
    codes = sample_code(time, [waves[f"v(fine_in{bit})"] for bit in range(6)],
                        level, instants)
    return ring, ref, enable, instants, codes


def figures(waves, level):
    """Codes, preset frequency and start of one transistor run.

    The codes are sampled once a reference cycle from the controller's ring
    enable, and their instants are counted from it.
    """
    time = waves["time"]
    ring, ref, enable, instants, codes = edges_and_codes(waves, level)
    bands = sample_code(time, [waves[f"v(band_in{bit})"] for bit in range(3)],
                        level, instants)
    held = preset_end(instants, codes)
    return {
        "enable_ns":         enable[0] * 1e9,
        "final_fine":        int(codes[-1]),
        "preset_fine":       int(codes[0]),
        "preset_end_s":      held,
        "preset_hz":         ring_hz(ring, enable[0] + START_SETTLE, held),
        "first_rise_ns":     (ring[ring > enable[0]][0] - enable[0]) * 1e9,
        "bands":             sorted({int(band) for band in bands}),
        "codes":             codes,
        "instants":          instants - enable[0],
    }


def settled_index(codes, flags, preset, cycles=SETTLE_CYCLES, drift=SETTLE_DRIFT,
                  least=DITHER_LEAST):
    """First sample at which the lock run's code counts as settled.

    CODES and FLAGS are sampled once a reference cycle from the ring's
    enable. A sample counts once the lock flag is up, the code has left
    PRESET, the last CYCLES codes hold two adjacent values, each at least
    LEAST times, and their mean differs from the mean of the CYCLES before
    by under DRIFT. The lock run's deck stops by the same rule. A run that
    does not start at its preset, whose code never moves or never settles,
    raises.
    """
    codes = np.asarray(codes)
    flags = np.asarray(flags)
    if len(codes) != len(flags) or len(codes) == 0:
        raise WaveError("the code and flag samples are empty or differ in length")
    if codes[0] != preset:
        raise WaveError(f"the run starts at code {codes[0]}, not at its preset {preset}")
    moved = np.cumsum(codes != preset) > 0
    if not moved.any():
        raise WaveError("the fine code never moves from its preset")
    for index in range(2 * cycles - 1, len(codes)):
        if not (flags[index] and moved[index]):
            continue
        newer = codes[index - cycles + 1:index + 1]
        low, high = newer.min(), newer.max()
        if high - low != 1 or min(np.sum(newer == low), np.sum(newer == high)) < least:
            continue
        older = codes[index - 2 * cycles + 1:index - cycles + 1]
        if abs(np.mean(newer) - np.mean(older)) < drift:
            return index
    raise WaveError("the fine code never settles in its dither with the lock flag up")


def lock_reading(waves, level, preset, locked):
    """Figures of the lock run, from the settled code to the end of its record.

    The settled error is the mean over the last WINDOW reference cycles,
    which must start after the settled sample, so that a window on the
    settling tail is refused. The move is the window's mean code less the
    PRESET, and it is right when it points from the preset to LOCKED, the
    table's locked code. Times are from the ring's enable.
    """
    time = waves["time"]
    ring, ref, enable, instants, codes = edges_and_codes(waves, level)
    lock = np.asarray(waves["v(lock)"], dtype=float)
    if lock.shape != time.shape or not np.all(np.isfinite(lock)):
        raise WaveError("the lock flag is garbled or differs in length from time")
    flags = np.interp(instants, time, lock) > level
    settled = settled_index(codes, flags, preset)
    start, stop = window_edges(ring, ref, WINDOW)
    if start <= instants[settled]:
        raise WaveError(f"the last {WINDOW} cycles start at {start * 1e9:.0f} ns, before the "
                        f"code settled at {instants[settled] * 1e9:.0f} ns")
    inside = codes[(instants > start) & (instants < stop)]
    move = float(np.mean(inside)) - preset
    rises = crossings(time, lock, level, "rise")
    return {
        "settled_error_ppm": settled_error_ppm(ring, ref, N_DIV, WINDOW),
        "lock_flag_held":    lock_flag_held(time, lock, level, waves["v(frozen)"]),
        "flag_ns":           (rises[0] - enable[0]) * 1e9 if len(rises) else float("nan"),
        "settle_ns":         (instants[settled] - enable[0]) * 1e9,
        "window_ns":         ((start - enable[0]) * 1e9, (stop - enable[0]) * 1e9),
        "stop_ns":           (time[-1] - enable[0]) * 1e9,
        "enable_ns":         enable[0] * 1e9,
        "final_fine":        int(codes[-1]),
        "window_fine":       float(np.mean(inside)),
        "move_lsb":          move,
        "move_right":        int(move != 0 and np.sign(move) == np.sign(locked - preset)),
        "codes":             codes,
        "flags":             flags.astype(int),
    }


def count_errors(time, n0, ref, q_bits, p_bits, level, start, stop):
    """Reference cycles whose decoded count disagrees with the ring's own rises.

    The controller reads q (Q_BITS) and the arbiter levels p (P_BITS), least
    significant first, at each fall of REF between START and STOP. Each read
    decodes to the coarse phase count + (c + 1) / 6 cycles, with count =
    q - 1 unless c = 0 (tdc_read.coarse_phase). Its step from the read
    before, modulo 16, must equal the ring's phase step between the two
    reference rises, counted on n0, within half a cycle. The coarse code and
    the arbiters' offset keep an agreeing read within a sixth of a cycle and
    a few ps, and a count one edge off misses by a whole cycle. Returns the
    steps that miss and the number compared.
    """
    time = np.asarray(time, dtype=float)
    q_levels = tdc_read.logic_levels(time, q_bits, level, 4, "the count")
    p_levels = tdc_read.logic_levels(time, p_bits, level, EDGES, "the arbiter levels")
    rises = crossings(time, n0, level, "rise")
    phases, steps = [], []
    for rise, read in tdc_read.read_instants(time, ref, level, start, stop):
        index = tdc_read.sample_index(time, read)
        q = tdc_read.word(tdc_read.bits_at(q_levels, index))
        c = coarse_code(tdc_read.bits_at(p_levels, index))
        phases.append(tdc_read.coarse_phase(q, c))
        steps.append(ring_phase(rises, rise))
    if len(phases) < 3:
        raise WaveError("fewer than three reads of the count")
    return tdc_read.wrong_steps(phases, steps)


def correction_right(ring_edges, ratio, start, stop, preset, last):
    """1 when the code moved from PRESET against the ring's own error, else 0.

    The error is the ring's mean frequency between START and STOP against
    RATIO times the reference. A code that did not move reads 0.
    """
    error = ring_hz(ring_edges, start, stop) * REF_PERIOD / ratio - 1
    move = int(last) - int(preset)
    return int(move != 0 and np.sign(move) == -np.sign(error))


def flag_held(flags):
    """1 when a per-cycle flag rose and stayed up to the last cycle, else 0."""
    flags = np.asarray(flags, dtype=int)
    if len(flags) == 0 or np.any((flags != 0) & (flags != 1)):
        raise WaveError("the lock record is empty or not 0 and 1")
    rises = np.nonzero(flags == 1)[0]
    return int(len(rises) > 0 and np.all(flags[rises[0]:] == 1))


def model_error_ppm(plant, band, codes, ratio):
    """Mean frequency error of the model's ring over CODES, one a cycle."""
    if len(codes) == 0:
        raise WaveError("no model codes")
    hz = np.mean([1 / plant.period(band, code) for code in codes])
    return abs(hz * REF_PERIOD / ratio - 1) * 1e6


# ----------------------------------------------------------------------------
# Codes and gains
# ----------------------------------------------------------------------------

def preset_code(locked):
    """Fine code STEP_LSB from LOCKED, towards the middle of the band."""
    middle = tuning.FINE_MAX / 2
    code = locked - STEP_LSB if locked > middle else locked + STEP_LSB
    return int(round(min(max(code, 0), tuning.FINE_MAX)))


def lock_preset(locked, distance=LOCK_LSB):
    """Nearest fine code at least DISTANCE from LOCKED, towards the middle of the band."""
    middle = tuning.FINE_MAX / 2
    code = (int(np.floor(locked - distance)) if locked > middle
            else int(np.ceil(locked + distance)))
    if not 0 <= code <= tuning.FINE_MAX:
        raise WaveError(f"no fine code lies {distance} LSB from {locked:.2f} inside the band")
    return code


def loop_gains(kdco_tref):
    """Ki and Kp in LSB per cycle of error, by the controller's own rule.

    The gain measurement sets Kdco Tref Ki to GAIN_PRODUCT and Kp to Ki / 2,
    which gives a 1 MHz closed-loop bandwidth with the pipeline's delay.
    """
    if not kdco_tref > 0:
        raise WaveError("the fine code does not raise the frequency")
    ki = GAIN_PRODUCT / kdco_tref
    return ki, ki / 2


def table_hz(table, band, code):
    """Frequency of BAND at a fractional CODE, between measured codes."""
    fines, freqs = tuning.band_row(table, band)
    if not fines[0] <= code <= fines[-1]:
        raise WaveError(f"code {code:.2f} lies outside the measured codes of band {band}")
    return float(np.interp(code, fines, freqs))


# ----------------------------------------------------------------------------
# Model comparison
# ----------------------------------------------------------------------------

def settle_after_move(codes, preset, locked=None, tolerance=TOLERANCE, tail=WINDOW):
    """Settling time of CODES, one a reference cycle, from their first move.

    The move is the first change after the code has reached PRESET. Timing
    from it leaves out the start-up before acquisition (register writes and
    the ring's start), which the model and the transistor run reach by
    different paths. The band is centred on LOCKED where given, else on the
    median of the last TAIL codes.
    """
    codes = np.asarray(codes)
    reached = np.nonzero(codes == preset)[0]
    if len(reached) == 0:
        raise WaveError(f"the fine code never holds its preset {preset}")
    moved = np.nonzero(codes[reached[0]:] != preset)[0]
    if len(moved) == 0:
        raise WaveError("the fine code never moves from its preset")
    codes = codes[reached[0] + moved[0]:]
    return settle_time(np.arange(len(codes)) * REF_PERIOD, codes, tolerance, tail, locked)


def step_agreement_pct(transistor_codes, model_codes, preset, locked=None):
    """Difference of the two settling times as a share of the transistors'.

    Both are timed into the same band around LOCKED where given. Returns the
    share in %, and the transistors' and the model's settling times in
    seconds.
    """
    transistor = settle_after_move(transistor_codes, preset, locked)
    model = settle_after_move(model_codes, preset, locked)
    if not transistor > 0:
        raise WaveError("the transistor run settled at its first move")
    return abs(model - transistor) / transistor * 100, transistor, model


def fitted_plant(corner, table, band, levels):
    """Model plant from the set-up's own DCO runs and fine-line thresholds.

    The loop's band gets the line through the periods of its measured codes,
    because the plant's period falls linearly with the fine code. Other bands
    are measured at the middle code only and get the same relative span. The
    supply is held, so its sensitivity is left flat, and the six ring edges
    are equally spaced.
    """
    fines, freqs = tuning.band_row(table, band)
    slope, offset = np.polyfit(fines, 1 / freqs, 1)
    slow, fast = offset, offset + slope * tuning.FINE_MAX
    middle = offset + slope * core_deck.MIDDLE
    period0, period63 = [], []
    for other in range(tuning.BANDS):
        if other == band:
            period0.append(slow)
            period63.append(fast)
            continue
        period = 1 / table[(other, core_deck.MIDDLE)]
        period0.append(period * slow / middle)
        period63.append(period * fast / middle)
    return Parameters({
        "corner": corner.name, "vdd": corner.vdd, "reference_band": band,
        "period0": period0, "period63": period63,
        "bit_period": [2.0 ** bit for bit in range(FINE_BITS)],
        "supply_v": [corner.vdd * 0.9, corner.vdd * 1.1], "supply_ratio": [1.0, 1.0],
        "edge_phase": [index / EDGES for index in range(EDGES)],
        "tap_s": [float(level) for level in levels],
        "source": "loop bench set-up"})


# ----------------------------------------------------------------------------
# Closed-loop deck
# ----------------------------------------------------------------------------

def stepped_run(limit, check, before="", every=STEP_CHECK):
    """Control lines that run in steps of EVERY up to LIMIT.

    CHECK, control lines indented by two, runs after each step with last and
    now set, and may break out of the loop. BEFORE runs once ahead of it.
    The deck's first stop must be at EVERY.
    """
    return (f"let next = {every}\n{before}while next lt {limit}\n"
            "  let last = length(time) - 1\n"
            "  let now = time[last]\n"
            f"{check}"
            f"  let next = next + {every}\n"
            "  delete all\n"
            f"  if next lt {limit}\n"
            "    stop when time gt $&next\n"
            "  end\n"
            "  resume\n"
            "end")


def analog_code(high):
    """The fine code as a control-line expression of its bits' levels.

    A code change moves it smoothly between the two codes, because every bit
    switches on the same bridge edge, so it never reads a glitch.
    """
    return "(" + " + ".join(f"{2 ** bit} * v(fine_in{bit})" for bit in range(6)) + f") / {high}"


def first_check():
    """Instant of the lock run's first check, mid-cycle after the first reference rise."""
    return REF_DELAY + CHECK_PHASE


def lock_check(high, preset, limit=LOCK_MAX):
    """Control lines that stop the lock run WINDOW cycles after its code settled.

    Each check falls mid-cycle, where the code and the flag hold still, and
    samples them once a reference cycle from the ring's enable, as
    settled_index reads them. Once settled, the run goes on to WINDOW + 1
    cycles after the check, so that the record's last WINDOW whole cycles
    start after the settled sample. A vector such as v(lock)[last] inside
    an if's compound condition makes ngspice join the words around it, so
    the levels are first copied to plain vectors.
    """
    half = high / 2
    bits = " + ".join(f"{2 ** bit} * (v(fine_in{bit})[last] gt {half})" for bit in range(6))
    cycles, least, samples = SETTLE_CYCLES, DITHER_LEAST, int(limit / REF_PERIOD) + 2
    return f"""let next = {first_check():.4g}
let sample = -1
let moved = 0
let settled = 0
let codes = vector({samples}) * 0
while next lt {limit}
  if settled gt 0
    break
  end
  let last = length(time) - 1
  let now = time[last]
  let ring_on = v(en_in)[last]
  let flag = v(lock)[last]
  if ring_on gt {half}
    let sample = sample + 1
    let code = {bits}
    let codes[sample] = code
    if abs(code - {preset}) gt 0.5
      let moved = 1
    end
    if (sample ge {2 * cycles - 1}) & (moved gt 0) & (flag gt {half})
      let newer = mean(codes[sample - {cycles - 1}, sample])
      let older = mean(codes[sample - {2 * cycles - 1}, sample - {cycles}])
      let high = maximum(codes[sample - {cycles - 1}, sample])
      let low = minimum(codes[sample - {cycles - 1}, sample])
      let lows = (high - newer) * {cycles}
      let highs = (newer - low) * {cycles}
      let span = high - low
      if (span gt 0.5) & (span lt 1.5) & (lows gt {least - 0.5}) & (highs gt {least - 0.5})
        if abs(newer - older) lt {SETTLE_DRIFT}
          echo lock_settled $&now $&newer $&older
          let settled = 1
          let next = now + {(WINDOW + 1) * REF_PERIOD:.4g}
        end
      end
    end
  end
  if settled eq 0
    let next = next + {REF_PERIOD:.4g}
  end
  delete all
  if next lt {limit}
    stop when time gt $&next
  end
  resume
end"""


def band_check(high, locked):
    """Control lines that stop the run once the code has held its band.

    The band is TOLERANCE codes either side of LOCKED, and the code must stay
    in it for HOLD_CYCLES reference cycles after the ring's enable. Its edges
    are widened by 0.01 of a code, so that a code exactly on an edge counts
    as inside, as settle_time counts it.
    """
    hold = HOLD_CYCLES * REF_PERIOD
    return stepped_run(STEP_MAX, f"""  let ring_on = v(en_in)[last]
  if (enabled eq 0) & (ring_on gt {high / 2})
    let enabled = now
  end
  if (enabled gt 0) & (now gt enabled + {hold + REF_PERIOD:.4g})
    let code = {analog_code(high)}
    let first = now - {hold:.4g}
    meas tran code_high max code from=$&first to=$&now
    meas tran code_low min code from=$&first to=$&now
    echo loop_check $&now $&code_low $&code_high
    if (code_high lt {locked + TOLERANCE + 0.01:.3f}) & (code_low gt {locked - TOLERANCE - 0.01:.3f})
      echo loop_in_band $&now
      break
    end
  end
""", before="let enabled = 0\n")


def run_vectors(count):
    """Vectors that a run saves; COUNT adds the count, arbiter and capture nets."""
    fine = " ".join(f"v(fine_in{bit})" for bit in range(6))
    band = " ".join(f"v(band_in{bit})" for bit in range(3))
    vectors = (f"v(ref_ck) v(xcore.n0) v(lock) v(frozen) v(en_in) v(sel) v(ref_lost) "
               f"v(dco_on) {band} {fine}")
    if count:
        vectors += (" v(div16) " + " ".join(f"v(q{bit})" for bit in range(4)) + " "
                    + " ".join(f"v(p{bit})" for bit in range(EDGES)) + f" {CAPTURE}")
    return vectors


def loop_deck(corner, controller, step, check, stop, first, name, vectors):
    high = corner.vdd
    return f"""* Rumflo closed loop, analog top on transistors, controller in d_cosim
{includes(corner)}{controller}
* KLU runs this deck in 11% less CPU than the default solver, with ring
* frequencies equal to a part in 1e9 on the same top.
.option method=trap klu
{top(corner, RAMP_TIME)}
* controller
* The controller's bypass output drives the mux select. It is low from
* reset and the control word leaves it low, so the mux turns its DCO side on
* once the controller enables the ring.
xctrl    ref_ck rst_n p0 p1 p2 p3 p4 p5 q0 q1 q2 q3
+        t0 t1 t2 t3 t4 t5 t6 t7 div16 dco_on cfg_ck
+        band_in0 band_in1 band_in2 fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5
+        en_in lock frozen sel ref_lost vdd 0  ctrl_cosim vsupply={high}
cstatus  ref_lost 0  {PIN_C}

* bypass clock idle
vbyp     ck_byp   0  0
* The bench writes the controller's registers on a fast clock that stops
* low after its last pulse, so that the ring starts about 25 ns into the
* run rather than after 16 reference cycles. rst_n starts low without a
* falling edge, so the controller's flip-flops reset only on the clock edges
* that arrive while it is low.
vcfg     cfg_ck   0  pulse(0 {high} {CFG_PERIOD / 2:.3g} 50p 50p {CFG_PERIOD / 2 - 50e-12:.3g} {CFG_PERIOD:.3g} {CFG_EDGES})
vrst     rst_n    0  pwl(0 0 {RESET_TIME} 0 {RESET_TIME + 0.1e-9} {high})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The bridges make ngspice drop trtol to 1. The step limit already sets
* the step, so restore the analog default rather than pay a third more CPU.
set xtrtol=7
save {vectors}
* The run starts from a supply ramp, not an operating point, because the
* operating point of the whole top does not converge at the fast corner.
stop when time gt {first:.4g}
tran {step:.4g} {stop:.4g} 0 {step:.4g} uic
{check}
wrdata {name}.txt {vectors}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Progress and runs
# ----------------------------------------------------------------------------

class Progress:
    """Set-up steps and simulated time, to stderr and to a file in the run folder.

    While ngspice runs, a thread reads its growing log for the breakpoints
    of its checks, because ngspice's own output is buffered.
    """

    PAUSE = re.compile(r"condition met: stop\s+when time > ([0-9.eE+-]+)")

    def __init__(self, folder, bench="loop"):
        self.bench = bench
        self.path = Path(folder) / f"{bench}_progress.txt"
        self.path.write_text("")
        self.started = clock.monotonic()
        self.lock = threading.Lock()

    def say(self, text):
        line = f"{self.bench}: {clock.monotonic() - self.started:7.0f} s  {text}"
        with self.lock:
            print(line, file=sys.stderr, flush=True)
            with open(self.path, "a") as out:
                out.write(line + "\n")

    def follow(self, name, log, stop, limit):
        """Report the simulated time that LOG reaches, every PROGRESS_EVERY, until STOP is set."""
        reported = 0.0
        while True:
            finished = stop.wait(2.0)
            try:
                text = log.read_text(errors="replace")
            except OSError:
                text = ""
            times = [float(value) for value in self.PAUSE.findall(text)]
            if times and times[-1] >= reported + PROGRESS_EVERY:
                reported = times[-1]
                self.say(f"{name}: {reported * 1e9:6.0f} ns of {limit * 1e9:.0f} ns simulated")
            if finished:
                return


def run_followed(deck, name, folder, progress, limit):
    """Run DECK as run_counted does, reporting the simulated time as it goes."""
    log = Path(folder) / f"{name}.log"
    if log.exists():
        log.unlink()
    stop = threading.Event()
    reader = threading.Thread(target=progress.follow, args=(name, log, stop, limit),
                              daemon=True)
    reader.start()
    try:
        return run_counted(deck, name, folder, "loop")
    finally:
        stop.set()
        reader.join()


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Notes(list):
    """Lines of the run folder's notes file, written out on every update."""

    def __init__(self, path):
        super().__init__()
        self.path = path

    def add(self, *lines):
        self.extend(lines)
        self.path.write_text("\n".join(self) + "\n")


def set_up(corner, progress, notes, serial=False):
    """Band, codes, gains and LUT for the N = 5 start, from the corner's own runs.

    The step run's preset is measured by step_preset, because the lock run
    does not need it. With SERIAL every deck runs alone.
    """
    target_hz = N_DIV / REF_PERIOD
    decks = 1 if serial else 2
    try:
        # The fine-line runs go beside the DCO runs, one ngspice run a
        # thread, so that the set-up takes the wall time of the longer. The
        # band and near codes and the fine line's taps run as two decks each.
        with ThreadPoolExecutor(max_workers=1) as beside:
            if not serial:
                progress.say("set-up: fine-line thresholds, beside the DCO runs")
                line = beside.submit(tap_times.thresholds, corner, corner.folder,
                                     name="loop_fine_line", decks=decks)
            progress.say("set-up: band and fine codes for N = 5")
            table, band, locked, step_hz = core_deck.tune(corner, target_hz, "loop",
                                                          decks=decks)
            preset = preset_code(locked)
            start = lock_preset(locked)
            table_hz(table, band, start)
            progress.say(f"set-up: band {band}, locked fine {locked:.2f}, "
                         f"lock preset {start}, step preset {preset}")
            if serial:
                progress.say("set-up: fine-line thresholds")
                line = beside.submit(tap_times.thresholds, corner, corner.folder,
                                     name="loop_fine_line", decks=decks)
            levels = line.result()
        lut = [min(max(entry, 0), LUT_MAX)
               for entry in tap_times.ideal_lut(levels, 1 / target_hz / 6)]
        ki, kp = loop_gains(step_hz * REF_PERIOD)
    except (tuning.TuningError, tap_times.FineLineError, WaveError) as error:
        sys.exit(f"loop: {error}")
    setup_cpu = cpu_s()
    notes.add(f"controller      {controller_version()}",
              f"band            {band}",
              f"locked fine     {locked:.2f}",
              f"lock preset     {start} ({start - locked:+.2f} LSB)",
              f"step preset     {preset}",
              f"fine step       {step_hz / 1e6:.3f} MHz",
              f"kdco tref       {step_hz * REF_PERIOD:.5f} cycles per LSB",
              f"ki              {ki:.3f} LSB per cycle",
              f"kp              {kp:.3f} LSB per cycle",
              f"lut             {' '.join(map(str, lut))}",
              f"thresholds ps   {' '.join(f'{level * 1e12:.1f}' for level in levels)}",
              "table MHz       " + " ".join(f"{fine}:{hz / 1e6:.2f}" for (b, fine), hz
                                            in sorted(table.items()) if b == band),
              f"setup cpu s     {setup_cpu:.1f}")
    return dict(table=table, band=band, locked=locked, preset=preset, lock_preset=start,
                levels=levels, lut=lut, ki=ki, kp=kp, cpu_s=setup_cpu)


def transistor_run(corner, setup, progress, name, preset, check, limit, first, steps,
                   step_hz=None, count=True):
    """The analog top on transistors with the controller, from PRESET.

    The run has its own folder, NAME under the corner's, because the deck
    runs where its controller was compiled. The time step is 1/STEPS of a
    cycle at STEP_HZ, by default at the faster of the preset and the locked
    frequency. Returns the record and the run's CPU seconds.
    """
    table, band = setup["table"], setup["band"]
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((corner.folder / ".spiceinit").read_text())
    try:
        controller = build(folder, preset_band=band, preset_fine=preset, n_div=N_DIV,
                           ki=setup["ki"], kp=setup["kp"], lut=setup["lut"])
        fastest = step_hz or max(N_DIV / REF_PERIOD, table_hz(table, band, preset))
    except (BuildError, WaveError, tuning.TuningError) as error:
        sys.exit(f"loop: {error}")
    step = 1 / fastest / steps
    progress.say(f"{name}: from fine {preset}, up to {limit * 1e9:.0f} ns "
                 f"at {step * 1e12:.1f} ps a step")
    deck = loop_deck(corner, controller, step, check, limit, first, name, run_vectors(count))
    _, cpu = run_followed(deck, name, folder, progress, limit)
    progress.say(f"{name}: done, {cpu:.0f} s of CPU")
    return load(folder / f"{name}.txt"), cpu


def lock_transistors(corner, setup, progress):
    """The lock run, from the lock preset until WINDOW cycles after the settled code."""
    return transistor_run(corner, setup, progress, "lock_run", setup["lock_preset"],
                          lock_check(corner.vdd, setup["lock_preset"]), LOCK_MAX,
                          first_check(), LOCK_STEPS, count=False)


def step_preset(corner, setup, progress, notes):
    """The tuning table at the step run's preset, for its notes and the fitted plant."""
    band, preset = setup["band"], setup["preset"]
    progress.say(f"step preset: fine {preset} of band {band}")
    try:
        setup["table"].update(tuning.measure(corner, [(band, preset)], corner.folder,
                                             name="loop_preset"))
    except (tuning.TuningError, WaveError) as error:
        sys.exit(f"loop: step preset: {error}")
    notes.add(f"step preset MHz {preset}:{setup['table'][(band, preset)] / 1e6:.2f}")


def step_transistors(corner, setup, progress, notes):
    """The 32 LSB step, from the step preset until the code holds its band."""
    step_preset(corner, setup, progress, notes)
    return transistor_run(corner, setup, progress, "step_run", setup["preset"],
                          band_check(corner.vdd, setup["locked"]), STEP_MAX, STEP_CHECK,
                          STEP_RUN_STEPS, step_hz=N_DIV / REF_PERIOD)


def table_notes(found, table, band):
    """Tuning table against the ring in the top at the preset."""
    preset_table = table_hz(table, band, found["preset_fine"])
    return ["Tuning table against the ring in the top",
            f"preset {found['preset_fine']:2d}      table {preset_table / 1e6:8.2f} MHz, "
            f"top {found['preset_hz'] / 1e6:8.2f} MHz, "
            f"table {(preset_table / found['preset_hz'] - 1) * 100:+.2f} %"]


def start_phase(found):
    """Ring phase at enable, in cycles, that the model takes from the transistor run."""
    return (1 - found["first_rise_ns"] * 1e-9 * found["preset_hz"]) % 1


def model_run(corner, setup, preset, phase, cycles, name):
    """The controller in Icarus around the fitted plant, from the same start."""
    plant = fitted_plant(corner, setup["table"], setup["band"], setup["levels"])
    result = trajectory(plant, N_DIV, (setup["band"], preset),
                        gain_code(setup["ki"], "ki"), gain_code(setup["kp"], "kp"),
                        setup["lut"], phase, cycles, corner.folder / "model", name)
    return plant, np.asarray(result["fine"]), result["lock"]


def run_notes(found, highs, setup, cpu, label):
    """Notes lines of one transistor run."""
    return [f"cpu s           {cpu:.1f} (this run's ngspice)",
            f"enable ns       {found['enable_ns']:.1f}",
            f"run ns          {found['instants'][-1] * 1e9 + found['enable_ns']:.0f}",
            f"final fine      {found['final_fine']}",
            f"bands seen      {' '.join(map(str, found['bands']))}",
            "ever high       " + ", ".join(f"{name} {'yes' if high else 'no'}"
                                          for name, high in highs.items()),
            *table_notes(found, setup["table"], setup["band"]),
            f"{label} fine code a reference cycle from enable: "
            + " ".join(map(str, found["codes"]))]


def count_and_correction(waves, found, setup, level):
    """Count errors from the ring's start to the end, the capture's latest
    delay after the reference, and the correction's sign."""
    time = waves["time"]
    ring = crossings(time, waves["v(xcore.n0)"], level, "rise")
    start = found["enable_ns"] * 1e-9 + START_SETTLE
    errors, compared = count_errors(time, waves["v(xcore.n0)"], waves["v(ref_ck)"],
                                    [waves[f"v(q{bit})"] for bit in range(4)],
                                    [waves[f"v(p{bit})"] for bit in range(EDGES)],
                                    level, start, time[-1])
    ref_rises = crossings(time, waves["v(ref_ck)"], level, "rise")
    reads = crossings(time, waves["v(ref_ck)"], level, "fall")
    delays = capture_delays(crossings(time, waves[CAPTURE], level, "rise"), ref_rises,
                            reads[reads >= start])
    right = correction_right(ring, N_DIV, start, found["preset_end_s"], setup["preset"],
                             found["final_fine"])
    late = sum(delay is None for delay in delays)
    latest = max((delay for delay in delays if delay is not None), default=float("nan"))
    note = (f"count capture   latest {latest * 1e9:.2f} ns after the reference rise, "
            f"{late} of {len(delays)} reads before their capture")
    return errors, compared, right, note


def step_figures(corner, setup, waves, cpu, progress, notes):
    """Count, correction and agreement of the step run, and the model's settling run.

    The model's settling run starts from the step run's preset and phase on
    the plant fitted to this corner's set-up, and prints under names of its
    own.
    """
    level = corner.vdd / 2
    try:
        found = figures(waves, level)
        errors, compared, right, capture = count_and_correction(waves, found, setup, level)
        notes.add("", "Step run on transistors until the code holds its band",
                  *run_notes(found, status_highs(waves, STATUS, level), setup, cpu, "step run"),
                  f"count steps     {compared} compared, {errors} wrong", capture)
    except (WaveError, tuning.TuningError, KeyError) as error:
        sys.exit(f"loop: step run: {error}")

    # model settling run
    progress.say("model: settling run on the fitted plant, from the step run's start")
    phase = start_phase(found)
    try:
        plant, codes, flags = model_run(corner, setup, setup["preset"], phase, MODEL_CYCLES,
                                        "settling")
        model = {"settled_error_ppm": model_error_ppm(plant, setup["band"], codes[-WINDOW:],
                                                      N_DIV),
                 "lock_flag_held":    flag_held(flags),
                 "settle_ns":         settle_time(np.arange(len(codes)) * REF_PERIOD,
                                                  codes) * 1e9,
                 "final_fine":        int(codes[-1])}
        transistor_s, model_s = step_times(found["codes"], codes, setup)
        notes.add("", "Model settling run on the fitted plant, from the step run's start",
                  f"start phase     {phase:.3f} cycles",
                  f"settled error   {model['settled_error_ppm']:.1f} ppm",
                  f"settle          {model['settle_ns']:.1f} ns from enable",
                  "step model fine code a reference cycle from enable: "
                  + " ".join(map(str, codes)),
                  "step model lock flag a reference cycle from enable: "
                  + " ".join(map(str, flags)),
                  f"settling from the first move into {TOLERANCE} codes of "
                  f"{setup['locked']:.2f}, transistors {transistor_s * 1e9:.0f} ns, "
                  f"model {model_s * 1e9:.0f} ns")
        agreement = abs(model_s - transistor_s) / transistor_s * 100
    except (PlantError, RunError, BuildError, WaveError, KeyError) as error:
        sys.exit(f"loop: model settling run: {error}")
    return {"count_errors": errors, "correction_right": right,
            "step_agreement_pct": agreement, "step_ns": found["instants"][-1] * 1e9,
            "model": model}


def step_times(transistor_codes, model_codes, setup):
    """Settling times of the two step runs into the band around the locked code."""
    _, transistor_s, model_s = step_agreement_pct(transistor_codes, model_codes,
                                                  setup["preset"], setup["locked"])
    return transistor_s, model_s


def lock_figures(corner, setup, waves, cpu, progress, notes):
    """Settled error, flag, times and move of the lock run, and the model from its start."""
    level = corner.vdd / 2
    preset = setup["lock_preset"]
    try:
        found = figures(waves, level)
        notes.add("", "Lock run on transistors until settled, then "
                  f"{WINDOW} reference cycles",
                  *run_notes(found, status_highs(waves, STATUS, level), setup, cpu, "lock run"))
        lock = lock_reading(waves, level, preset, setup["locked"])
    except (WaveError, tuning.TuningError, KeyError) as error:
        sys.exit(f"loop: lock run: {error}")
    notes.add("lock run flag a reference cycle from enable: " + " ".join(map(str, lock["flags"])),
              "", "Lock run steps, ns from the run's start and from the ring's enable",
              f"enable          {lock['enable_ns']:8.1f}  {0.0:8.1f}",
              f"flag rise       {lock['enable_ns'] + lock['flag_ns']:8.1f}  {lock['flag_ns']:8.1f}",
              f"settled         {lock['enable_ns'] + lock['settle_ns']:8.1f}  "
              f"{lock['settle_ns']:8.1f}",
              f"window          {lock['enable_ns'] + lock['window_ns'][0]:8.1f}  "
              f"{lock['window_ns'][0]:8.1f} to {lock['window_ns'][1]:.1f}",
              f"stop            {lock['enable_ns'] + lock['stop_ns']:8.1f}  {lock['stop_ns']:8.1f}",
              f"window fine     {lock['window_fine']:.2f} (mean of the last {WINDOW})",
              f"code move       {lock['move_lsb']:+.2f} LSB from {preset}, towards the table's "
              f"{setup['locked']:.2f}: {'yes' if lock['move_right'] else 'no'}",
              f"settled error   {lock['settled_error_ppm']:.1f} ppm over the last {WINDOW} cycles",
              f"flag held       {'yes' if lock['lock_flag_held'] else 'no'}, no freeze after "
              "its rise to the end")

    # model from the same start
    progress.say("model: the lock run's start on the fitted plant")
    phase = start_phase(found)
    try:
        _, codes, flags = model_run(corner, setup, preset, phase, len(found["codes"]), "lock")
    except (PlantError, RunError, BuildError, WaveError) as error:
        sys.exit(f"loop: model from the lock run's start: {error}")
    notes.add("", "Model from the lock run's start on the fitted plant",
              f"start phase     {phase:.3f} cycles",
              "lock model fine code a reference cycle from enable: " + " ".join(map(str, codes)),
              "lock model lock flag a reference cycle from enable: " + " ".join(map(str, flags)))
    return lock


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--serial"]):
        sys.exit(f"loop: takes only --serial, got {' '.join(arguments)}")
    serial = "--serial" in arguments
    corner = Corner()
    progress = Progress(corner.folder)
    notes = Notes(corner.folder / "loop_notes.txt")
    notes.add("form            " + (
        "lock run, then 32 LSB step run on transistors, one ngspice run at a time, "
        "and the model from both starts" if serial else
        "lock run and 32 LSB step run on transistors side by side, and the model from both starts"))
    setup = set_up(corner, progress, notes, serial)

    # transistor runs, the lock run first where they go one at a time
    if serial:
        lock_waves, lock_cpu = lock_transistors(corner, setup, progress)
        step_waves, step_cpu = step_transistors(corner, setup, progress, notes)
    else:
        with ThreadPoolExecutor(max_workers=2) as runs:
            lock_run = runs.submit(lock_transistors, corner, setup, progress)
            step_run = runs.submit(step_transistors, corner, setup, progress, notes)
            step_waves, step_cpu = step_run.result()
            lock_waves, lock_cpu = lock_run.result()

    # step run and model settling run
    step = step_figures(corner, setup, step_waves, step_cpu, progress, notes)
    print(f"count_errors = {step['count_errors']}")
    print(f"correction_right = {step['correction_right']}")
    print(f"step_agreement_pct = {step['step_agreement_pct']:.1f}")
    print(f"step_ns = {step['step_ns']:.1f}")
    model = step["model"]
    print(f"model_settled_error_ppm = {model['settled_error_ppm']:.1f}")
    print(f"model_lock_flag_held = {model['lock_flag_held']}")
    print(f"model_settle_ns = {model['settle_ns']:.1f}")
    print(f"model_final_fine = {model['final_fine']}")

    # lock run figures
    lock = lock_figures(corner, setup, lock_waves, lock_cpu, progress, notes)
    print(f"settled_error_ppm = {lock['settled_error_ppm']:.1f}")
    print(f"lock_flag_held = {lock['lock_flag_held']}")
    print(f"flag_ns = {lock['flag_ns']:.1f}")
    print(f"settle_ns = {lock['settle_ns']:.1f}")
    print(f"stop_ns = {lock['stop_ns']:.1f}")
    print(f"final_fine = {lock['final_fine']}")
    print(f"lock_move_lsb = {lock['move_lsb']:.2f}")
    print(f"lock_move_right = {lock['move_right']}")

    # CPU of each run
    total = cpu_s()
    print(f"setup_cpu_s = {setup['cpu_s']:.1f}")
    print(f"lock_cpu_s = {lock_cpu:.1f}")
    print(f"step_cpu_s = {step_cpu:.1f}")
    notes.add("", f"cpu s           set-up {setup['cpu_s']:.1f}, lock run {lock_cpu:.1f}, "
              f"step run {step_cpu:.1f}, bench {total:.1f}")
    progress.say(f"done, {total:.0f} s of CPU")
    print(f"cpu_s = {total:.1f}")


def controller_version():
    """The controller's ports as the wrapper names them, to tell versions apart."""
    wrapper = Path(__file__).resolve().parent / "cosim" / "ctrl_cosim.spice"
    text = wrapper.read_text()
    return ("register block, bus ports" if "div16" in text
            else "preset ports, before the register block")


if __name__ == "__main__":
    main()
