# ----------------------------------------------------------------------------
# tuning.py   DCO tuning table at a corner, and its lookups
# ----------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.lib import ngspice, wave


FINE_MAX      = 63
BANDS         = 8
CYCLES        = 8      # measured periods a code
SETTLE_CYCLES = 1      # periods dropped after enable
SETTLE_PPM    = 2000   # largest spread of the measured periods
START_NS      = 0.4    # enable edge, source side
RELEASE_NS    = 1.5    # the ring's own enable delay at tt, with margin
STEPS         = 50     # time steps a ring period
SPEED = {"ss": 1.5, "ff": 0.75}  # period against tt, for sizing runs only

# SPEED holds at each corner's own supply and temperature. A crossing of
# the ranges moves the period by the ring's trend from there (crossings of
# this release, 0.4 to 1.0 GHz), with 10% more, because a run that ends
# short is run again at twice its length.
SPEED_AT     = {"tt": (1.2, 25), "ss": (1.14, 125), "ff": (1.26, -40)}
SUPPLY_POWER = 1.7     # period against supply, as a power
TEMP_COEFF   = 0.0015  # period growth a degree
CROSS_MARGIN = 1.1


class TuningError(ValueError):
    """A tuning table that cannot give the asked figure."""


class ShortRun(TuningError):
    """A run that ended before enough ring edges were recorded."""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def corner_speed(corner):
    """Period against tt at CORNER's supply and temperature, for sizing runs only."""
    speed = SPEED.get(corner.name, 1.0)
    if corner.name not in SPEED_AT:
        return speed
    vdd, temp = SPEED_AT[corner.name]
    if (corner.vdd, corner.temp) == (vdd, temp):
        return speed
    return (speed * (vdd / corner.vdd) ** SUPPLY_POWER
            * (1 + TEMP_COEFF * (corner.temp - temp)) * CROSS_MARGIN)


def estimate_period(corner, vdd, band, fine):
    """A guess of the period in seconds, used only to size the run."""
    typical = (1.03 + 0.33 * (7 - band) + 0.42 * (FINE_MAX - fine) / FINE_MAX) * 1e-9
    return typical * corner_speed(corner) * (corner.vdd / vdd) ** 2


def stop_time(corner, period, attempt):
    """Enable and release, one start-up cycle, settling and measured cycles."""
    release = (START_NS + RELEASE_NS * corner_speed(corner)) * 1e-9
    cycles = 1 + SETTLE_CYCLES + CYCLES
    return release + 1.1 * cycles * period * 2 ** attempt


def stop_edges(settle=SETTLE_CYCLES):
    """n0 rises that a measurement reads, settling periods and CYCLES periods."""
    return settle + CYCLES + 1


# Cells whose input stages ring_loads() places, for the benches' cell lists
LOAD_CELLS = ("edge_counter", "tdc_coarse", "residue_gen")

# Splitter outputs of each ring node in ring_loads(), true then complement
SPLITS = {
    "tdc":     {"n0": ("tlvl0", "tlvl3"), "n1": ("tlvl4", "tlvl1"), "n2": ("tlvl2", "tlvl5")},
    "residue": {"n0": ("ra0", "ra3"),     "n1": ("ra4", "ra1"),     "n2": ("ra2", "ra5")},
}


