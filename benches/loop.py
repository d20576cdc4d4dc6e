# ----------------------------------------------------------------------------
# loop.py   closed transistor loop with the controller in d_cosim
# ----------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.cosim.build import BuildError, build  # noqa: E402
from benches.lib import tap_times as fineline, tuning  # noqa: E402
from benches.lib.ngspice import ROOT, Corner, run  # noqa: E402
from benches.lib.wave import WaveError, crossings, frequency_error_ppm, load  # noqa: E402

REF_PERIOD = 10e-9      # 100 MHz reference
REF_EDGE   = 0.5e-9     # pad edge, 0 to 100 %
REF_DELAY  = 3e-9       # first reference edge
PAD_R      = 50         # source impedance of the pad
PAD_C      = "2p"       # pad, protection and input wiring
PIN_C      = "5f"       # controller input pin and its wire, estimate
LANE_C     = "0.5p"     # lane load, near and far capacitance
LANE_R     = 50         # lane load, series resistance

N_DIV          = 5
STEP_LSB       = 32        # preset distance from the locked fine code
GAIN_PER_CYCLE = 0.063     # 2 pi 1 MHz over 100 MHz
KP             = 2.0       # LSB per cycle of frequency error
RUN_TIME       = 2e-6
STEPS          = 50        # time steps a ring cycle
SAMPLE_AFTER   = 2.5e-9    # code sample after each reference rise
RESET_TIME     = 30e-9     # reset held across three reference edges
RAMP_TIME      = 5e-9      # supply rise at power-up

# At the slow corner the line spans almost four coarse steps, so the entries
# of codes that a residue of one coarse step never reaches overflow the
# controller's 10-bit LUT field. They are clamped.
LUT_MAX        = 1023

OUTPUTS = ("p0 p1 p2 p3 p4 p5 q0 q1 q2 q3 "
           "t0 t1 t2 t3 t4 t5 t6 t7 ref_ck div16 dco_on").split()


# ----------------------------------------------------------------------------
# Shared deck parts
# ----------------------------------------------------------------------------

def includes(corner):
    """Corner models, listed cells, kit cells and the analog top."""
    return corner.preamble() + f".include {ROOT / 'circuits' / 'rumflo_core.spice'}\n"


def top(corner, ramp=None):
    """Supplies, pad reference, the analog top, its output and lane loads.

    With RAMP the supplies rise from zero over that time.
    """
    supply = corner.vdd if ramp is None else f"pwl(0 0 {ramp} {corner.vdd})"
    high = REF_PERIOD / 2 - REF_EDGE
    loads = "\n".join(f"cpin_{net:<6} {net:<6} 0 {PIN_C}" for net in OUTPUTS)
    return f"""
* supplies
vdd      vdd      0  {supply}
vddl     vddl     0  {supply}

* reference pad
vref     ref_src  0  pulse(0 {corner.vdd} {REF_DELAY} {REF_EDGE} {REF_EDGE} {high} {REF_PERIOD})
rpad     ref_src  ref_in  {PAD_R}
cpad     ref_in   0  {PAD_C}

* analog top
xcore    ref_in en_in band_in0 band_in1 band_in2
+        fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5
+        ck_byp sel rst_n lane
+        p0 p1 p2 p3 p4 p5 q0 q1 q2 q3
+        t0 t1 t2 t3 t4 t5 t6 t7
+        ref_ck div16 dco_on vdd vddl 0  rumflo_core

* lane load
clane1   lane     0  {LANE_C}
rlane    lane     lane_far  {LANE_R}
clane2   lane_far 0  {LANE_C}

* controller inputs
{loads}
"""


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
    covered = ref_edges[(ref_edges >= ring_edges[0]) & (ref_edges <= ring_edges[-1])]
    if len(covered) < cycles + 1:
        raise WaveError(f"fewer than {cycles} reference cycles under the ring's edges")
    start, stop = covered[-cycles - 1], covered[-1]
    target = ratio * cycles / (stop - start)
    return abs(frequency_error_ppm(ring_edges, start, stop, target))


def lock_flag_held(time, flag, level):
    """1 when FLAG rose once and never fell after its first rise, else 0."""
    flag = np.asarray(flag, dtype=float)
    rises = crossings(time, flag, level, "rise")
    falls = crossings(time, flag, level, "fall")
    if flag[0] > level or len(rises) == 0:
        return 0
    if np.any(falls > rises[0]) or flag[-1] <= level:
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


