# ----------------------------------------------------------------------------
# test_jitter.py   known answers for the jitter bench's measurements
# ----------------------------------------------------------------------------

import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import jitter  # noqa: E402
from benches.lib import isf, noise_raw, phase_noise  # noqa: E402
from benches.lib.wave import WaveError  # noqa: E402
from benches.lib.isf import IsfError  # noqa: E402
from benches.lib.noise_raw import NoiseError  # noqa: E402
from benches.lib.phase_noise import PhaseNoiseError  # noqa: E402

CASES   = ROOT / "tests" / "cases" / "jitter"
PERIOD  = 1 / 0.6e9
CHARGE  = 5e-15
SETTLE  = 1.5 * PERIOD


# ----------------------------------------------------------------------------
# Synthetic ring
# ----------------------------------------------------------------------------

def known_h(phase):
    """A sensitivity with a mean, in rad per coulomb."""
    return 4e12 * np.sin(2 * np.pi * phase) + 1e12


def kicked_edges(kicks, charges, cycles=60, relax=0.3, period=PERIOD):
    """Six edge streams of a ring whose kicks shift later edges by known steps.

    Edge k of cycle i lies at i T + k T / 6 plus 3 ps for k odd. A kick at
    phase x of the ring as earlier kicks left it, with charge q, delays
    every edge after it by -h(x) q T / (2 pi),
    and an edge within RELAX cycles of the kick gets only half of that, so
    the fit must leave it out.
    """
    kicks = np.asarray(kicks, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), kicks.shape)
    steps, phases, moved = [], [], 0.0
    for kick, charge in zip(kicks, charges):
        phases.append(np.mod((kick - moved) / period, 1.0))
        steps.append(-known_h(phases[-1]) * charge * period / (2 * np.pi))
        moved += steps[-1]
    steps = np.array(steps)
    streams = []
    for k in range(6):
        edges = np.arange(cycles) * period + k * period / 6 + (3e-12 if k % 2 else 0.0)
        shifted = edges.copy()
        for kick, step in zip(kicks, steps):
            since = edges - kick
            shifted += np.where(since >= relax * period, step,
                                np.where(since >= 0, step / 2, 0.0))
        streams.append(shifted)
    return streams, steps, np.array(phases)


def waveforms(streams, step=2e-12, ramp=30e-12, vdd=1.2):
    """n0, n1 and n2 as linear ramps crossing vdd / 2 at the given edges."""
    end = max(stream[-1] for stream in streams) + 1e-9
    time = np.arange(0.0, end, step)
    nodes = {}
    for node, (rise, fall) in {"n0": (0, 3), "n1": (4, 1), "n2": (2, 5)}.items():
        marks = sorted([(t, 1.0) for t in streams[rise]] + [(t, 0.0) for t in streams[fall]])
        first = 0.0 if marks[0][1] == 1.0 else 1.0
        corners_t, corners_v = [0.0], [first]
        for t, level in marks:
            corners_t += [t - ramp / 2, t + ramp / 2]
            corners_v += [1.0 - level, level]
        nodes[node] = vdd * np.interp(time, corners_t, corners_v)
    return time, nodes


def spaced_kicks(phases, first=6, spacing=3, period=PERIOD):
    return (first + spacing * np.arange(len(phases)) + np.asarray(phases)) * period


# ----------------------------------------------------------------------------
# Kick measurement
# ----------------------------------------------------------------------------

