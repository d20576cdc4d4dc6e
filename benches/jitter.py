#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter.py   ring period jitter and phase noise estimate
# ----------------------------------------------------------------------------
"""Ring period jitter and phase noise at 0.6 GHz, an estimate.

ngspice devices are silent in a transient, so the figures are estimates by
the impulse sensitivity function method, never a noise transient. One
transient of the loaded ring with small charge kicks gives the sensitivity,
.noise at bias points across one cycle gives every device's noise current
into the ring nodes, and benches/lib/phase_noise.py combines the two.
The model's noise part then carries the ring's coefficients through the
locked loop at N = 5, beside the TDC, the reference and the code dither.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import core_deck, isf, noise_raw, phase_noise, tuning  # noqa: E402
from benches.lib.ngspice import Corner, background, cpu_s, run  # noqa: E402
from benches.lib.wave import WaveError, crossings, load  # noqa: E402
from model import closed_form, noise, runner  # noqa: E402
from model.plant import Parameters, PlantError  # noqa: E402

TARGET_HZ    = 0.6e9
STEPS        = 200          # time steps a ring cycle
START        = 0.4e-9       # enable edge
SETTLE       = 4            # ring cycles from enable to the fit
BEFORE       = 4            # cycles of the fit before the first kick
SPACING      = 2            # cycles from kick to kick
RELAX        = 1.0          # cycles after a kick left out of the fit
AFTER        = 3            # cycles after the last kick
KICK_CHARGE  = 5e-15        # under 1% of the supply charge a node each cycle
KICK_WIDTH   = 20e-12
GAP_MAX      = 2 / 32       # widest phase step between n0 kicks
N0_KICKS     = 32
N0_STEP      = 1 / 30       # planned phase step between n0 kicks
CHECK_PHASES = (0.125, 0.375, 0.625, 0.875)
BIAS_POINTS  = 32           # .noise points over one cycle
FLICKER_AT   = 1e6          # .noise point of the flicker terms and the offset
FLICKER_LOW  = 10e3         # lowest offset counted in the flicker period jitter
NODES        = ("n0", "n1", "n2")
PLANTS       = ROOT / "tests" / "cases"   # plant_CORNER.json, committed by make plants
LOOP_N       = 5
RECORD       = 4096         # fine codes in lock, lines from 24 kHz


# ----------------------------------------------------------------------------
# Kick plan
# ----------------------------------------------------------------------------

def kick_plan():
    """(node, sign, phase) of every kick, in time order.

    n0 gets 32 kicks for the function itself. n1 and n2 get four each to
    show the ring's symmetry, and four negative kicks on n0 show that the
    shift is linear in the charge.

    The n0 kicks step by N0_STEP and so cover 32/30 of a cycle. The kicks
    are placed on the tuning table's period, which misses the kicked ring's
    by about 0.1%, and over the 64 cycles of the n0 kicks that moves each
    kick by about 0.002 of a cycle more than the last. With a step of 1/32
    a slow ring then left the last gap over GAP_MAX at ss, and the overlap
    holds every gap within it up to a 0.15% miss.
    """
    plan  = [("n0", 1, float(np.mod((k + 0.5) * N0_STEP, 1.0))) for k in range(N0_KICKS)]
    plan += [("n1", 1, phase) for phase in CHECK_PHASES]
    plan += [("n2", 1, phase) for phase in CHECK_PHASES]
    plan += [("n0", -1, phase) for phase in CHECK_PHASES]
    return plan


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def ring(corner, band, fine, enable):
    """Codes through kit buffers, the loaded ring and its enable source."""
    vdd = corner.vdd
    lines = ["* supply and enable",
             f"vdd   vdd     0  {vdd}",
             f"ven   en_src  0  {enable}",
             "xen   en  en_src  vdd  0  sg13g2_buf_1",
             "",
             "* code inputs through kit buffers"]
    for k in range(3):
        lines.append(f"vb{k}   band{k}_src  0  {vdd * (band >> k & 1)}")
        lines.append(f"xb{k}   band{k}  band{k}_src  vdd  0  sg13g2_buf_1")
    for k in range(6):
        lines.append(f"vf{k}   fine{k}_src  0  {vdd * (fine >> k & 1)}")
        lines.append(f"xf{k}   fine{k}  fine{k}_src  vdd  0  sg13g2_buf_1")
    lines += ["",
              "* oscillator loaded by the clock mux input and its next stages",
              "xdco  en band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 n0 n1 n2 "
              "ck_dco vdd 0 dco",
              "xmux  ck_dco_bar  ck_dco  vdd  0  sg13g2_inv_1",
              "",
              tuning.ring_loads(),
              tuning.ring_wire(corner.netlist)]
    return "\n".join(lines)


def pwl(points):
    return "pwl(\n" + "\n".join(f"+ {t:.6e} {i:.6e}" for t, i in points) + " )"


def kick_deck(corner, band, fine, period, plan, name):
    """Ring with one kick source on each node. Returns the deck and the kick starts."""
    vdd = corner.vdd
    first = START + (SETTLE + BEFORE) * period
    starts = isf.kick_starts(first, period, SPACING, [phase for _, _, phase in plan])
    sources = []
    for node in NODES:
        mine = [(start, sign * KICK_CHARGE) for (where, sign, _), start in zip(plan, starts)
                if where == node]
        points = isf.kick_points([s for s, _ in mine], [q for _, q in mine], KICK_WIDTH)
        sources.append(f"ikick_{node}  0  {node}  {pwl(points)}")
    stop = starts[-1] + (AFTER + 1) * period
    step = period / STEPS
    enable = f"pwl(0 0 {START:.4e} 0 {START + 50e-12:.4e} {vdd})"
    deck = f"""* {name}   ring with charge kicks
{corner.preamble()}
{ring(corner, band, fine, enable)}
* charge kicks, a test stimulus
{chr(10).join(sources)}

