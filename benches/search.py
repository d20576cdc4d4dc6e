# ----------------------------------------------------------------------------
# search.py   band search from enable on transistors, and its kept band
# ----------------------------------------------------------------------------

import copy
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.cosim.build import BuildError, build  # noqa: E402
from benches.lib import tuning  # noqa: E402
from benches.lib.core_deck import REF_PERIOD  # noqa: E402
from benches.lib.ngspice import Corner, background, print_figures  # noqa: E402
from benches.lib.wave import WaveError, load  # noqa: E402
from benches.loop import (Notes, Progress, count_errors, edges_and_codes,  # noqa: E402
                          first_check, loop_deck, run_followed, run_vectors, sample_code)

N_DIV        = 4
TARGET_HZ    = N_DIV / REF_PERIOD
SUPPLY_HIGH  = 1.18        # second supply, beside the corner's own

# The controller starts as after a reset. Its registers are written with
# their reset values, which band search and gain measurement never read,
# and the LUT keeps its reset entries, as before the first calibration.
RESET_BAND   = 4
RESET_FINE   = 32
RESET_KI     = 3.0         # ki register 128, in LSB per cycle
RESET_KP     = 1.5         # kp register 64

# Band search steps through the bands at fine code 32 from band 4, and gain
# measurement then loads fine code 16 in the kept band. Each step holds its
# band for STEP_CYCLES reference cycles, and the last one a cycle longer,
# because its decision reaches the codes one edge later.
SEARCH_FINE  = 32
GAIN_FINE    = 16
STEP_CYCLES  = 7
BAND_BITS    = 3
FINE_BITS    = 6

# The run stops one reference cycle after the fine code has left 32. The
# search ends about 320 ns after the ring's enable, which comes about 34 ns
# into the run, so SEARCH_MAX is about twice that. A run that reaches it
# has failed. The time step is 1/STEPS of a cycle at the top of the range, so
# every band that the search tries at ss gets at least STEPS a cycle.
SEARCH_MAX   = 0.7e-6
STEP_HZ      = 0.6e9
STEPS        = 50
ENDED        = re.compile(r"^search_ended\s+(\S+)", re.M)

# The controller reads the TDC at every reference fall from the ring's start.
# The count check leaves out the reads of the first READ_SKIP reference
# cycles after the enable, because the counter's dynamic stages leave their
# start-up state only then, and takes every read up to the search's end.
READ_SKIP    = 2

RECORD = (["time", "v(ref_ck)", "v(xcore.n0)", "v(en_in)"]
          + [f"v(band_in{bit})" for bit in range(BAND_BITS)]
          + [f"v(fine_in{bit})" for bit in range(FINE_BITS)]
          + [f"v(q{bit})" for bit in range(4)]
          + [f"v(p{bit})" for bit in range(6)])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def check_record(waves, names=RECORD):
    """Refuse a record that lacks one of NAMES, or holds one garbled or short."""
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveError(f"the record lacks {', '.join(missing)}")
    length = len(waves["time"])
    for name in names:
        values = np.asarray(waves[name], dtype=float)
        if values.shape != (length,):
            raise WaveError(f"{name} differs in length from time")
        if not np.all(np.isfinite(values)):
            raise WaveError(f"{name} holds values that are not numbers")


def binary_next(band, step):
    """The two bands that binary step STEP (0 or 1) may try after BAND."""
    mask = 4 >> step
    return {band | mask >> 1, (band & ~mask) | mask >> 1}


def search_steps(bands, fines):
    """Band of each search step and the kept band, from codes sampled once a
    reference cycle from the ring's enable.

    The run must start at band 4 and fine code 32. The search ends at the
    first sample whose fine code has left 32, which must be gain
    measurement's 16, and the band there is the kept one. The bands before
    it must follow the binary search and its neighbour step, every step but
    the first must last STEP_CYCLES samples and the last one more. Returns
    the bands tried, the samples of each, the kept band and the index of
    the search's end.
    """
    bands = np.asarray(bands)
    fines = np.asarray(fines)
    if len(bands) != len(fines) or len(bands) < 2:
        raise WaveError("the band and fine samples are too few or differ in length")
    if bands[0] != RESET_BAND or fines[0] != SEARCH_FINE:
        raise WaveError(f"the run starts at band {bands[0]} fine {fines[0]}, "
                        f"not at band {RESET_BAND} fine {SEARCH_FINE}")
    left = np.nonzero(fines != SEARCH_FINE)[0]
    if len(left) == 0:
        raise WaveError(f"band search never ended, the fine code held {SEARCH_FINE}")
    end = int(left[0])
    if fines[end] != GAIN_FINE:
        raise WaveError(f"the fine code left {SEARCH_FINE} for {fines[end]}, "
                        f"not for gain measurement's {GAIN_FINE}")

    # bands tried and their samples
    starts = [0] + [index for index in range(1, end) if bands[index] != bands[index - 1]]
    tried = [int(bands[index]) for index in starts]
    lengths = list(np.diff(starts + [end]))
    kept = int(bands[end])

    # binary steps, then the neighbour step
    shape = f"bands {' '.join(map(str, tried))} then {kept}"
    if len(tried) == 3:
        if not (tried[2] == 7 and kept == 7):
            raise WaveError(f"{shape} is no band search: only a third step at band 7 may end it")
    elif len(tried) == 4:
        if abs(tried[3] - tried[2]) != 1 or kept not in (tried[2], tried[3]):
            raise WaveError(f"{shape} is no band search's neighbour step")
    else:
        raise WaveError(f"{shape} is no band search of three or four steps")
    for step in (0, 1):
        if tried[step + 1] not in binary_next(tried[step], step):
            raise WaveError(f"{shape} is no binary band search")
    if any(length != STEP_CYCLES for length in lengths[1:-1]) or lengths[-1] != STEP_CYCLES + 1:
        raise WaveError(f"{shape} held its bands for {' '.join(map(str, lengths))} cycles")
    return {"tried": tried, "lengths": lengths, "kept": kept, "end": end}