def test_fit_recovers_known_sensitivity_from_edges():
    phases = (np.arange(12) + 0.5) / 12
    kicks = spaced_kicks(phases)
    charges = np.full(len(kicks), CHARGE)
    streams, steps, true = kicked_edges(kicks, charges)
    period, delays, residual = isf.fit_shifts(streams, kicks, SETTLE, 2 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert delays == pytest.approx(steps, abs=1e-17)
    assert residual < 1e-16
    h = isf.sensitivity(delays, charges, period)
    assert h == pytest.approx(known_h(true), rel=1e-6, abs=1e5)
    assert isf.kick_phases(streams[0], kicks, period) == pytest.approx(true, abs=1e-9)


def test_waveform_ring_gives_phases_and_sign():
    phases = (np.arange(8) + 0.25) / 8
    kicks = spaced_kicks(phases)
    charges = np.where(np.arange(8) % 2, -CHARGE, CHARGE)
    streams, _, true = kicked_edges(kicks, charges)
    time, nodes = waveforms(streams)
    found = isf.edge_streams(time, nodes, 0.6)
    period, delays, _ = isf.fit_shifts(found, kicks, SETTLE, 2 * PERIOD)
    measured = isf.kick_phases(found[0], kicks, period)
    assert measured == pytest.approx(true, abs=1e-5)
    h = isf.sensitivity(delays, charges, period)
    assert h == pytest.approx(known_h(measured), rel=1e-3, abs=2e9)

    # an advance is a positive sensitivity, a delay a negative one
    assert isf.sensitivity([-1e-12], [CHARGE], PERIOD)[0] > 0
    assert isf.sensitivity([1e-12], [CHARGE], PERIOD)[0] == pytest.approx(
        -2 * np.pi * 1e-12 / (PERIOD * CHARGE))


def test_edges_inside_relaxation_are_left_out():
    phases = np.full(6, 0.3)
    kicks = spaced_kicks(phases)
    streams, steps, _ = kicked_edges(kicks, np.full(6, CHARGE), relax=1.0)
    _, long, _ = isf.fit_shifts(streams, kicks, 1.2 * PERIOD, 2 * PERIOD)
    assert long == pytest.approx(steps, abs=1e-17)

    # edges still relaxing miss the fit by half a step
    with pytest.raises(IsfError):
        isf.fit_shifts(streams, kicks, 0.5 * PERIOD, 2 * PERIOD)


def test_missing_edge_or_drift_fails_the_fit():
    phases = np.full(6, 0.4)
    kicks = spaced_kicks(phases)
    streams, _, _ = kicked_edges(kicks, np.full(6, CHARGE))
    broken = [stream.copy() for stream in streams]
    broken[2] = np.delete(broken[2], 30)
    with pytest.raises(IsfError):
        isf.fit_shifts(broken, kicks, SETTLE, 2 * PERIOD)
    drifting = [stream + (stream / PERIOD) ** 2 * 1e-14 for stream in streams]
    with pytest.raises(IsfError):
        isf.fit_shifts(drifting, kicks, SETTLE, 2 * PERIOD)


@pytest.mark.parametrize("spacing", [1, 1.4])
def test_kicks_closer_than_settling_fail(spacing):
    phases = np.full(5, 0.2)
    kicks = spaced_kicks(phases, spacing=spacing)
    streams, _, _ = kicked_edges(kicks, np.full(5, CHARGE))
    with pytest.raises(IsfError):
        isf.fit_shifts(streams, kicks, SETTLE, 2 * PERIOD)


def test_missing_or_garbled_kick_inputs_fail():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(IsfError):
        isf.edge_streams(time, {"n0": time, "n1": time}, 0.6)
    with pytest.raises(IsfError):
        isf.sensitivity([1e-12], [0.0], PERIOD)
    with pytest.raises(IsfError):
        isf.kick_points([1e-9, 1.01e-9], [CHARGE, CHARGE], 20e-12)
    with pytest.raises(IsfError):
        isf.kick_starts(0, PERIOD, 3, [0.5, 1.0])
    with pytest.raises(IsfError):
        isf.kick_phases([1e-9, 2e-9], [3e-9], 1e-9)
    with pytest.raises(IsfError):
        isf.on_grid([0.1, 0.2], [1.0, 2.0], [0.5])
    with pytest.raises(IsfError):
        isf.node_function(np.arange(8) / 8, np.ones(8), "n3", [0.1])


def test_kick_starts_keep_their_spacing():
    starts = isf.kick_starts(1e-9, 2e-9, 2, [0.5, 0.75, 0.25, 0.25])
    assert starts == pytest.approx([2e-9, 6.5e-9, 11.5e-9, 15.5e-9])
    assert np.min(np.diff(starts)) >= 2 * 2e-9 - 1e-21


def test_kick_points_carry_the_charge():
    points = np.array(isf.kick_points([1e-9, 3e-9], [CHARGE, -2 * CHARGE], 20e-12))
    assert points[0].tolist() == [0.0, 0.0]
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert charge == pytest.approx(-CHARGE, rel=1e-12)
    first = points[points[:, 0] < 2e-9]
    assert np.trapezoid(first[:, 1], first[:, 0]) == pytest.approx(CHARGE, rel=1e-12)


def test_symmetry_lags_and_gap():
    phases = (np.arange(32) + 0.5) / 32
    values = known_h(phases)
    check = np.array([0.1, 0.4, 0.7, 0.95])

    # n1 runs 2/3 of a cycle behind n0, n2 a third
    n1 = known_h(check - 2 / 3)
    n2 = known_h(check - 1 / 3)
    assert isf.symmetry_error(phases, values, "n1", check, n1) < 0.01
    assert isf.symmetry_error(phases, values, "n2", check, n2) < 0.01
    assert isf.symmetry_error(phases, values, "n1", check, n2) > 0.3
    assert isf.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert isf.largest_gap([0.9, 0.1, 0.2]) == pytest.approx(0.7)


def test_kick_plan_fits_the_method():
    plan = jitter.kick_plan()
    assert 20 <= len(plan) <= 50
    main = [phase for node, sign, phase in plan if node == "n0" and sign > 0]
    assert isf.largest_gap(main) == pytest.approx(1 / 30)
    assert {node for node, _, _ in plan} == {"n0", "n1", "n2"}


@pytest.mark.parametrize("miss", [-0.0015, 0.0015])
def test_kick_plan_holds_a_period_miss(miss):
    # Kicks placed on a period that misses the ring's by MISS land at
    # phases that move by MISS times the cycles since the first kick. At
    # 0.15% either way every gap stays within GAP_MAX, where the old
    # plan of 32 kicks a 1/32 step left 0.10 of a cycle open.
    period = 1 / 0.6e9
    plan = jitter.kick_plan()
    starts = isf.kick_starts(0.0, period, jitter.SPACING, [phase for _, _, phase in plan])
    main = np.array([(node == "n0" and sign > 0) for node, sign, _ in plan])
    landed = np.mod(starts[main] / (period * (1 + miss)), 1.0)
    assert isf.largest_gap(landed) <= jitter.GAP_MAX

    old = np.array([(k + 0.5) / 32 for k in range(32)])
    old_starts = isf.kick_starts(0.0, period, jitter.SPACING, old)
    old_landed = np.mod(old_starts / (period * (1 + abs(miss))), 1.0)
    assert isf.largest_gap(old_landed) > jitter.GAP_MAX


def test_supply_charge_and_bias_points():
    # 2 mA for the first fifth of each 1 ns cycle: 0.4 pC a cycle
    time = np.linspace(0, 5e-9, 5001)
    current = -2e-3 * (np.mod(time, 1e-9) < 0.2e-9)
    assert jitter.charge_per_cycle(time, current, 1e-9, 4e-9, 3) == pytest.approx(
        0.4e-12, rel=1e-2)
    with pytest.raises(WaveError):
        jitter.charge_per_cycle(time, current, 1e-9, 4e-9, 0)

    nodes = {"n0": time * 1e8, "n1": -time * 1e8, "n2": np.zeros_like(time)}
    rises = np.array([1e-9, 2e-9, 3e-9])
    biases = jitter.bias_points(time, nodes, rises, 3.5e-9, 4)
    assert [row[0] for row in biases] == pytest.approx([0.2, 0.225, 0.25, 0.275])
    assert [row[1] for row in biases] == pytest.approx([-0.2, -0.225, -0.25, -0.275])
    with pytest.raises(WaveError):
        jitter.bias_points(time, nodes, rises, 1.5e-9, 4)


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------

F0     = 0.6e9
OMEGA  = 2 * np.pi * F0
PHASES = np.arange(64) / 64


def test_white_coefficient_hand_value():
    # h = 2e12 rad/C and W = 1e-22 A^2/Hz everywhere:
    # c = h^2 W / (2 w0^2) = 400 / (2 * 1.421223e19) = 1.40724e-17 s
    c = phase_noise.white_coefficient(2e12, np.full((1, 64), 1e-22), F0)
    assert c == pytest.approx(1.40724e-17, rel=1e-4)
    jitter = phase_noise.period_jitter(c, 0.0, F0, 10e3)
    assert jitter == pytest.approx(np.sqrt(1.40724e-17 / F0), rel=1e-4)


def test_white_coefficient_is_cyclostationary():
    # h = A sin and W = W0 sin^2 give mean(h^2 W) = 3/8 A^2 W0, where the
    # rms of Gamma times the mean density would give 1/4
    h = 1e12 * np.sin(2 * np.pi * PHASES)
    white = 1e-22 * np.sin(2 * np.pi * PHASES) ** 2
    c = phase_noise.white_coefficient(h, white[None, :], F0)
    assert c == pytest.approx(3 / 8 * 1e24 * 1e-22 / (2 * OMEGA ** 2), rel=1e-9)


def test_sources_add():
    h = np.vstack([np.full(64, 1e12), np.full(64, 3e12)])
    white = np.vstack([np.full(64, 2e-22), np.full(64, 1e-22)])
    both = phase_noise.white_coefficient(h, white, F0)
    assert both == pytest.approx((1e24 * 2e-22 + 9e24 * 1e-22) / (2 * OMEGA ** 2))


def test_flicker_takes_the_mean_of_gamma_eff():
    # h = A sin + B with sqrt(K) = sqrt(K0) (1 + sin):
    # mean(h sqrt K) = (B + A / 2) sqrt(K0)
    a, b, k0 = 4e12, 1e12, 1e-16
    h = a * np.sin(2 * np.pi * PHASES) + b
    flicker = k0 * (1 + np.sin(2 * np.pi * PHASES)) ** 2
    c_f = phase_noise.flicker_coefficient(h, flicker[None, :], F0)
    assert c_f == pytest.approx((b + a / 2) ** 2 * k0 / (2 * OMEGA ** 2), rel=1e-9)

    # a sine alone has no mean and gives no flicker upconversion
    pure = phase_noise.flicker_coefficient(a * np.sin(2 * np.pi * PHASES),
                                           np.full((1, 64), k0), F0)
    assert pure == pytest.approx(0.0, abs=1e-12 * c_f)


def test_phase_noise_matches_the_method_by_hand():
    # Gamma_rms = 1, q_max = 1e-13 C, i_n^2 / df = 1e-22 A^2/Hz:
    # L(1 MHz) = 1e-22 / (2 1e-26 (2 pi 1e6)^2) = 1.26651e-10, -98.97 dBc/Hz
    gamma = np.sqrt(2) * np.sin(2 * np.pi * PHASES)
    c = phase_noise.white_coefficient(gamma / 1e-13, np.full((1, 64), 1e-22), F0)
    level = phase_noise.phase_noise(c, 0.0, F0, 1e6)
    assert level == pytest.approx(1.26651e-10, rel=1e-4)
    assert 10 * np.log10(level) == pytest.approx(-98.974, abs=0.01)
    assert phase_noise.phase_noise(c, 0.0, F0, 2e6) == pytest.approx(level / 4)


def test_flicker_corner_and_slope():
    c, c_f = 1e-17, 3e-11
    assert phase_noise.flicker_corner(c, c_f) == pytest.approx(3e6)
    at_corner = phase_noise.phase_noise(c, c_f, F0, 3e6)
    assert at_corner == pytest.approx(2 * phase_noise.phase_noise(c, 0.0, F0, 3e6))
    low = phase_noise.phase_noise(0.0, c_f, F0, 1e4)
    assert phase_noise.phase_noise(0.0, c_f, F0, 2e4) == pytest.approx(low / 8)


def test_period_jitter_integrates_the_spectrum():
    # sigma_T^2 = (1 / w0^2) integral 2 L(f) 4 sin^2(pi f T) df, summed on a
    # fine grid from 10 kHz, against the closed white term and the flicker integral
    c, c_f = 1e-17, 3e-11
    f = np.geomspace(1e4, 2e12, 2_000_001)
    spectrum = 2 * phase_noise.phase_noise(c, c_f, F0, f)
    integrand = spectrum * 4 * np.sin(np.pi * f / F0) ** 2 / OMEGA ** 2
    direct = np.trapezoid(integrand, f)
    tail = c / F0 - np.trapezoid(2 * F0 ** 2 * c / f ** 2 * 4 * np.sin(np.pi * f / F0) ** 2
                                 / OMEGA ** 2, f)
    jitter = phase_noise.period_jitter(c, c_f, F0, 1e4)
    assert jitter ** 2 == pytest.approx(direct + tail, rel=2e-3)
    assert jitter > np.sqrt(c / F0)


def test_effective_gamma_carries_the_modulation():
    gamma = np.sin(2 * np.pi * PHASES) + 0.5
    assert phase_noise.effective_gamma(gamma, np.full(64, 3.0)) == pytest.approx(
        (np.sqrt(0.5 + 0.25), 0.5))

    # alpha = (1 + sin) / 2: mean(Gamma alpha) = (0.5 + 0.5) / 2
    alpha = (1 + np.sin(2 * np.pi * PHASES)) / 2
    _, mean = phase_noise.effective_gamma(gamma, 7.0 * alpha ** 2)
    assert mean == pytest.approx(0.5)
    with pytest.raises(PhaseNoiseError):
        phase_noise.effective_gamma(gamma, np.zeros(64))
    with pytest.raises(PhaseNoiseError):
        phase_noise.effective_gamma(gamma[:-1], np.ones(64))


def test_bench_estimate_hand_value():
    # h = 2e12 rad/C on every node, W = 1e-22 A^2/Hz into n0 alone:
    # c = 1.40724e-17 s as in test_white_coefficient_hand_value, and the
    # flicker coefficients K = 4e-16 and 1e-16 A^2 on n1 and n0 give
    # c_f = h^2 (4e-16 + 1e-16) / (2 w0^2)
    phases = (np.arange(32) + 0.5) / 32
    h = np.full(32, 2e12)
    check = (np.array([0.1, 0.6]), np.full(2, 2e12))
    kicks = {"period": 1 / F0, "residual": 0.0, "supply": 3e-13,
             "phases": phases, "h": h,
             "checks": {"n1": check, "n2": check, "negative": check}}
    rows = jitter.BIAS_POINTS
    weights, scale = jitter.node_weights(phases, h)
    assert scale == 2e12 and np.all(weights == 1.0)
    noise = {"white":      {("m1", "n0"): np.full(rows, 1e-22)},
             "summed":     {"m1": np.full(rows, 1e-22)},
             "summed_low": {"m1": np.full(rows, 1e-22)},
             "flicker":    {("m2", "n1"): np.full(rows, 4e-16),
                            ("m2", "n0"): np.full(rows, 1e-16)}}
    figures = jitter.estimate(kicks, noise, scale)
    assert figures["jitter_c_nodes_fs"] == pytest.approx(1.40724e-2, rel=1e-4)
    assert figures["jitter_c_fs"] == pytest.approx(1.40724e-2, rel=1e-4)
    c_f = 4e24 * 5e-16 / (2 * OMEGA ** 2)
    assert figures["flicker_c_fs_hz"] == pytest.approx(c_f * 1e15, rel=1e-9)
    assert figures["flicker_corner_mhz"] == pytest.approx(c_f / 1.40724e-17 / 1e6, rel=1e-4)
    assert figures["gamma_rms"] == pytest.approx(2e12 * 1e-13)
    assert figures["isf_symmetry_pct"] == pytest.approx(0.0)
    level = F0 ** 2 * (1.40724e-17 / 1e12 + c_f / 1e18)
    assert figures["phase_noise_1mhz_dbc"] == pytest.approx(10 * np.log10(level), abs=1e-3)


def test_source_shares_in_both_orders():
    phases = (np.arange(32) + 0.5) / 32
    h = np.full(32, 2e12)
    rows = jitter.BIAS_POINTS
    store = {("n.xdco.xs1.xpi.nsg13_lv_pmos", "n0"): np.full(rows, 9e-22),
             ("n.xdco.xs2.xpi.nsg13_lv_pmos", "n1"): np.full(rows, 9e-22),
             ("n.xdco.xs3.xni.nsg13_lv_nmos", "n2"): np.full(rows, 4e-22)}
    found = jitter.shares(store, phases, h, flicker=True)
    assert found == pytest.approx({"xdco.xsN.xpi": 18 / 22 * 100, "xdco.xsN.xni": 4 / 22 * 100})
    summed = {"n.xdco.xs1.xpi.nsg13_lv_pmos": np.full(rows, 1e-22),
              "n.xen.xp1.nsg13_lv_pmos": np.full(rows, 3e-22)}
    assert jitter.shares(summed, phases, h, flicker=False) == pytest.approx(
        {"xdco.xsN.xpi": 25.0, "xen.xp1": 75.0})
    summed = {key: np.full(rows, 3e-22 if "xdco" in key else 1e-22) for key in summed}
    assert jitter.shares(summed, phases, h, flicker=False) == pytest.approx(
        {"xdco.xsN.xpi": 75.0, "xen.xp1": 25.0})


def test_held_density_matches_its_charge():
    # 30 uA held 20 ps a value: the charge over 2 ns has the variance
    # S tau / 2 = 2 (30e-6)^2 20e-12 2e-9 / 2 = 3.6e-29 C^2
    rng = np.random.default_rng(1)
    values = rng.normal(0.0, 30e-6, size=(20000, 100))
    charges = values.sum(axis=1) * 20e-12
    density = phase_noise.held_density(30e-6, 20e-12)
    assert density * 2e-9 / 2 == pytest.approx(3.6e-29)
    assert np.var(charges) == pytest.approx(3.6e-29, rel=0.05)
    with pytest.raises(PhaseNoiseError):
        phase_noise.held_density(30e-6, 0.0)


def test_garbled_densities_fail():
    with pytest.raises(PhaseNoiseError):
        phase_noise.white_coefficient(1e12, np.full(64, 1e-22), F0)
    with pytest.raises(PhaseNoiseError):
        phase_noise.white_coefficient(1e12, np.full((1, 64), -1e-22), F0)
    broken = np.full((1, 64), 1e-22)
    broken[0, 3] = np.nan
    with pytest.raises(PhaseNoiseError):
        phase_noise.white_coefficient(1e12, broken, F0)
    with pytest.raises(PhaseNoiseError):
        phase_noise.flicker_coefficient(np.ones(63), np.ones((1, 64)), F0)
    with pytest.raises(PhaseNoiseError):
        phase_noise.phase_noise(1e-17, 0.0, F0, 0.0)
    with pytest.raises(PhaseNoiseError):
        phase_noise.period_jitter(1e-17, 1e-11, F0, 0.0)
    with pytest.raises(PhaseNoiseError):
        phase_noise.flicker_corner(0.0, 1e-11)


# ----------------------------------------------------------------------------
# Noise output
# ----------------------------------------------------------------------------

def test_noise_generators_by_kind():
    names, values = noise_raw.read_ascii_raw(CASES / "noise_point.txt")
    assert values.shape == (2, 10)
    stage = "n.xdco.xs1.xni.nsg13_lv_nmos"

    # amplitudes 3 and 1 pV per root Hz white, 20 and 5 flicker at 1 MHz
    low, total = noise_raw.generators(names, noise_raw.at_frequency(names, values, 1e6))
    assert low[(stage, "white")] == pytest.approx(9e-24 + 1e-24)
    assert low[(stage, "flicker")] == pytest.approx(4e-22 + 2.5e-23)
    assert sum(low.values()) == pytest.approx(total)

    high, total = noise_raw.generators(names, noise_raw.at_frequency(names, values, 6e8))
    assert high[(stage, "flicker")] == pytest.approx(4.25e-22 / 600)
    assert sum(high.values()) == pytest.approx(total)
    with pytest.raises(NoiseError):
        noise_raw.at_frequency(names, values, 1e7)


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_no_total.txt", "missing.txt"])
def test_garbled_noise_output_fails(case):
    with pytest.raises(NoiseError):
        names, values = noise_raw.read_ascii_raw(CASES / case)
        noise_raw.generators(names, values[0])


# ----------------------------------------------------------------------------
# Noise budget and its plot
# ----------------------------------------------------------------------------

def test_committed_plants_serve_every_corner():
    for name in ("tt", "ss", "ff"):
        assert jitter.corner_plant(name).corner == name


def test_missing_or_wrong_plant_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter, "PLANTS", tmp_path)
    with pytest.raises(jitter.BudgetError):
        jitter.corner_plant("tt")
    record = json.loads((ROOT / "tests/cases/plant_ss.json").read_text())
    (tmp_path / "plant_tt.json").write_text(json.dumps(record))
    with pytest.raises(jitter.BudgetError):
        jitter.corner_plant("tt")
    (tmp_path / "plant_tt.json").write_text("{\"corner\": \"tt\"")
    with pytest.raises(jitter.BudgetError):
        jitter.corner_plant("tt")