.option method=trap rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {name}.dat v(n0) v(n1) v(n2) i(vdd)
.endc
.end
"""
    return deck, starts


def noise_deck(corner, band, fine, biases, weights, frequency, name):
    """The ring held at each bias point, with .noise of the held nodes' currents.

    Each ring node is held by a voltage source, and noiseless current-
    controlled sources copy that source's current to a sense node, so an
    output density is the noise current that every device drives into a
    held node. One run a node gives each device's density there. A chain of
    three more sources sums the three currents weighted by each node's
    sensitivity at the point (WEIGHTS), so a device that drives two nodes,
    such as the enable buffer, adds its currents with their signs. Each run
    gives FLICKER_AT and the ring's FREQUENCY, where the white terms are
    read, because white noise reaches the phase from around the harmonics.
    KLU is turned off, because it breaks .noise.
    """
    vdd = corner.vdd
    lines = [f"* {name}   device noise at the ring's bias points",
             corner.preamble(),
             ring(corner, band, fine, vdd),
             "* ring nodes held, currents sensed and summed"]
    for j, node in enumerate(NODES):
        lines.append(f"vhold{j}  {node}  0  dc {vdd / 2} ac 1")
        lines.append(f"hsense{j}  sense{j}  0  vhold{j}  1")
    lines += ["hsum0  sum0  0     vhold0  1",
              "hsum1  sum1  sum0  vhold1  1",
              "hsum2  sum2  sum1  vhold2  1"]
    lines += ["", ".options sparse", ".control", "set num_threads=1",
              "set filetype=ascii"]
    sweep = f"lin 2 {FLICKER_AT:.6g} {frequency:.6g} 1"
    for k, (volts, gains) in enumerate(zip(biases, weights)):
        for j in range(len(NODES)):
            lines.append(f"alter vhold{j} dc = {volts[j]:.6f}")
            lines.append(f"alter hsum{j} gain = {gains[j]:.6f}")
        outputs = [(f"sense{j}", str(j)) for j in range(len(NODES))] + [("sum2", "sum")]
        for output, tag in outputs:
            lines += [f"noise v({output}) vhold0 {sweep}",
                      "setplot noise1",
                      f"write {name}_{k}_{tag}.raw",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def charge_per_cycle(time, current, start, stop, cycles):
    """Mean charge the supply delivers a cycle over [START, STOP]."""
    inside = (time >= start) & (time <= stop)
    if cycles < 1 or np.count_nonzero(inside) < 2:
        raise WaveError("no whole cycle for the supply charge")
    return float(-np.trapezoid(current[inside], time[inside]) / cycles)


def bias_points(time, nodes, rises, first_kick, count):
    """Node voltages at COUNT equal phases of the last whole cycle before the kicks."""
    before = rises[rises < first_kick]
    if len(before) < 2:
        raise WaveError("no whole cycle before the first kick")
    begin, end = before[-2], before[-1]
    at = begin + (end - begin) * np.arange(count) / count
    return [[float(np.interp(t, time, nodes[node])) for node in NODES] for t in at]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def nearest_middle(middle, target_hz):
    """Band whose middle code runs nearest TARGET_HZ, from MIDDLE(band) in Hz.

    Every band's middle code runs faster than the band's below, so a
    bisection finds the two bands either side of the target in three or
    four calls instead of eight. Returns the band and the middles it read.
    """
    read = {}

    def at(band):
        if band not in read:
            read[band] = middle(band)
        return read[band]

    low, high = 0, tuning.BANDS
    while low < high:
        band = (low + high) // 2
        if at(band) < target_hz:
            low = band + 1
        else:
            high = band
    for band in (low - 1, low):
        if 0 <= band < tuning.BANDS:
            at(band)
    order = sorted(read)
    if np.any(np.diff([read[band] for band in order]) <= 0):
        raise tuning.TuningError("the band middles do not rise with the band")
    near = [band for band in (low - 1, low) if band in read]
    return min(near, key=lambda band: abs(np.log(read[band] / target_hz))), read


def tune(corner):
    """Band, fine code and table for TARGET_HZ from the corner's own ring runs.

    The band comes from nearest_middle() on one-code runs, which costs about
    30 s less CPU than the eight middles of core_deck.tune(), and four codes
    around the first guess then give the code as core_deck.tune() does.
    """
    def middle(band):
        code = (band, core_deck.MIDDLE)
        return tuning.measure(corner, [code], corner.folder, name=f"jitter_band{band}")[code]

    band, middles = nearest_middle(middle, TARGET_HZ)
    table = {(index, core_deck.MIDDLE): hz for index, hz in middles.items()}
    guess = core_deck.first_guess(table[(band, core_deck.MIDDLE)], TARGET_HZ)
    near = sorted({min(max(guess + offset, 0), tuning.FINE_MAX) for offset in core_deck.NEAR}
                  - {core_deck.MIDDLE})
    table.update(tuning.measure(corner, [(band, fine) for fine in near], corner.folder,
                                name="jitter_near"))
    locked, _ = core_deck.locked_code(table, band, TARGET_HZ)
    return table, band, locked


def codes(corner):
    """Band, fine code and its table frequency nearest TARGET_HZ."""
    table, band, locked = tune(corner)
    fine = int(round(locked))
    fines, freqs = tuning.band_row(table, band)
    return band, fine, float(np.interp(fine, fines, freqs))


def kick_run(corner, band, fine, guess):
    """The kicked transient, measured. Returns a dict of its results."""
    plan = kick_plan()
    deck, starts = kick_deck(corner, band, fine, 1 / guess, plan, "jitter_kicks")
    run(deck, "jitter_kicks", corner.folder)

    waves = load(corner.folder / "jitter_kicks.dat")
    time = waves["time"]
    nodes = {node: waves[f"v({node})"] for node in NODES}
    streams = isf.edge_streams(time, nodes, corner.vdd / 2)
    rises = streams[0]
    fit_start = starts[0] - BEFORE / guess
    period, delays, residual = isf.fit_shifts(streams, starts, RELAX / guess, fit_start)
    charges = np.array([sign * KICK_CHARGE for _, sign, _ in plan])
    phases = isf.kick_phases(rises, starts + KICK_WIDTH / 2, period)
    h = isf.sensitivity(delays, charges, period)

    # supply charge of the whole cycles before the kicks
    before = rises[(rises >= fit_start) & (rises < starts[0])]
    if len(before) < 2:
        raise WaveError("no whole cycle before the first kick")
    supply = charge_per_cycle(time, waves["i(vdd)"], before[0], before[-1], len(before) - 1)

    where = np.array([node for node, _, _ in plan])
    signs = np.array([sign for _, sign, _ in plan])
    return {
        "period":   period,
        "residual": residual,
        "supply":   supply,
        "biases":   bias_points(time, nodes, rises, starts[0], BIAS_POINTS),
        "phases":   phases[(where == "n0") & (signs > 0)],
        "h":        h[(where == "n0") & (signs > 0)],
        "checks":   {key: (phases[mask], h[mask]) for key, mask in (
            ("n1", where == "n1"), ("n2", where == "n2"),
            ("negative", (where == "n0") & (signs < 0)))},
    }


def device_noise(folder, name, frequency):
    """Densities of every device at every bias point, as rows over the points.

    white and flicker hold each device's density into each held node, keyed
    (instance, node), white at FREQUENCY and flicker as K, the density times
    FLICKER_AT. summed and summed_low hold each device's white density in
    the weighted sum of the three nodes, keyed by instance, at FREQUENCY and
    at FLICKER_AT.
    """
    noise = {"white": {}, "flicker": {}, "summed": {}, "summed_low": {}}

    def row(store, key, k, value):
        store.setdefault(key, np.zeros(BIAS_POINTS))[k] = value

    for k in range(BIAS_POINTS):
        for tag in [str(j) for j in range(len(NODES))] + ["sum"]:
            names, values = noise_raw.read_ascii_raw(Path(folder) / f"{name}_{k}_{tag}.raw")
            high, _ = noise_raw.generators(
                names, noise_raw.at_frequency(names, values, frequency))
            low, _ = noise_raw.generators(
                names, noise_raw.at_frequency(names, values, FLICKER_AT))
            for (instance, kind), density in high.items():
                if kind == noise_raw.FLICKER:
                    continue
                if tag == "sum":
                    row(noise["summed"], instance, k, density)
                else:
                    row(noise["white"], (instance, NODES[int(tag)]), k, density)
            for (instance, kind), density in low.items():
                if tag == "sum" and kind != noise_raw.FLICKER:
                    row(noise["summed_low"], instance, k, density)
                elif tag != "sum" and kind == noise_raw.FLICKER:
                    row(noise["flicker"], (instance, NODES[int(tag)]), k, density * FLICKER_AT)
    return noise


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def on_nodes(store, phases, h):
    """Sensitivity rows and density rows of every (instance, node) in STORE.

    Each node's sensitivity is n0's, moved by the ring's symmetry.
    """
    keys = sorted(store)
    at = np.arange(BIAS_POINTS) / BIAS_POINTS
    gains = np.array([isf.node_function(phases, h, node, at) for _, node in keys])
    return gains, np.array([store[key] for key in keys])


def node_weights(phases, h):
    """Each node's sensitivity at every bias point over the largest, and that scale."""
    at = np.arange(BIAS_POINTS) / BIAS_POINTS
    scale = float(np.max(np.abs(h)))
    if not scale > 0:
        raise isf.IsfError("the sensitivity is zero everywhere")
    weights = np.array([isf.node_function(phases, h, node, at) for node in NODES]).T
    return weights / scale, scale