def ring_loads():
    """Deck lines that load n0, n1 and n2 with their next stages' inputs.

    Each node gets the splitters of tdc_coarse and residue_gen, from their
    own subcircuits, and one counter clock input. n0 carries the counter's
    input stage with its second stage, and n1 and n2 the copies that
    tdc_coarse places there. Each splitter output carries the input that it
    drives in the analog top, so that its edges are those of the top: an
    arbiter request with its level balance and wire for tdc_coarse, and a
    delay line's first stage for residue_gen. Only the stages that touch a
    ring node or a splitter output are placed, because the whole TDC and
    counter cost about six times the CPU and move the frequency by under
    0.05%. The inverters and gates copy edge_counter, tdc_coarse and
    residue_gen, and the tests compare their sizes with those circuits.
    """
    levels = "\n".join(
        f"xqn{k}   0    tlvl{k}  0    0    sg13_lv_nmos  w=0.8u  l=0.13u  $ arbiter request\n"
        f"xqp{k}   vdd  tlvl{k}  vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  $ arbiter request\n"
        f"xqb{k}   0    tlvl{k}  0    0    sg13_lv_nmos  w=1.0u  l=0.13u  $ level load balance\n"
        f"cqw{k}   tlvl{k}  0  3f                                     $ wire estimate"
        for k in range(6))
    lines = "\n".join(f"xra{k}   ra{k}  rd{k}  vdd 0  residue_gen_delay_input" for k in range(6))
    return f"""* next stages' inputs on the ring nodes, as in the analog top
xts0   n0  tlvl0  tlvl3  vdd 0  tdc_coarse_split
xts1   n1  tlvl4  tlvl1  vdd 0  tdc_coarse_split
xts2   n2  tlvl2  tlvl5  vdd 0  tdc_coarse_split
xrs0   n0  ra0    ra3    vdd 0  residue_gen_split
xrs1   n1  ra4    ra1    vdd 0  residue_gen_split
xrs2   n2  ra2    ra5    vdd 0  residue_gen_split
xpk1   ckb  n0   vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u  $ counter clock input
xnk1   ckb  n0   0    0    sg13_lv_nmos  w=0.5u  l=0.13u  $ counter clock input
xpk2   ckc  ckb  vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u  $ counter clock second stage
xnk2   ckc  ckb  0    0    sg13_lv_nmos  w=1.0u  l=0.13u  $ counter clock second stage
xpc1   cd1  n1   vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u  $ copy of counter input
xnc1   cd1  n1   0    0    sg13_lv_nmos  w=0.5u  l=0.13u  $ copy of counter input
xpc2   cd2  n2   vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u  $ copy of counter input
xnc2   cd2  n2   0    0    sg13_lv_nmos  w=0.5u  l=0.13u  $ copy of counter input

* arbiter inputs on the tdc_coarse levels
{levels}

* delay line inputs on the residue_gen levels
{lines}
"""


# ----------------------------------------------------------------------------
# Ring wire
# ----------------------------------------------------------------------------
# Sign-off marks each cell of a bench's netlist with a comment line, "* dco"
# for the schematic and "* dco, extracted by Magic" for the drawn layout.

DCO_MARK = re.compile(r"^\* dco(,[^\n]*)?$", re.M)


def dco_drawn(netlist):
    """True where NETLIST holds the DCO's extracted layout, False for its schematic."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise TuningError(f"cannot read the bench's netlist: {error}") from None
    marks = DCO_MARK.findall(text)
    if len(marks) != 1:
        raise TuningError(f"{netlist} holds {len(marks)} dco cells, one expected")
    if marks[0] and "extracted" not in marks[0]:
        raise TuningError(f"{netlist} marks its dco as '{marks[0][1:].strip()}'")
    return bool(marks[0])


def ring_wire(netlist):
    """Deck lines that place the ring's wire estimate on n0, n1 and n2."""
    drawn = int(dco_drawn(netlist))
    return (f".include {ngspice.ROOT / 'circuits' / 'ring_wire.spice'}\n"
            f"xwire  n0 n1 n2 0  ring_wire  drawn={drawn}\n")


# A run that stops early ends on the n0 rise that this measurement finds. A
# short run leaves it unfound, which the waveform's own edge count then
# fails, so ngspice.run() lets that one measurement fail.
STOP_MEASURE = "ring_stop"