def settle_time(instants, codes, tolerance=2, tail=32):
    """Time from zero until CODES stay within TOLERANCE of their final value.

    The final value is the median of the last TAIL samples. A code that is
    outside the band at the last sample has not settled and raises.
    """
    instants = np.asarray(instants, dtype=float)
    codes    = np.asarray(codes, dtype=float)
    if len(codes) != len(instants) or len(codes) < tail:
        raise WaveError(f"fewer than {tail} code samples")
    final = np.median(codes[-tail:])
    outside = np.nonzero(np.abs(codes - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(codes) - 1:
        raise WaveError("the code is outside its final band at the end")
    return float(instants[outside[-1] + 1])


def figures(waves, level):
    """Settled error, lock flag, settling time and final codes of one run."""
    time = waves["time"]
    ring = crossings(time, waves["v(xcore.n0)"], level, "rise")
    ref = crossings(time, waves["v(ref_ck)"], level, "rise")
    instants = ref + SAMPLE_AFTER
    instants = instants[instants < time[-1]]
    codes = sample_code(time, [waves[f"v(fine_in{bit})"] for bit in range(6)],
                        level, instants)
    bands = sample_code(time, [waves[f"v(band_in{bit})"] for bit in range(3)],
                        level, instants)
    return {
        "settled_error_ppm": settled_error_ppm(ring, ref, N_DIV),
        "lock_flag_held":    lock_flag_held(time, waves["v(lock)"], level),
        "settle_ns":         settle_time(instants, codes) * 1e9,
        "final_fine":        int(codes[-1]),
        "bands":             sorted({int(band) for band in bands}),
    }


def child_cpu_s():
    """CPU seconds used so far by finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Codes and gains
# ----------------------------------------------------------------------------

def scan_codes():
    """Both ends and the middle of every band."""
    return [(band, fine) for band in range(8) for fine in (0, 32, 63)]


def locked_code(table, band, target_hz):
    """Fine code of BAND that gives TARGET_HZ, and the fine step there in Hz.

    The code is interpolated between the measured codes, and the step is the
    slope of the two measured codes that bracket it.
    """
    fines, freqs = tuning.band_row(table, band)
    if np.any(np.diff(freqs) <= 0):
        raise WaveError(f"band {band} is not monotonic in fine code")
    if not freqs[0] <= target_hz <= freqs[-1]:
        raise WaveError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz")
    code = float(np.interp(target_hz, freqs, fines))
    upper = min(int(np.searchsorted(fines, code, side="right")), len(fines) - 1)
    lower = upper - 1
    step_hz = (freqs[upper] - freqs[lower]) / (fines[upper] - fines[lower])
    return code, step_hz


def tune(corner, target_hz, name):
    """Band and fine code for TARGET_HZ from the corner's own DCO table.

    A scan of every band picks the band, and four codes around the first
    estimate refine the code and the local fine step.
    """
    table = tuning.measure(corner, scan_codes(), corner.folder, name=f"{name}_scan")
    band, _ = tuning.codes_for(table, target_hz)
    rough, _ = locked_code(table, band, target_hz)
    near = sorted({min(max(int(round(rough)) + offset, 0), tuning.FINE_MAX)
                   for offset in (-6, -2, 2, 6)})
    table.update(tuning.measure(corner, [(band, fine) for fine in near], corner.folder,
                                name=f"{name}_near"))
    locked, step_hz = locked_code(table, band, target_hz)
    return table, band, locked, step_hz


def preset_code(locked):
    """Fine code STEP_LSB from LOCKED, towards the middle of the band."""
    middle = tuning.FINE_MAX / 2
    code = locked - STEP_LSB if locked > middle else locked + STEP_LSB
    return int(round(min(max(code, 0), tuning.FINE_MAX)))


def integral_gain(kdco_tref, kp):
    """Ki for a loop gain of GAIN_PER_CYCLE with proportional gain KP."""
    if not kdco_tref > 0:
        raise WaveError("the fine code does not raise the frequency")
    return GAIN_PER_CYCLE * (1 + kp * kdco_tref) / kdco_tref


# ----------------------------------------------------------------------------
# Closed-loop deck
# ----------------------------------------------------------------------------

def loop_deck(corner, controller, step, stop):
    high = corner.vdd
    fine = " ".join(f"v(fine_in{bit})" for bit in range(6))
    band = " ".join(f"v(band_in{bit})" for bit in range(3))
    vectors = f"v(ref_ck) v(xcore.n0) v(lock) v(frozen) v(en_in) {band} {fine}"
    return f"""* Rumflo closed loop, analog top on transistors, controller in d_cosim
{includes(corner)}{controller}
.option method=trap
{top(corner, RAMP_TIME)}
* controller
xctrl    ref_ck rst_n p0 p1 p2 p3 p4 p5 q0 q1 q2 q3
+        t0 t1 t2 t3 t4 t5 t6 t7
+        band_in0 band_in1 band_in2 fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5
+        en_in lock frozen vdd 0  ctrl_cosim vsupply={high}

* ring selected, bypass idle
vsel     sel      0  0
vbyp     ck_byp   0  0
* rst_n starts low without a falling edge, so the controller's flip-flops
* reset only on reference edges that arrive while it is low.
vrst     rst_n    0  pwl(0 0 {RESET_TIME} 0 {RESET_TIME + 0.1e-9} {high})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The bridges make ngspice drop trtol to 1. The 50-step limit already sets
* the step, so restore the analog default rather than pay a third more CPU.
set xtrtol=7
save {vectors}
* The run starts from a supply ramp, not an operating point, because the
* operating point of the whole top does not converge at the fast corner.
tran {step:.4g} {stop:.4g} 0 {step:.4g} uic
wrdata loop.txt {vectors}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = Corner()
    folder = corner.folder
    target_hz = N_DIV / REF_PERIOD
    notes = []

    # tuning table and locked code
    start_cpu = child_cpu_s()
    try:
        table, band, locked, step_hz = tune(corner, target_hz, "loop")
        preset = preset_code(locked)

        levels = fineline.thresholds(corner, folder, name="loop_fine_line")
        lut = [min(entry, LUT_MAX) for entry in fineline.ideal_lut(levels, 1 / target_hz / 6)]
    except (tuning.TuningError, fineline.FineLineError, WaveError) as error:
        sys.exit(f"loop: {error}")
    kdco_tref = step_hz * REF_PERIOD
    ki = integral_gain(kdco_tref, KP)
    notes += [f"band            {band}",
              f"locked fine     {locked:.2f}",
              f"preset fine     {preset}",
              f"fine step       {step_hz / 1e6:.3f} MHz",
              f"kdco tref       {kdco_tref:.5f} cycles per LSB",
              f"ki              {ki:.3f} LSB per cycle",
              f"kp              {KP:.3f} LSB per cycle",
              f"lut             {' '.join(map(str, lut))}",
              f"thresholds ps   {' '.join(f'{level * 1e12:.1f}' for level in levels)}",
              f"setup cpu s     {child_cpu_s() - start_cpu:.1f}"]
    (folder / "loop_setup.txt").write_text("\n".join(notes) + "\n")

    # closed loop
    try:
        controller = build(folder, preset_band=band, preset_fine=preset, n_div=N_DIV,
                           ki=ki, kp=KP, lut=lut)
    except BuildError as error:
        sys.exit(f"loop: {error}")
    fastest = max(target_hz, float(np.interp(preset, *tuning.band_row(table, band))))
    step = 1 / fastest / STEPS
    start_cpu = child_cpu_s()
    run(loop_deck(corner, controller, step, RUN_TIME), "loop", folder)
    cpu_s = child_cpu_s() - start_cpu
    notes.append(f"loop cpu s      {cpu_s:.1f}")

    # figures
    try:
        found = figures(load(folder / "loop.txt"), corner.vdd / 2)
    except (WaveError, KeyError) as error:
        (folder / "loop_setup.txt").write_text("\n".join(notes) + "\n")
        sys.exit(f"loop: {error}")
    notes += [f"final fine      {found['final_fine']}",
              f"bands seen      {' '.join(map(str, found['bands']))}"]
    (folder / "loop_setup.txt").write_text("\n".join(notes) + "\n")

    print(f"settled_error_ppm = {found['settled_error_ppm']:.1f}")
    print(f"lock_flag_held = {found['lock_flag_held']}")
    print(f"settle_ns = {found['settle_ns']:.1f}")
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