def estimate(kicks, noise, scale):
    """Figures of the method from the kicks and the device noise.

    The white coefficient comes from the weighted sum of the three nodes'
    currents, whose density is already (sum of h times the transfer)^2 S
    over SCALE^2 for each device. The flicker coefficient adds the nodes
    as independent, because a device's signed transfer is lost in a
    density, and every device that drives two nodes carries white noise
    alone (the enable buffer and the code lines).
    """
    period = kicks["period"]
    frequency = 1 / period
    phases, h = kicks["phases"], kicks["h"]
    white, flicker = noise["white"], noise["flicker"]

    def summed(store):
        return np.array([store[key] for key in sorted(store)])

    c       = phase_noise.white_coefficient(scale, summed(noise["summed"]), frequency)
    c_low   = phase_noise.white_coefficient(scale, summed(noise["summed_low"]), frequency)
    c_nodes = phase_noise.white_coefficient(*on_nodes(white, phases, h), frequency)
    c_f     = phase_noise.flicker_coefficient(*on_nodes(flicker, phases, h), frequency)

    # q_max only scales Gamma for the datasheet, no figure of noise uses it
    q_max = kicks["supply"] / len(NODES)
    grid = isf.on_grid(phases, h, np.arange(BIAS_POINTS) / BIAS_POINTS)
    gamma_rms, gamma_dc = phase_noise.gamma_figures(grid, q_max)

    # Gamma_eff on n0, with the summed noise of every device into n0
    into_n0 = {kind: sum(row for (_, node), row in store.items() if node == "n0")
               for kind, store in (("white", white), ("flicker", flicker))}
    gamma_eff_rms, _ = phase_noise.effective_gamma(grid * q_max, into_n0["white"])
    _, gamma_eff_dc = phase_noise.effective_gamma(grid * q_max, into_n0["flicker"])

    gap = isf.largest_gap(phases)
    if gap > GAP_MAX:
        raise isf.IsfError(f"the n0 kicks leave {gap:.3f} of a cycle unsampled")

    checks = kicks["checks"]
    symmetry = max(isf.symmetry_error(phases, h, node, *checks[node]) for node in ("n1", "n2"))
    linearity = isf.symmetry_error(phases, h, "n0", *checks["negative"])
    return {
        "ring_ghz":               frequency / 1e9,
        "kick_share_pct":         KICK_CHARGE / q_max * 100,
        "isf_gap_cycles":         gap,
        "isf_residual_fs":        kicks["residual"] * 1e15,
        "isf_symmetry_pct":       symmetry * 100,
        "isf_linearity_pct":      linearity * 100,
        "gamma_rms":              gamma_rms,
        "gamma_dc":               gamma_dc,
        "gamma_eff_rms":          gamma_eff_rms,
        "gamma_eff_dc":           gamma_eff_dc,
        "jitter_c_fs":            c * 1e15,
        "jitter_c_1mhz_fs":       c_low * 1e15,
        "jitter_c_nodes_fs":      c_nodes * 1e15,
        "flicker_c_fs_hz":        c_f * 1e15,
        "flicker_corner_mhz":     phase_noise.flicker_corner(c, c_f) / 1e6,
        "period_jitter_white_ps": np.sqrt(c * period) * 1e12,
        "period_jitter_ps":       phase_noise.period_jitter(c, c_f, frequency,
                                                            FLICKER_LOW) * 1e12,
        "phase_noise_1mhz_dbc":   10 * np.log10(phase_noise.phase_noise(
            c, c_f, frequency, FLICKER_AT)),
    }