def _deck(corner, codes, name, vdd, attempt, steps=STEPS, splits=False,
          settle=SETTLE_CYCLES, stop_early=False, ring_supply=False):
    """One ngspice deck that runs CODES in turn, each from its own operating point.

    Each code is set by altering the code sources, because a reset between
    codes, which alterparam needs, costs half a CPU-second a code. With
    STOP_EARLY each run ends on the last n0 rise that the measurement reads,
    and its length, which then costs nothing, is doubled as room for a ring
    slower than its estimate, such as the extracted DCO at its fast end. With
    RING_SUPPLY the DCO alone runs from the source vring, whose current is
    written too.
    """
    nets = ["n0", "n1", "n2"]
    if splits:
        nets += [net for outputs in SPLITS.values() for pair in outputs.values()
                 for net in pair]
    supply = "vring" if ring_supply else "vdd"
    written = [f"v({net})" for net in nets] + (["i(vring)"] if ring_supply else [])
    lines = [f"* {name}   DCO tuning table",
             corner.preamble(),
             "* supply and enable",
             f"vdd   vdd     0  {vdd}",
             f"ven   en_src  0  pwl(0 0 {START_NS}n 0 {START_NS + 0.05}n {vdd})",
             "xen   en  en_src  vdd  0  sg13g2_buf_1",
             "",
             "* code inputs through kit buffers, set for each code below"]
    for k in range(3):
        lines.append(f"vb{k}   band{k}_src  0  dc 0")
        lines.append(f"xb{k}   band{k}  band{k}_src  vdd  0  sg13g2_buf_1")
    for k in range(6):
        lines.append(f"vf{k}   fine{k}_src  0  dc 0")
        lines.append(f"xf{k}   fine{k}  fine{k}_src  vdd  0  sg13g2_buf_1")
    lines += ["",
              "* oscillator loaded by the clock mux input",
              f"vring vring   0  {vdd}" if ring_supply else "",
              "xdco  en band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 n0 n1 n2 "
              f"ck_dco {supply} 0 dco",
              "xmux  ck_dco_bar  ck_dco  vdd  0  sg13g2_inv_1",
              "",
              ring_loads(),
              ring_wire(corner.netlist),
              "* A high shunt on every node makes this deck run 1.5 times faster,",
              "* with frequencies equal to a part in 1e8.",
              ".option method=trap rshunt=1e12",
              "",
              "* written nets only",
              ".save " + " ".join(written)]
    if stop_early:
        lines += [".option autostop",
                  f".meas tran {STOP_MEASURE} when v(n0)={vdd / 2} rise={stop_edges(settle)}"]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames"]
    for index, (band, fine) in enumerate(codes):
        for k in range(3):
            lines.append(f"alter vb{k} dc={vdd * ((band >> k) & 1)}")
        for k in range(6):
            lines.append(f"alter vf{k} dc={vdd * ((fine >> k) & 1)}")
        period = estimate_period(corner, vdd, band, fine)
        step = period / steps
        stop = stop_time(corner, period, attempt + stop_early)
        lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  f"wrdata {name}_{index}.dat " + " ".join(written)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def steady_frequency(edges, cycles=CYCLES, settle=SETTLE_CYCLES):
    """Frequency over the last CYCLES periods of EDGES, after SETTLE periods.

    Fails when too few edges were recorded or the periods still drift.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < settle + cycles + 1:
        raise ShortRun(f"{len(edges)} edges, {settle + cycles + 1} needed")
    window = wave.periods(edges[-(cycles + 1):])
    if np.any(window <= 0):
        raise TuningError("edges are not increasing")
    spread = (window.max() - window.min()) / window.mean() * 1e6
    if spread > SETTLE_PPM:
        raise TuningError(f"periods spread {spread:.0f} ppm, not settled")
    return cycles / (edges[-1] - edges[-(cycles + 1)])


def edge_gaps(time, n0, n1, n2, level, cycles=CYCLES):
    """The six ring edge spacings of each of the last CYCLES cycles, in T/6.

    Edge order within a cycle is e0 n0 rise, e1 n1 fall, e2 n2 rise, e3 n0
    fall, e4 n1 rise, e5 n2 fall. Returns an array of CYCLES rows, gap k
    running from edge k to edge k + 1.
    """
    order = [(n0, "rise"), (n1, "fall"), (n2, "rise"),
             (n0, "fall"), (n1, "rise"), (n2, "fall")]
    start = wave.crossings(time, n0, level, "rise")
    if len(start) < cycles + 1:
        raise TuningError("too few n0 edges for the edge spacing")
    start = start[-(cycles + 1):]
    streams = [wave.crossings(time, value, level, edge) for value, edge in order]
    gaps = []
    for begin, end in zip(start[:-1], start[1:]):
        sixth = (end - begin) / 6
        times = [begin]
        for stream in streams[1:]:
            later = stream[stream > begin]
            if len(later) == 0 or later[0] >= end:
                raise TuningError("ring edges are out of order")
            times.append(later[0])
        times.append(end)
        if np.any(np.diff(times) <= 0):
            raise TuningError("ring edges are out of order")
        gaps.append(np.diff(times) / sixth)
    return np.array(gaps)


def step_error(time, n0, n1, n2, level, cycles=CYCLES):
    """Largest deviation of a ring edge spacing from T/6, as a fraction."""
    return float(np.max(np.abs(edge_gaps(time, n0, n1, n2, level, cycles) - 1)))


def edge_steps(time, n0, n1, n2, level, cycles=CYCLES):
    """The six ring edge spacings in T/6, each the mean over CYCLES cycles."""
    return edge_gaps(time, n0, n1, n2, level, cycles).mean(axis=0)


def measure_edges(corner, codes, folder, vdd=None, name="tuning", steps=STEPS,
                  splits=False, settle=SETTLE_CYCLES, stop_early=False):
    """Frequency and worst edge-step error of each (band, fine) code.

    All codes run in one ngspice process. Returns {(band, fine): (hz, error)},
    or with SPLITS {(band, fine): (hz, error, skews, leads)}, where skews and
    leads are the tables of split_skews() and fall_leads() for that code.
    SETTLE periods after the start-up edge are left out, and STOP_EARLY ends
    each run on the last n0 rise that is read.
    """
    codes = [(int(band), int(fine)) for band, fine in codes]
    for band, fine in codes:
        if not (0 <= band < BANDS and 0 <= fine <= FINE_MAX):
            raise TuningError(f"code ({band}, {fine}) is out of range")
    vdd = corner.vdd if vdd is None else vdd
    folder = Path(folder)

    # A code slower than its estimate is run once more with twice the time.
    result, short = {}, codes
    for attempt in range(2):
        deck = f"{name}_{attempt}" if attempt else name
        text = _deck(corner, short, deck, vdd, attempt, steps, splits, settle, stop_early)
        ngspice.run(text, deck, folder, allowed=(STOP_MEASURE,) if stop_early else ())
        retry = []
        for index, code in enumerate(short):
            path = folder / f"{deck}_{index}.dat"
            try:
                result[code] = read_code(path, vdd, settle)
                if splits:
                    result[code] += read_splits(path, vdd)
            except ShortRun as problem:
                if attempt:
                    raise TuningError(f"code {code}: {problem}") from None
                retry.append(code)
            except TuningError as problem:
                raise TuningError(f"code {code} does not oscillate cleanly: "
                                  f"{problem}") from None
        if not retry:
            return {code: result[code] for code in codes}
        short = retry
    raise TuningError("codes left unmeasured")


def run_on_own_supply(corner, code, folder, name):
    """One code with the DCO alone on the source vring, as a waveform table.

    The table holds time, v(n0), v(n1), v(n2) and i(vring), and the run ends
    on the last n0 rise that a measurement reads.
    """
    band, fine = (int(value) for value in code)
    if not (0 <= band < BANDS and 0 <= fine <= FINE_MAX):
        raise TuningError(f"code ({band}, {fine}) is out of range")
    for attempt in range(2):
        deck = f"{name}_{attempt}" if attempt else name
        text = _deck(corner, [(band, fine)], deck, corner.vdd, attempt,
                     stop_early=True, ring_supply=True)
        ngspice.run(text, deck, Path(folder), allowed=(STOP_MEASURE,))
        path = Path(folder) / f"{deck}_0.dat"
        try:
            waves = wave.load(path)
            edges = wave.crossings(waves["time"], waves["v(n0)"], corner.vdd / 2, "rise")
        except (OSError, KeyError, wave.WaveError) as error:
            raise TuningError(f"{path}: {error}") from None
        if len(edges) >= stop_edges():
            return waves
    raise TuningError(f"code ({band}, {fine}) ran short twice")


def read_code(path, vdd, settle=SETTLE_CYCLES):
    """Frequency and worst edge-step error from one code's waveform file."""
    try:
        waves = wave.load(path)
        time = waves["time"]
        n0, n1, n2 = waves["v(n0)"], waves["v(n1)"], waves["v(n2)"]
        edges = wave.crossings(time, n0, vdd / 2, "rise")
        return steady_frequency(edges, settle=settle), step_error(time, n0, n1, n2, vdd / 2)
    except (OSError, KeyError, wave.WaveError) as error:
        raise TuningError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Splitter skew