def plot_script():
    spec = importlib.util.spec_from_file_location(
        "plot_phase_noise", ROOT / "doc/plots/plot_phase_noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plot_draws_a_budget_and_fails_without_one(tmp_path):
    from model import noise
    from model.plant import Parameters
    plant = Parameters.load(ROOT / "tests/cases/plant_tt.json")
    codes = [int(code) for code in np.tile([23] * 10 + [24] * 9, 16)]
    inputs = {"run": "jitter bench at tt", "parameters": plant.as_dict(),
              "ring_frequency": 0.6e9, "ring_c": 1.9e-17, "ring_flicker_corner": 5.9e6,
              "n": 5, "band": 5, "fine": 23, "ki": 122, "kp": 61, "codes": codes,
              "reference_dbc": -150.0, "low": 10e3, "high": 50e6}
    _, figures = noise.budget(plant, 1.9e-17, 5.9e6, 5, 5, 23, 122, 61, codes)
    noise.save_budget(tmp_path, inputs, figures)

    script = plot_script()
    image = tmp_path / "phase_noise.png"
    script.main([str(tmp_path), "--image", str(image)])
    assert image.stat().st_size > 10_000

    with pytest.raises(noise.NoiseError):
        script.main([str(tmp_path / "missing"), "--image", str(tmp_path / "other.png")])
    (tmp_path / noise.BUDGET_FILE).write_text("garbled")
    with pytest.raises(noise.NoiseError):
        script.main([str(tmp_path), "--image", str(tmp_path / "other.png")])
    assert not (tmp_path / "other.png").exists()


def test_locked_loop_record_agrees_with_the_ring_edges(tmp_path, monkeypatch):
    # the period jitter from the codes and from the model's own ring edges
    # differ only in the cycles where the code changes
    from model import noise
    monkeypatch.setattr(jitter, "RECORD", 256)
    plant = jitter.corner_plant("tt")
    settings = jitter.locked_loop(plant, tmp_path)
    assert settings["quiet"] and len(settings["codes"]) == 256
    from_codes = noise.dither_period_jitter(plant, settings["band"], settings["codes"])
    assert from_codes > 1e-12
    assert from_codes == pytest.approx(settings["dither_jitter_s"], rel=0.05)


# ----------------------------------------------------------------------------
# Band pick
# ----------------------------------------------------------------------------

# band middles of the committed dco table at tt, in Hz
MIDDLES = np.array([0.27719, 0.30550, 0.34026, 0.38391, 0.44026, 0.51610, 0.62344,
                    0.78689]) * 1e9


def counted(middles):
    calls = []

    def middle(band):
        calls.append(band)
        return float(middles[band])
    return middle, calls


@pytest.mark.parametrize("target", np.geomspace(0.2e9, 0.8e9, 61))
def test_bisection_picks_the_nearest_middle(target):
    middle, calls = counted(MIDDLES)
    band, read = jitter.nearest_middle(middle, target)
    assert band == int(np.argmin(np.abs(np.log(MIDDLES / target))))
    assert len(calls) == len(set(calls)) <= 4
    assert read == {index: MIDDLES[index] for index in calls}


def test_bisection_takes_the_nearer_of_two_bands_either_way():
    # 0.6 GHz lies between bands 5 and 6; moving the target to either side
    # of their geometric mean moves the pick
    split = np.sqrt(MIDDLES[5] * MIDDLES[6])
    assert jitter.nearest_middle(counted(MIDDLES)[0], split * 0.999)[0] == 5
    assert jitter.nearest_middle(counted(MIDDLES)[0], split * 1.001)[0] == 6
    assert jitter.nearest_middle(counted(MIDDLES)[0], 0.6e9)[0] == 6


def test_bisection_fails_on_middles_that_do_not_rise():
    # for 0.6 GHz the bisection reads bands 4, 6 and 5
    middles = MIDDLES.copy()
    middles[5] = middles[4]
    with pytest.raises(jitter.tuning.TuningError):
        jitter.nearest_middle(counted(middles)[0], 0.6e9)
