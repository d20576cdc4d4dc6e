# ----------------------------------------------------------------------------
# reads.py   TDC reads at the reference fall against the ring
# ----------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import tdc_read, tuning  # noqa: E402
from benches.lib.core_deck import REF_DELAY, REF_PERIOD, includes, top  # noqa: E402
from benches.lib.ngspice import Corner, background, cpu_s, run_counted  # noqa: E402
from benches.lib.wave import WaveError, crossings, load  # noqa: E402
from model.plant import EDGES, TAPS  # noqa: E402

# Band search's first code and the code nearest 0.31 GHz at ss on the drawn
# DCO, which start-up visits, and the slowest code of the ring, where the
# count is captured last.
START     = ((4, 32), (5, 32))
SLOWEST   = ((0, 0),)
CODES     = START + SLOWEST

READS     = 12          # reads a code, each step from the one before compared
SKIP      = 2           # reference cycles after the ring starts, not read
STEPS     = 50          # time steps a ring cycle at the code's estimate
RAMP_TIME = 5e-9        # supply rise from zero
ENABLE    = 6e-9        # ring enable, after the supply has risen
DECKS     = 2           # ngspice runs side by side, at most
Q_BITS    = 4           # count bits
CAPTURE   = "v(xcore.xcounter.rsc)"   # counter's capture clock

# A reference just past e1 waits five sixths of a ring cycle for the n0 rise
# that q then holds, the longest wait of any phase. The bound on q's settling
# is that wait and the longest chain from an n0 rise to q that the reads saw.
LATEST_RISE = 5 / 6

VECTORS = (["v(ref_ck)", "v(xcore.n0)", CAPTURE]
           + [f"v(p{bit})" for bit in range(EDGES)]
           + [f"v(q{bit})" for bit in range(Q_BITS)]
           + [f"v(t{bit})" for bit in range(TAPS)])


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def worst_capture(delays):
    """Latest of capture DELAYS in seconds, where None, no capture, is latest."""
    if not delays:
        raise WaveError("no reference cycles to time the capture in")
    if any(delay is None for delay in delays):
        return None
    return max(delays)


def settle_time(edges, reads):
    """Latest of EDGES after a reference rise and up to its read, in seconds.

    READS are (rise, read) pairs. A cycle in which q does not move gives no
    edge, and a record in which q never moves gives zero.
    """
    edges = np.asarray(edges, dtype=float)
    if not reads:
        raise WaveError("no reads to time q against")
    latest = 0.0
    for rise, read in reads:
        inside = edges[(edges > rise) & (edges <= read)]
        if len(inside):
            latest = max(latest, float(inside.max() - rise))
    return latest


def rise_chain(edges, rises, reads):
    """Latest q edge after the first n0 rise that follows each reference rise.

    READS are the (rise, read) pairs whose count q holds the next n0 rise,
    so their q moves only after it. Returns seconds from that n0 rise, or
    None where no such read moved q.
    """
    edges = np.asarray(edges, dtype=float)
    rises = np.asarray(rises, dtype=float)
    chain = None
    for rise, read in reads:
        after = rises[rises > rise]
        if len(after) == 0:
            raise WaveError("a read has no n0 rise after its reference rise")
        inside = edges[(edges > after[0]) & (edges <= read)]
        if len(inside):
            latest = float(inside.max() - after[0])
            chain = latest if chain is None else max(chain, latest)
    return chain


def cycle_captures(captures, reads, end):
    """Delay of the last capture in each reference cycle after its rise.

    READS are (rise, read) pairs, and a cycle runs from its rise to the next
    pair's rise, the last one to END. Returns a list, None for a cycle
    without a capture.
    """
    rises = np.array([rise for rise, _ in reads] + [end])
    return tdc_read.capture_delays(np.asarray(captures, dtype=float), rises[:-1], rises[1:])