# ----------------------------------------------------------------------------
# Each splitter turns a ring node into a true level (two stages) and a
# complement level (one inversion). The arbiters and the residue's delay
# lines act on rising levels only, so an even ring edge reaches them as the
# true output rising after a node rise, and an odd edge as the complement
# rising after a node fall. The skew of a splitter is the second delay less
# the first, so a positive skew is a late odd edge. The crossing skew is the
# complement's crossing less the true output's on the same node edge.

def split_delays(time, node, true, complement, level, edge, cycles=CYCLES):
    """Delays in seconds from the last CYCLES node crossings of direction
    EDGE to the true and the complement output's crossings, as two arrays.

    The true output crosses in the node's direction and the complement in
    the other. Each node crossing is paired with the one output crossing
    within a quarter period of it, so a delay may be negative, and an
    output that does not follow its node fails.
    """
    other = {"rise": "fall", "fall": "rise"}
    if edge not in other:
        raise TuningError(f"unknown edge {edge!r}")
    marks = wave.crossings(time, node, level, edge)
    if len(marks) < 2:
        raise ShortRun(f"{len(marks)} node edges, {cycles + 1} needed")
    quarter = np.mean(np.diff(marks[-(cycles + 1):])) / 4

    # A node edge within a quarter period of the record's end may have no
    # output edge yet, so it is not paired.
    marks = marks[marks < time[-1] - quarter]
    if len(marks) < cycles:
        raise ShortRun(f"{len(marks)} node edges, {cycles + 1} needed")
    marks = marks[-cycles:]
    delays = []
    for output, direction in ((true, edge), (complement, other[edge])):
        events = wave.crossings(time, output, level, direction)
        found = []
        for mark in marks:
            near = events[np.abs(events - mark) < quarter]
            if len(near) != 1:
                raise TuningError(f"{len(near)} output edges within a quarter "
                                  "period of a node edge")
            found.append(near[0] - mark)
        delays.append(np.array(found))
    return delays[0], delays[1]