def search_stop(log, record_end, limit=SEARCH_MAX):
    """Instant at which the deck saw the search end, from its LOG.

    A run without that line, or whose record reaches LIMIT, hit its time
    limit and has failed.
    """
    found = ENDED.findall(log)
    if len(found) != 1:
        raise WaveError(f"the run hit its {limit * 1e9:.0f} ns limit before band search ended")
    if not record_end < limit:
        raise WaveError(f"the run reached its {limit * 1e9:.0f} ns limit")
    return float(found[0])


def search_reading(waves, level, log, limit=SEARCH_MAX):
    """Bands of band search from the ring's enable, the kept band and the end.

    The codes are sampled once a reference cycle, as the loop bench samples
    them. The sample at which the fine code leaves 32 and the deck's own
    check that saw it must fall within half a reference cycle of each other.
    Times are in seconds from the ring's enable, the run's end from its
    start.
    """
    check_record(waves)
    time = waves["time"]
    _, _, enable, instants, fines = edges_and_codes(waves, level)
    bands = sample_code(time, [waves[f"v(band_in{bit})"] for bit in range(BAND_BITS)],
                        level, instants)
    steps = search_steps(bands, fines)
    seen = search_stop(log, time[-1], limit)
    ended = instants[steps["end"]]
    if not abs(seen - ended) < REF_PERIOD / 2:
        raise WaveError(f"the deck saw the search end at {seen * 1e9:.1f} ns, the record "
                        f"at {ended * 1e9:.1f} ns")
    wrong, compared = count_errors(time, waves["v(xcore.n0)"], waves["v(ref_ck)"],
                                   [waves[f"v(q{bit})"] for bit in range(4)],
                                   [waves[f"v(p{bit})"] for bit in range(6)], level,
                                   enable[0] + READ_SKIP * REF_PERIOD, ended)
    return dict(steps, ended_s=ended - enable[0], enable_s=enable[0], run_s=time[-1],
                bands=bands, fines=fines, wrong_reads=wrong, compared_reads=compared)


def holds_target(slow_hz, fast_hz, target_hz=TARGET_HZ):
    """Whether TARGET_HZ lies between a band's fine code 0 and 63."""
    if not (np.isfinite(slow_hz) and np.isfinite(fast_hz) and slow_hz > 0):
        raise WaveError("a band end is not a positive frequency")
    if not fast_hz > slow_hz:
        raise WaveError(f"fine code 63 runs at {fast_hz / 1e9:.4f} GHz, not above "
                        f"code 0 at {slow_hz / 1e9:.4f} GHz")
    return bool(slow_hz <= target_hz <= fast_hz)