# ----------------------------------------------------------------------------
# Notes
# ----------------------------------------------------------------------------

def device_group(instance):
    """Device name without the simulator's prefix, model and stage number."""
    name = re.sub(r"^n\.", "", instance)
    name = re.sub(r"\.n?sg13_\w+$", "", name)
    return re.sub(r"\.x(s|k)[0-9]\.", r".x\g<1>N.", name)


def shares(store, phases, h, flicker):
    """Share of each device group in c_f (flicker) or c (white), in %.

    A flicker store is keyed (instance, node) and weighted here. A white
    store is the weighted sum, keyed by instance.
    """
    at = np.arange(BIAS_POINTS) / BIAS_POINTS
    parts = {}
    for key, row in store.items():
        if flicker:
            instance, node = key
            part = np.mean(isf.node_function(phases, h, node, at) * np.sqrt(row)) ** 2
        else:
            instance, part = key, np.mean(row)
        group = device_group(instance)
        parts[group] = parts.get(group, 0.0) + part
    total = sum(parts.values())
    if total <= 0:
        raise phase_noise.PhaseNoiseError("no noise reaches the ring's phase")
    return {group: part / total * 100 for group, part in parts.items()}


def write_notes(path, kicks, noise):
    """The sensitivity samples and the largest sources, for the datasheet."""
    lines = ["# jitter bench notes, an estimate", "", "# phase (cycles)  h (rad/C)"]
    order = np.argsort(kicks["phases"])
    lines += [f"{kicks['phases'][k]:.4f}  {kicks['h'][k]:.4e}" for k in order]
    for title, store, flick in (("white", noise["summed"], False),
                                ("flicker", noise["flicker"], True)):
        ranked = sorted(shares(store, kicks["phases"], kicks["h"], flick).items(),
                        key=lambda item: -item[1])
        lines += ["", f"# {title} share (%)"]
        lines += [f"{group:40s} {share:6.2f}" for group, share in ranked[:8]]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Noise budget of the locked loop