def check_reads(waves, level, enable=0.0, reads=READS, skip=SKIP):
    """Reads of p, q and t decoded as the controller decodes them, against the ring.

    WAVES maps each of VECTORS to its samples and holds time. The ring
    starts on its first n0 rise after ENABLE, because n0 follows the supply
    ramp before it. The first SKIP reference cycles after that are not
    read, because the counter's dynamic stages leave their start-up state
    only then. Each of the next READS falls of ref_ck reads p, q and t. A
    read whose t is not a thermometer code or whose p holds no run end is
    garbled. Each step of the decoded phase from the read before, with the
    fine share left out, is compared with the ring's own phase step between
    the two reference rises, and a step that misses by more than half a
    cycle is wrong. Returns a dict of the ring's frequency over the reads,
    the steps compared, those wrong, the garbled reads, the wrong reads
    (both together), the latest capture after the reference rise (None for
    a cycle without one), the earliest read after it, the captures that
    came after their read or not at all, the latest change of q after a
    reference rise up to its read, the longest chain from the n0 rise that q
    holds to q's last change (None where no read holds one), and the bound
    on q's settling that it gives at the worst phase.
    """
    missing = [name for name in ["time"] + VECTORS if name not in waves]
    if missing:
        raise WaveError("the record lacks " + " ".join(missing))
    time = np.asarray(waves["time"], dtype=float)
    p_levels = tdc_read.logic_levels(time, [waves[f"v(p{bit})"] for bit in range(EDGES)],
                                     level, EDGES, "p")
    q_levels = tdc_read.logic_levels(time, [waves[f"v(q{bit})"] for bit in range(Q_BITS)],
                                     level, Q_BITS, "q")
    t_levels = tdc_read.logic_levels(time, [waves[f"v(t{bit})"] for bit in range(TAPS)],
                                     level, TAPS, "t")
    rises = crossings(time, waves["v(xcore.n0)"], level, "rise")
    started = rises[rises > enable]
    if len(started) < 2:
        raise WaveError("the ring does not run")

    # reads after the skipped cycles
    ref_rises = crossings(time, waves["v(ref_ck)"], level, "rise")
    later = ref_rises[ref_rises > started[0]]
    if len(later) <= skip:
        raise WaveError(f"fewer than {skip + 1} reference rises after the ring starts")
    pairs = tdc_read.read_instants(time, waves["v(ref_ck)"], level, later[skip], time[-1])
    pairs = [(rise, read) for rise, read in pairs if rise >= later[skip]][:reads]
    if len(pairs) < reads:
        raise WaveError(f"{len(pairs)} reads after the ring starts, {reads} needed")

    # decode
    phases, ring, garbled, later_reads = [], [], 0, []
    for rise, read in pairs:
        index = tdc_read.sample_index(time, read)
        p = tdc_read.bits_at(p_levels, index)
        t = tdc_read.bits_at(t_levels, index)
        q = tdc_read.word(tdc_read.bits_at(q_levels, index))
        try:
            coarse = tdc_read.coarse_code(p)
            phases.append(tdc_read.coarse_phase(q, coarse))
            if tdc_read.count_offset(coarse):
                later_reads.append((rise, read))
        except WaveError:
            phases.append(None)
        garbled += int(phases[-1] is None or not tdc_read.thermometer(t))
        ring.append(tdc_read.ring_phase(rises, rise))
    missed, compared = tdc_read.wrong_steps(phases, ring)
    if compared == 0:
        raise WaveError("no two reads in a row decode")

    # capture against the read
    end = min(pairs[-1][0] + REF_PERIOD, time[-1])
    delays = cycle_captures(crossings(time, waves[CAPTURE], level, "rise"), pairs, end)
    read_delays = [read - rise for rise, read in pairs]
    late = sum(int(delay is None or delay > read_delay)
               for delay, read_delay in zip(delays, read_delays))
    q_edges = np.concatenate([crossings(time, waves[f"v(q{bit})"], level, edge)
                              for bit in range(Q_BITS) for edge in ("rise", "fall")])
    frequency = (ring[-1] - ring[0]) / (pairs[-1][0] - pairs[0][0])
    chain = rise_chain(q_edges, rises, later_reads)
    return {
        "ring_hz":  frequency,
        "compared": compared,
        "missed":   missed,
        "garbled":  garbled,
        "wrong":    missed + garbled,
        "capture":  worst_capture(delays),
        "read":     min(read_delays),
        "late":     late,
        "settle":   settle_time(q_edges, pairs),
        "chain":    chain,
        "bound":    None if chain is None else LATEST_RISE / frequency + chain,
    }


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def stop_time(skip=SKIP, reads=READS):
    """Ring start, SKIP cycles, READS reads and one cycle of slack."""
    return REF_DELAY + (skip + reads + 2) * REF_PERIOD