def signed_worst(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise TuningError("no skews to compare")
    return float(values[np.argmax(np.abs(values))])


def split_skew(time, node, true, complement, level, cycles=CYCLES):
    """Rising complement delay after a node fall less rising true delay
    after a node rise, of largest size over CYCLES cycles, in seconds."""
    true_rise, _ = split_delays(time, node, true, complement, level, "rise", cycles)
    _, complement_rise = split_delays(time, node, true, complement, level, "fall", cycles)
    return signed_worst(complement_rise - true_rise)


def crossing_skew(time, node, true, complement, level, cycles=CYCLES):
    """Complement crossing less true crossing on the same node edge, of
    largest size over rising and falling node edges, in seconds."""
    skews = []
    for edge in ("rise", "fall"):
        true_delay, complement_delay = split_delays(time, node, true, complement,
                                                    level, edge, cycles)
        skews.extend(complement_delay - true_delay)
    return signed_worst(skews)


def split_skews(waves, level, cycles=CYCLES):
    """Worst signed skew and crossing skew of each splitter over the three
    ring nodes, in seconds.

    WAVES maps v(net) to its samples and holds time. Returns
    {splitter: skew} and {splitter + "_crossing": skew} in one table.
    """
    time = waves["time"]
    result = {}
    for splitter, outputs in SPLITS.items():
        for suffix, measure in (("", split_skew), ("_crossing", crossing_skew)):
            result[splitter + suffix] = signed_worst([
                measure(time, waves[f"v({node})"], waves[f"v({true})"],
                        waves[f"v({complement})"], level, cycles)
                for node, (true, complement) in outputs.items()])
    return result


def fall_leads(waves, level, cycles=CYCLES):
    """Smallest lead of each splitter's complement fall over its true rise
    after a node rise, over the three ring nodes, in seconds.

    tdc_coarse's capture logic reads lvl3 and lvl0 together, so lvl3 must
    fall before lvl0 rises. A negative lead is a complement that falls late.
    """
    time = waves["time"]
    result = {}
    for splitter, outputs in SPLITS.items():
        leads = []
        for node, (true, complement) in outputs.items():
            true_rise, complement_fall = split_delays(
                time, waves[f"v({node})"], waves[f"v({true})"],
                waves[f"v({complement})"], level, "rise", cycles)
            leads.append(np.min(true_rise - complement_fall))
        result[splitter] = float(min(leads))
    return result


def read_splits(path, vdd):
    """split_skews() and fall_leads() of one code's waveform file."""
    try:
        waves = wave.load(path)
        return split_skews(waves, vdd / 2), fall_leads(waves, vdd / 2)
    except (OSError, KeyError, wave.WaveError) as error:
        raise TuningError(f"{path}: {error}") from None


def nearest_codes(table, targets):
    """The measured code nearest each target frequency, as a list."""
    if not table:
        raise TuningError("empty tuning table")
    codes = sorted(table)
    hz = np.array([table[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(hz)) or np.any(hz <= 0):
        raise TuningError("the table holds a frequency that is not positive")
    return [codes[int(np.argmin(np.abs(hz - target)))] for target in targets]


def worst_skews(skews, table):
    """Worst of each skew over codes, in seconds and in T/6.

    SKEWS maps a code to its split_skews() and TABLE a code to its
    frequency. Returns {name: (skew_s, share)} for every name of
    split_skews(), the signed skew of largest size and the largest size as
    a share of that code's T/6.
    """
    if not skews:
        raise TuningError("no splitter skews")
    names = set.union(*(set(by_name) for by_name in skews.values()))
    result = {}
    for name in sorted(names):
        values, shares = [], []
        for code, by_name in skews.items():
            if code not in table or not table[code] > 0:
                raise TuningError(f"code {code} has no frequency")
            if name not in by_name:
                raise TuningError(f"code {code} has no {name} skew")
            values.append(by_name[name])
            shares.append(abs(by_name[name]) * 6 * table[code])
        result[name] = (signed_worst(values), max(shares))
    return result


def measure(corner, codes, folder, vdd=None, name="tuning", settle=SETTLE_CYCLES,
            stop_early=False):
    """Frequency in Hz of each (band, fine) code at CORNER, as a dict."""
    edges = measure_edges(corner, codes, folder, vdd, name, settle=settle,
                          stop_early=stop_early)
    return {code: figures[0] for code, figures in edges.items()}


def deal(codes, decks):
    """CODES dealt in turn over DECKS groups, leaving out empty groups.

    Dealing in turn puts slow and fast codes into every group, so the
    groups take about the same time.
    """
    if decks < 1:
        raise TuningError(f"{decks} decks cannot hold the codes")
    codes = list(dict.fromkeys((int(band), int(fine)) for band, fine in codes))
    return [codes[index::decks] for index in range(decks) if codes[index::decks]]


def measure_beside(corner, codes, folder, decks, vdd=None, name="tuning"):
    """measure() with the codes dealt over DECKS decks run side by side.

    Each deck is its own ngspice run, one a thread, named NAME_part0 and on.
    One deck keeps the name NAME. Returns the same table as measure().
    """
    groups = deal(codes, decks)
    if len(groups) == 1:
        return measure(corner, groups[0], folder, vdd, name)
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        runs = [pool.submit(measure, corner, group, folder, vdd, f"{name}_part{index}")
                for index, group in enumerate(groups)]
        table = {}
        for run in runs:
            table.update(run.result())
    return {code: table[code] for group in groups for code in group}


# ----------------------------------------------------------------------------
# Table lookups
# ----------------------------------------------------------------------------

def band_row(table, band):
    """Fine codes and frequencies of one band, sorted by code."""
    row = sorted((fine, hz) for (b, fine), hz in table.items() if b == band)
    if len(row) < 2:
        raise TuningError(f"band {band} has fewer than two fine codes")
    fines = np.array([fine for fine, _ in row], dtype=float)
    freqs = np.array([hz for _, hz in row], dtype=float)
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise TuningError(f"band {band} holds a frequency that is not positive")
    return fines, freqs


def band_ends(table, band):
    """Slow end (fine 0) and fast end (fine 63) of one band, in Hz."""
    fines, freqs = band_row(table, band)
    if fines[0] != 0 or fines[-1] != FINE_MAX:
        raise TuningError(f"band {band} lacks fine code 0 or {FINE_MAX}")
    return freqs[0], freqs[-1]


def fine_step_hz(table, band):
    """Mean frequency step of one fine LSB in BAND."""
    fines, freqs = band_row(table, band)
    return (freqs[-1] - freqs[0]) / (fines[-1] - fines[0])


def band_pairs(table):
    """Each pair of adjacent bands as the lower band's slow and fast ends,
    the upper band's slow end and the narrower fine span, as a list."""
    pairs = []
    for band in range(BANDS - 1):
        slow_low, fast_low = band_ends(table, band)
        slow_high, fast_high = band_ends(table, band + 1)
        span = min(fast_low - slow_low, fast_high - slow_high)
        if span <= 0:
            raise TuningError(f"fine code does not raise band {band} or {band + 1}")
        pairs.append((slow_low, fast_low, slow_high, span))
    return pairs


def overlap_pct(table):
    """Smallest overlap of adjacent bands, in % of the narrower fine span.

    The overlap of bands b and b+1 is band b's fast end minus band b+1's slow
    end. It is negative where band b+1 starts above band b's fast end.
    """
    return min((fast_low - slow_high) / span * 100
               for slow_low, fast_low, slow_high, span in band_pairs(table))


def band_step_ratio(table):
    """Largest step between adjacent bands' slow ends, over the narrower fine span."""
    return max((slow_high - slow_low) / span
               for slow_low, fast_low, slow_high, span in band_pairs(table))


def band_span_min_pct(table):
    """Narrowest band, fast end over slow end, in % above the slow end."""
    spans = []
    for band in range(BANDS):
        slow, fast = band_ends(table, band)
        spans.append((fast / slow - 1) * 100)
    return min(spans)


def fine_lsb_pct(table, band=3, middle=32):
    """Mean fine step of BAND as a share of its frequency at code MIDDLE, in %."""
    fines, freqs = band_row(table, band)
    if middle not in fines:
        raise TuningError(f"band {band} lacks fine code {middle}")
    return fine_step_hz(table, band) / freqs[list(fines).index(middle)] * 100


def codes_for(table, f_target):
    """The (band, fine) nearest F_TARGET, in the band that puts fine nearest mid.

    Fine codes between measured ones are interpolated within their band.
    """
    if not table:
        raise TuningError("empty tuning table")
    middle = FINE_MAX / 2
    inside, outside = [], []
    for band in sorted({b for b, _ in table}):
        fines, freqs = band_row(table, band)
        if np.any(np.diff(freqs) <= 0):
            raise TuningError(f"band {band} is not monotonic in fine code")
        if freqs[0] <= f_target <= freqs[-1]:
            fine = int(round(np.interp(f_target, freqs, fines)))
            inside.append((abs(fine - middle), band, fine))
        else:
            end = 0 if f_target < freqs[0] else -1
            outside.append((abs(freqs[end] - f_target), band, int(fines[end])))
    if inside:
        _, band, fine = min(inside)
    else:
        _, band, fine = min(outside)
    return band, fine