# ----------------------------------------------------------------------------
# The model's noise part takes this run's ring coefficients, measured at
# 0.6 GHz, and applies them at N = 5. The code, gains, LUT and code record
# come from the controller's own lock and calibration on the committed
# plant of the corner, in the model.

class BudgetError(RuntimeError):
    """A locked loop that gives no noise budget."""


def corner_plant(name):
    """The committed plant of corner NAME."""
    path = PLANTS / f"plant_{name}.json"
    if not path.is_file():
        raise BudgetError(f"no committed plant {path.name} for corner {name}")
    try:
        parameters = Parameters.load(path)
    except PlantError as error:
        raise BudgetError(f"{path.name}: {error}") from None
    if parameters.corner != name:
        raise BudgetError(f"{path.name} holds corner {parameters.corner}, not {name}")
    return parameters


def locked_loop(parameters, folder):
    """The controller's own lock at LOOP_N and RECORD fine codes in quiet lock."""
    settings = runner.simulate("model.runs:acquire", {
        "parameters": parameters.as_dict(), "n": LOOP_N, "record_cycles": RECORD},
        folder, "acquire")
    if not settings.get("locked"):
        raise BudgetError(f"no lock at N = {LOOP_N}: {settings.get('reason')}")
    if not settings.get("quiet"):
        raise BudgetError("the code record left quiet lock or its band")
    return settings