def deck(corner, band, fine, name):
    high = corner.vdd
    period = tuning.estimate_period(corner, high, band, fine)
    step = period / STEPS
    codes = [(f"band_in{bit}", band >> bit & 1) for bit in range(3)]
    codes += [(f"fine_in{bit}", fine >> bit & 1) for bit in range(6)]
    ramp = f"pwl(0 0 {RAMP_TIME:.4g} {high})"
    sources = "\n".join(f"vcode_{net:<9}{net + '_src':<14}0  {ramp if level else 0}\n"
                        f"xcode_{net:<9}{net:<9}{net + '_src':<14}vdd 0  sg13g2_buf_1"
                        for net, level in codes)
    vectors = " ".join(VECTORS)
    return f"""* Rumflo TDC reads, band {band} fine {fine} held, no controller
{includes(corner)}
.option method=trap
{top(corner, RAMP_TIME)}
* codes held through kit buffers, rising with the supply
{sources}
ven      en_src   0  pwl(0 0 {ENABLE:.4g} 0 {ENABLE + 50e-12:.4g} {high})
xen      en_in    en_src  vdd 0  sg13g2_buf_1

* ring selected, bypass idle
vsel     sel      0  0
vbyp     ck_byp   0  0
vrst     rst_n    0  pwl(0 0 {RAMP_TIME:.4g} 0 {RAMP_TIME + 0.1e-9:.4g} {high})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
* The run starts from a supply ramp, not an operating point, because the
* operating point of the whole top does not converge at the fast corner.
* The step is 1/STEPS of the schematic DCO's estimated period, which the
* drawn DCO runs slower than.
tran {step:.4g} {stop_time():.4g} 0 {step:.4g} uic
wrdata {name}.txt {vectors}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def measure(corner, code):
    band, fine = code
    name = f"reads_b{band}_f{fine}"
    _, cpu = run_counted(deck(corner, band, fine, name), name, corner.folder, "reads")
    try:
        found = check_reads(load(corner.folder / f"{name}.txt"), corner.vdd / 2, ENABLE)
    except WaveError as error:
        sys.exit(f"reads: code {code}: {error}")
    found["cpu"] = cpu
    return found


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    background()
    corner = Corner()
    with ThreadPoolExecutor(max_workers=min(DECKS, len(CODES))) as pool:
        found = dict(zip(CODES, pool.map(lambda code: measure(corner, code), CODES)))

    for (band, fine), result in found.items():
        capture = result["capture"]
        latest = "none in a cycle" if capture is None else f"{capture * 1e9:.2f} ns"
        print(f"code ({band}, {fine}): {result['ring_hz'] * 1e-9:.4f} GHz, "
              f"{result['compared']} steps compared, {result['wrong']} reads wrong "
              f"({result['garbled']} garbled), latest capture {latest} after the "
              f"reference rise against the read at {result['read'] * 1e9:.2f} ns, "
              f"{result['late']} of {READS} captures after their read, q settled "
              f"{result['settle'] * 1e9:.2f} ns after the rise, "
              + ("no read held the next n0 rise" if result["bound"] is None else
                 f"{result['chain'] * 1e9:.2f} ns from the n0 rise that it holds, "
                 f"{result['bound'] * 1e9:.2f} ns at the worst phase")
              + f", {result['cpu']:.1f} CPU-s")
    for (band, fine), result in found.items():
        suffix = f"b{band}_f{fine}"
        print(f"ring_ghz_{suffix} = {result['ring_hz'] * 1e-9:.4f}")
        print(f"compared_{suffix} = {result['compared']}")
        print(f"wrong_{suffix} = {result['wrong']}")
        print(f"late_captures_{suffix} = {result['late']}")
        if result["capture"] is not None:
            print(f"capture_ns_{suffix} = {result['capture'] * 1e9:.3f}")
        print(f"read_ns_{suffix} = {result['read'] * 1e9:.3f}")
        print(f"q_settle_ns_{suffix} = {result['settle'] * 1e9:.3f}")
        if result["bound"] is not None:
            print(f"rise_chain_ns_{suffix} = {result['chain'] * 1e9:.3f}")
            print(f"q_bound_ns_{suffix} = {result['bound'] * 1e9:.3f}")
        print(f"cpu_s_{suffix} = {result['cpu']:.1f}")
    print(f"wrong_reads = {sum(found[code]['wrong'] for code in START)}")
    print(f"wrong_reads_slowest = {sum(found[code]['wrong'] for code in SLOWEST)}")
    print(f"q_settle_ns = {max(found[code]['settle'] for code in START) * 1e9:.3f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