def band_misses(holds):
    """Kept bands that do not reach the target, over the runs."""
    if len(holds) == 0:
        raise WaveError("no band search was judged")
    return sum(not hold for hold in holds)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def search_check(high, limit=SEARCH_MAX):
    """Control lines that stop the run a reference cycle after band search ends.

    Each check falls mid-cycle, where the codes hold still, and the search
    has ended once the fine code has left 32 with the ring enabled. The
    deck echoes that instant, because a run that reaches LIMIT without it
    has failed.
    """
    half = high / 2
    bits = " + ".join(f"{2 ** bit} * (v(fine_in{bit})[last] gt {half})"
                      for bit in range(FINE_BITS))
    return f"""let next = {first_check():.4g}
let ended = 0
while next lt {limit}
  if ended gt 0
    break
  end
  let last = length(time) - 1
  let now = time[last]
  let ring_on = v(en_in)[last]
  if ring_on gt {half}
    let code = {bits}
    if abs(code - {SEARCH_FINE}) gt 0.5
      echo search_ended $&now
      let ended = 1
    end
  end
  let next = next + {REF_PERIOD:.4g}
  delete all
  if next lt {limit}
    stop when time gt $&next
  end
  resume
end"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def supply_label(supply):
    return f"{supply:.2f}".replace(".", "v")


def search_run(corner, supply, progress):
    """Band search on transistors at SUPPLY, then the kept band's two ends.

    The run has its own folder, because the deck runs where its controller
    was compiled. The band ends come from the DCO with its loads at the same
    corner and supply.
    """
    label = supply_label(supply)
    name = f"search_{label}"
    at = copy.copy(corner)
    at.vdd = supply
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((corner.folder / ".spiceinit").read_text())
    try:
        controller = build(folder, preset_band=RESET_BAND, preset_fine=RESET_FINE,
                           n_div=N_DIV, ki=RESET_KI, kp=RESET_KP, presets=False)
    except BuildError as error:
        sys.exit(f"search: {supply:.2f} V: {error}")
    step = 1 / STEP_HZ / STEPS
    progress.say(f"{name}: band search from enable at {supply:.2f} V, up to "
                 f"{SEARCH_MAX * 1e9:.0f} ns at {step * 1e12:.1f} ps a step")
    deck = loop_deck(at, controller, step, search_check(supply), SEARCH_MAX, first_check(),
                     name, run_vectors(True))
    log, cpu = run_followed(deck, name, folder, progress, SEARCH_MAX)
    try:
        found = search_reading(load(folder / f"{name}.txt"), supply / 2, log)
    except (WaveError, OSError) as error:
        sys.exit(f"search: {supply:.2f} V: {error}")
    progress.say(f"{name}: kept band {found['kept']}, {cpu:.0f} s of CPU")

    # kept band's ends
    kept = found["kept"]
    progress.say(f"{name}: band {kept} at fine codes 0 and {tuning.FINE_MAX}")
    try:
        table = tuning.measure(at, [(kept, 0), (kept, tuning.FINE_MAX)], folder,
                               name=f"{name}_band")
        slow, fast = table[(kept, 0)], table[(kept, tuning.FINE_MAX)]
        holds = holds_target(slow, fast)
    except (tuning.TuningError, WaveError) as error:
        sys.exit(f"search: {supply:.2f} V: band {kept}: {error}")
    return dict(found, supply=supply, label=label, slow_hz=slow, fast_hz=fast,
                holds=holds, cpu_s=cpu)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    if sys.argv[1:]:
        sys.exit(f"search: takes no arguments, got {' '.join(sys.argv[1:])}")
    background()
    corner = Corner()
    progress = Progress(corner.folder, "search")
    notes = Notes(corner.folder / "search_notes.txt")
    supplies = list(dict.fromkeys((corner.vdd, SUPPLY_HIGH)))

    # both supplies side by side, one ngspice run each at a time
    with ThreadPoolExecutor(max_workers=len(supplies)) as runs:
        results = [run.result() for run in
                   [runs.submit(search_run, corner, supply, progress) for supply in supplies]]

    for result in results:
        label, after = result["label"], result["tried"][1:] + [result["kept"]]
        notes.add(f"Band search at {result['supply']:.2f} V, N = {N_DIV}, no presets",
                  f"enable ns       {result['enable_s'] * 1e9:.1f}",
                  f"search end ns   {result['ended_s'] * 1e9:.1f} after enable",
                  f"run ns          {result['run_s'] * 1e9:.1f}",
                  f"cpu s           {result['cpu_s']:.1f} (this run's ngspice)",
                  "band a reference cycle from enable: " + " ".join(map(str, result["bands"])),
                  "fine a reference cycle from enable: " + " ".join(map(str, result["fines"])),
                  "")
        print(f"search at {result['supply']:.2f} V: bands tried "
              f"{' '.join(map(str, result['tried']))} for "
              f"{' '.join(map(str, result['lengths']))} cycles, band after each step "
              f"{' '.join(map(str, after))}")
        print(f"search at {result['supply']:.2f} V: band {result['kept']} spans "
              f"{result['slow_hz'] / 1e9:.4f} to {result['fast_hz'] / 1e9:.4f} GHz and "
              f"{'holds' if result['holds'] else 'misses'} {TARGET_HZ / 1e9:.1f} GHz")
        print(f"search at {result['supply']:.2f} V: {result['compared_reads']} count steps "
              f"compared up to the search's end, {result['wrong_reads']} wrong")
        print(f"kept_band_{label} = {result['kept']}")
        print(f"wrong_reads_{label} = {result['wrong_reads']}")
        print(f"band_slow_ghz_{label} = {result['slow_hz'] / 1e9:.4f}")
        print(f"band_fast_ghz_{label} = {result['fast_hz'] / 1e9:.4f}")
        print(f"band_holds_{label} = {int(result['holds'])}")
        print(f"search_end_ns_{label} = {result['ended_s'] * 1e9:.1f}")
        print(f"run_ns_{label} = {result['run_s'] * 1e9:.1f}")
        print(f"run_cpu_s_{label} = {result['cpu_s']:.1f}")

    progress.say("done")
    print_figures({"band_misses": band_misses([result["holds"] for result in results]),
                   "wrong_reads": sum(result["wrong_reads"] for result in results)},
                  digits=0)


if __name__ == "__main__":
    main()