def noise_budget(corner, figures):
    """Jitter by source at LOOP_N, written to the run folder for the plot."""
    parameters = corner_plant(corner.name)
    settings = locked_loop(parameters, corner.folder / "noise_model")
    inputs = {
        "run":                 f"jitter bench at {corner.name}",
        "parameters":          parameters.as_dict(),
        "ring_frequency":      figures["ring_ghz"] * 1e9,
        "ring_c":              figures["jitter_c_fs"] * 1e-15,
        "ring_flicker_corner": figures["flicker_corner_mhz"] * 1e6,
        "n":                   LOOP_N,
        "band":                settings["band"],
        "fine":                int(np.round(np.mean(settings["codes"]))),
        "ki":                  settings["ki"],
        "kp":                  settings["kp"],
        "codes":               settings["codes"],
        "reference_dbc":       noise.REFERENCE_DBC,
        "low":                 noise.LOW_HZ,
        "high":                0.5 / noise.T_REF,
    }
    result, budget = noise.budget_of(inputs)
    noise.save_budget(corner.folder, inputs, budget)
    noise.load_budget(corner.folder)

    print(f"jitter: noise budget at N = {LOOP_N}, {result.loop.f_out / 1e9:.2f} GHz, from "
          f"the model on plant_{corner.name}.json with this run's ring coefficients "
          f"(measured at {inputs['ring_frequency'] / 1e9:.3f} GHz); code ({inputs['band']}, "
          f"{inputs['fine']}) as the record's mean, ki {inputs['ki']}, kp {inputs['kp']}; "
          f"rms jitter from {result.low / 1e3:.0f} kHz to {result.high / 1e6:.0f} MHz, the "
          f"reference floor {noise.REFERENCE_DBC:.0f} dBc/Hz assumed; the dither's period "
          f"jitter from {RECORD} codes in lock, {settings['dither_jitter_s'] * 1e12:.3f} ps "
          f"from the model's ring edges", file=sys.stderr)
    return budget


# ----------------------------------------------------------------------------
# Check against a noise transient
# ----------------------------------------------------------------------------
# With --check the bench also runs the ring with a seeded random current
# into n0, about a hundred times the devices' own noise, and compares the
# period jitter of its edges with the method's estimate for that source.
# It checks the method's scale, not the devices, and stays out of CI.

CHECK_CYCLES = 600
CHECK_HOLD   = 20e-12       # each random value is held this long
CHECK_SIGMA  = 30e-6        # rms of the random current


def check_deck(corner, band, fine, period, name):
    stop = START + (SETTLE + CHECK_CYCLES + 1) * period
    step = period / STEPS
    enable = f"pwl(0 0 {START:.4e} 0 {START + 50e-12:.4e} {corner.vdd})"
    return f"""* {name}   ring with a seeded random current into n0
{corner.preamble()}
{ring(corner, band, fine, enable)}
* random current, a test stimulus
inoise  0  n0  dc 0 trrandom(2 {CHECK_HOLD:.4g} 0 {CHECK_SIGMA:.4g} 0)

.option method=trap rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {name}.dat v(n0)
.endc
.end
"""


def check_run(corner, band, fine, kicks):
    """Measured and estimated period jitter of the random current, in s."""
    period = kicks["period"]
    run(check_deck(corner, band, fine, period, "jitter_check"), "jitter_check", corner.folder)
    waves = load(corner.folder / "jitter_check.dat")
    rises = crossings(waves["time"], waves["v(n0)"], corner.vdd / 2, "rise")
    periods = np.diff(rises[rises > START + SETTLE * period])
    if len(periods) < CHECK_CYCLES // 2:
        raise WaveError(f"{len(periods)} periods in the noise transient")

    density = phase_noise.held_density(CHECK_SIGMA, CHECK_HOLD)
    grid = isf.on_grid(kicks["phases"], kicks["h"], np.arange(BIAS_POINTS) / BIAS_POINTS)
    c = phase_noise.white_coefficient(grid, np.full((1, BIAS_POINTS), density), 1 / period)
    return float(np.std(periods)), float(np.sqrt(c * period)), len(periods)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    background()
    corner = Corner()
    try:
        band, fine, guess = codes(corner)
    except (tuning.TuningError, WaveError) as error:
        sys.exit(f"jitter: codes: {error}")
    try:
        kicks = kick_run(corner, band, fine, guess)
    except (isf.IsfError, WaveError, KeyError) as error:
        sys.exit(f"jitter: kicks: {error}")

    frequency = 1 / kicks["period"]
    try:
        weights, scale = node_weights(kicks["phases"], kicks["h"])
    except isf.IsfError as error:
        sys.exit(f"jitter: kicks: {error}")
    run(noise_deck(corner, band, fine, kicks["biases"], weights, frequency, "jitter_noise"),
        "jitter_noise", corner.folder)
    try:
        noise = device_noise(corner.folder, "jitter_noise", frequency)
        figures = estimate(kicks, noise, scale)
        write_notes(corner.folder / "jitter_notes.txt", kicks, noise)
    except (noise_raw.NoiseError, isf.IsfError, phase_noise.PhaseNoiseError) as error:
        sys.exit(f"jitter: {error}")

    if "--check" in sys.argv[1:]:
        try:
            measured, expected, count = check_run(corner, band, fine, kicks)
        except (WaveError, KeyError, isf.IsfError, phase_noise.PhaseNoiseError) as error:
            sys.exit(f"jitter: check: {error}")
        figures["check_periods"] = count
        figures["check_measured_ps"] = measured * 1e12
        figures["check_estimated_ps"] = expected * 1e12

    print(f"band = {band}")
    print(f"fine = {fine}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    try:
        budget = noise_budget(corner, figures)
    except (BudgetError, runner.RunError, noise.NoiseError, closed_form.LoopError,
            KeyError) as error:
        sys.exit(f"jitter: noise budget: {error}")
    for name, value in budget.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
