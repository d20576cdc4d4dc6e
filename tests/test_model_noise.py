# ----------------------------------------------------------------------------
# test_model_noise.py   noise transfers, densities and jitter integration
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import closed_form, noise  # noqa: E402
from model.plant import Parameters  # noqa: E402

# A test value of the ring's white FM coefficient, 2 ps rms period jitter at
# 0.6 GHz. It is no result of the jitter bench.
TEST_RING_C = 2.4e-15

T_REF   = 10e-9
F_REF   = 1 / T_REF
GAIN    = 0.063      # first-order loop, 1 MHz
QUARTER = F_REF / 4  # z^-1 = -j


def first_order(gain=GAIN, n=5):
    """G = g z^-1 / (1 - z^-1), no pipeline and no proportional path."""
    return noise.Loop(k=1.0, ki=gain, kp=0.0, n=n, delay=0)


def tt_plant():
    return Parameters.load(ROOT / "tests/cases/plant_tt.json")


# ----------------------------------------------------------------------------
# White source through a unity loop
# ----------------------------------------------------------------------------

def test_unity_loop_passes_every_frequency():
    # K Ki = 1 gives T = z^-1, a loop of unit gain at every offset.
    loop = first_order(gain=1.0)
    frequencies = np.array([1e3, 1e6, 20e6, 50e6])
    assert noise.power_gain(noise.tdc_transfer(loop), frequencies) == pytest.approx(1.0)


def test_white_source_through_unity_loop_gives_its_own_integral():
    # Four bins of 100 ps in a 400 ps coarse step: the reading error is
    # 100 ps / sqrt(12) = 28.87 ps rms, all of it between 0 and 50 MHz.
    loop = first_order(gain=1.0)
    period = 2.4e-9
    taps = np.arange(1, 9) * 100e-12
    frequencies = np.geomspace(1.0, F_REF / 2, noise.POINTS)
    entry = noise.tdc_density(frequencies, taps, period)
    output = noise.power_gain(noise.tdc_transfer(loop), frequencies) * entry
    jitter = noise.jitter(frequencies, output, 1 / period)
    assert jitter == pytest.approx(28.8675e-12, rel=1e-4)

    # Half the band holds half the power.
    half = np.geomspace(1.0, F_REF / 4, noise.POINTS)
    output = noise.tdc_density(half, taps, period)
    assert noise.jitter(half, output, 1 / period) == pytest.approx(28.8675e-12 / np.sqrt(2),
                                                                   rel=1e-4)


def test_tdc_variance_weights_each_bin_by_its_width():
    # Bins of 100 and 300 ps: (100^3 + 300^3) / (12 * 400) ps^2.
    period = 2.4e-9
    variance = noise.tdc_variance([100e-12, 400e-12, 500e-12], period) * period ** 2
    assert variance == pytest.approx(28e6 / 4800 * 1e-24, rel=1e-9)


# ----------------------------------------------------------------------------
# Ring high-pass and TDC low-pass at known frequencies
# ----------------------------------------------------------------------------

def test_ring_is_high_passed():
    # At fref/4, |1 - z^-1|^2 = 2 and |1 - (1 - g) z^-1|^2 = 1 + (1 - g)^2, so
    # the output is f^2 c Tref^2 / (1 + (1 - g)^2) = 1.3312e-14 cycles^2/Hz.
    loop = first_order()
    entry = noise.ring_density([QUARTER], 1e-15, loop.f_out)
    output = noise.power_gain(noise.ring_transfer(loop), [QUARTER]) * entry
    assert entry[0] == pytest.approx(1.25e-14, rel=1e-9)
    assert output[0] == pytest.approx(1.33122e-14, rel=1e-4)

    # Deep inside the loop the ring's phase is held at f^2 c Tref^2 / g^2.
    entry = noise.ring_density([10e3], 1e-15, loop.f_out)
    output = noise.power_gain(noise.ring_transfer(loop), [10e3]) * entry
    assert output[0] == pytest.approx(2.5e-14 / GAIN ** 2, rel=1e-3)


def test_tdc_is_low_passed():
    # |T|^2 = g^2 / (1 + (1 - g)^2) = 0.0021135 at fref/4, and 1 deep inside.
    loop = first_order()
    gain = noise.power_gain(noise.tdc_transfer(loop), [10e3, QUARTER])
    assert gain[0] == pytest.approx(1.0, rel=1e-3)
    assert gain[1] == pytest.approx(0.0021135, rel=1e-4)


def test_reference_is_multiplied_by_n_inside_the_loop():
    loop = first_order(n=6)
    entry = noise.reference_density([10e3], -150.0)
    output = noise.power_gain(noise.reference_transfer(loop), [10e3]) * entry
    assert noise.dbc(entry)[0] == pytest.approx(-150.0)
    assert noise.dbc(output)[0] == pytest.approx(-150.0 + 20 * np.log10(6), abs=0.01)


def test_free_ring_follows_white_fm():
    # L(f) = f^2 c / f_offset^2: -92.2 dBc/Hz at 1 MHz for c 2.4e-15 s at 0.5 GHz.
    density = noise.ring_density([1e6], TEST_RING_C, 0.5e9)
    assert noise.dbc(density)[0] == pytest.approx(-92.218, abs=0.01)
    flicker = noise.ring_density([1e6], TEST_RING_C, 0.5e9, flicker_corner=1e6)
    assert noise.dbc(flicker)[0] - noise.dbc(density)[0] == pytest.approx(3.0103, abs=0.001)


def test_ring_period_jitter():
    assert noise.ring_period_jitter(TEST_RING_C, 0.6e9) == pytest.approx(2.0e-12)


def test_reference_edge_jitter():
    # -150 dBc/Hz from 10 kHz to 50 MHz: sqrt(2e-15 * 49.99e6) / (2 pi) cycles.
    assert noise.reference_edge_jitter() == pytest.approx(0.50317e-12, rel=1e-4)


# ----------------------------------------------------------------------------
# The transfers' loop is the closed form's
# ----------------------------------------------------------------------------
# test_model_step.py fits the closed form to the controller's own step
# response in the model; these tie each noise transfer to that closed form.

K, KI, KP = 0.0166, 126 * closed_form.GAIN_UNIT, 63 * closed_form.GAIN_UNIT


def tt_loop():
    return noise.Loop(k=K, ki=KI, kp=KP, n=5)


def test_ring_step_matches_the_closed_form_code():
    # A frequency step s of the ring moves its phase by s + K C each cycle,
    # C being the closed form's code answer to that step. The integrator then
    # holds the phase s / (K Ki) ahead, as a type 1 loop does.
    size, cycles = 0.06, 300
    code = closed_form.code_step(K, KI, KP, closed_form.PIPELINE, size, cycles)
    expected = np.cumsum(size + K * code)
    ramp = size * np.arange(1, cycles + 1)
    numerator, denominator = noise.ring_transfer(tt_loop())
    assert signal.lfilter(numerator, denominator, ramp) == pytest.approx(expected, abs=1e-12)
    assert expected[-1] == pytest.approx(size / (K * KI), rel=1e-6)


def test_tdc_step_matches_the_closed_form_code():
    # A lasting reading error s reaches the error once, as a step of s in
    # the measured ratio alone; the ring then moves by K C a cycle, to -s.
    size, cycles = 0.05, 300
    impulse = np.zeros(cycles)
    impulse[0] = size
    numerator, denominator = closed_form.disturbance_to_code(K, KI, KP, closed_form.PIPELINE)
    expected = np.cumsum(K * signal.lfilter(numerator, denominator, impulse))
    numerator, denominator = noise.tdc_transfer(tt_loop())
    step = np.full(cycles, size)
    assert signal.lfilter(numerator, denominator, step) == pytest.approx(expected, abs=1e-12)
    assert expected[-1] == pytest.approx(-size, rel=1e-6)


# ----------------------------------------------------------------------------
# By source at a locked code
# ----------------------------------------------------------------------------

def test_by_source_on_the_tt_plant():
    result = noise.by_source(tt_plant(), TEST_RING_C, 5, 5, 23, 126, 63,
                             dither_jitter_s=3.2e-12, dither_lsb=1)
    assert set(result.sources) == {"ring", "tdc", "reference", "dither"}
    assert (result.low, result.high) == (10e3, 50e6)
    total = result.total
    random = [result.sources[name].jitter_s for name in noise.RANDOM]
    assert total.jitter_s == pytest.approx(np.sqrt(np.sum(np.square(random))), rel=1e-9)
    assert not result.sources["dither"].random
    assert result.ring_period_jitter_s == pytest.approx(np.sqrt(TEST_RING_C * 2e-9))


def test_dither_code_from_its_period_jitter():
    # One LSB moves the period by Kdco / f^2 = 1.66 MHz / (0.5 GHz)^2 = 6.64 ps.
    assert noise.dither_code_rms(3.32e-12, tt_loop()) == pytest.approx(0.5, rel=1e-9)


def test_dither_lines_of_a_square_code():
    # Codes 4 high, 4 low: the phase is a triangle of K/2 a step, whose
    # samples deviate by 0.5, 0, -0.5, -1, -0.5, 0, 0.5 and 1 times K from
    # their mean, so its rms is sqrt(3/8) K cycles with its largest line at
    # fref/8 and none at an even harmonic.
    loop = tt_loop()
    codes = np.tile([24, 24, 24, 24, 23, 23, 23, 23], 128)
    lines = noise.dither_lines(codes, loop, low=1e3)
    assert lines.jitter_s == pytest.approx(np.sqrt(3 / 8) * K / loop.f_out, rel=1e-9)
    assert lines.frequencies[np.argmax(lines.power)] == pytest.approx(F_REF / 8)
    even = np.isclose(lines.frequencies, F_REF / 4)
    assert lines.power[even] == pytest.approx(0.0, abs=1e-20)


def test_dither_lines_in_either_order_and_inside_the_limits():
    loop = tt_loop()
    codes = np.tile([24, 24, 24, 24, 23, 23, 23, 23], 128)
    forward = noise.dither_lines(codes, loop, low=10e6, high=20e6)
    backward = noise.dither_lines(codes, loop, low=20e6, high=10e6)
    assert forward.jitter_s == backward.jitter_s
    assert np.all((forward.frequencies >= 10e6) & (forward.frequencies <= 20e6))
    every = noise.dither_lines(codes, loop)
    assert 0 < forward.jitter_s < every.jitter_s


def test_limits_in_either_order():
    assert noise.limits(1e6, 1e4) == (1e4, 1e6)
    assert noise.limits(1e4, 1e6) == (1e4, 1e6)
    forward = noise.by_source(tt_plant(), TEST_RING_C, 5, 5, 23, 126, 63, low=10e3, high=50e6)
    backward = noise.by_source(tt_plant(), TEST_RING_C, 5, 5, 23, 126, 63, low=50e6, high=10e3)
    for name in noise.RANDOM:
        assert backward.sources[name].jitter_s == forward.sources[name].jitter_s
    narrow = noise.by_source(tt_plant(), TEST_RING_C, 5, 5, 23, 126, 63, low=1e6, high=10e6)
    assert narrow.sources["ring"].jitter_s < forward.sources["ring"].jitter_s


def test_missing_ring_leaves_ring_and_total_out():
    result = noise.by_source(tt_plant(), None, 5, 5, 23, 126, 63)
    assert "ring" not in result.sources
    assert result.total is None
    assert result.ring_period_jitter_s is None


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    {"ring_c": "fast"},
    {"ring_c": -1e-15},
    {"ring_c": float("nan")},
    {"ring_flicker_corner": -1.0},
    {"reference_dbc": "quiet"},
    {"reference_dbc": float("inf")},
    {"dither_jitter_s": -1e-12},
    {"low": 10e3, "high": 10e3},
    {"low": 0.0},
    {"high": 80e6},
    {"band": 9},
    {"fine": 64},
])
def test_garbled_inputs_fail(arguments):
    values = {"ring_c": TEST_RING_C, "n": 5, "band": 5, "fine": 23, "ki": 126, "kp": 63}
    values.update(arguments)
    with pytest.raises(noise.NoiseError):
        noise.by_source(tt_plant(), **values)


def test_short_or_garbled_code_record_fails():
    with pytest.raises(noise.NoiseError):
        noise.dither_lines([23, 24] * 16, tt_loop())
    with pytest.raises(noise.NoiseError):
        noise.dither_lines([23.0] * 63 + [float("nan")], tt_loop())


def test_unstable_loop_fails():
    with pytest.raises(closed_form.LoopError):
        noise.Loop(k=0.02, ki=300.0, kp=0.0, n=5)


def test_garbled_spectra_fail():
    frequencies = np.geomspace(1e4, 5e7, 10)
    with pytest.raises(noise.NoiseError):
        noise.jitter(frequencies, np.ones(9), 5e8)
    with pytest.raises(noise.NoiseError):
        noise.jitter(frequencies[::-1], np.ones(10), 5e8)
    with pytest.raises(noise.NoiseError):
        noise.jitter(frequencies, -np.ones(10), 5e8)
    with pytest.raises(noise.NoiseError):
        noise.tdc_variance([300e-12, 200e-12], 2e-9)
    with pytest.raises(noise.NoiseError):
        noise.tdc_variance([], 2e-9)


# ----------------------------------------------------------------------------
# Model bench figures
# ----------------------------------------------------------------------------

def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


def test_bench_prints_the_worst_over_n_in_both_orders(capsys):
    from benches import model as bench
    plant = tt_plant()
    settings = [{"n": 4, "band": 3, "fine": 48, "ki": 192, "kp": 96},
                {"n": 6, "band": 6, "fine": 23, "ki": 40, "kp": 20}]
    expected = {}
    for name in ("tdc", "reference"):
        values = [noise.by_source(plant, None, case["n"], case["band"], case["fine"],
                                  case["ki"], case["kp"]).sources[name].jitter_s * 1e12
                  for case in settings]
        assert values[0] != pytest.approx(values[1], rel=1e-3)
        expected[f"{name}_jitter_ps"] = max(values)
    for order in (settings, settings[::-1]):
        bench.print_noise_figures(plant, order)
        figures = printed(capsys.readouterr().out)
        assert figures == pytest.approx(expected, abs=1e-4)
        assert "ring_jitter_ps" not in figures


def test_bench_prints_no_noise_figure_for_an_unstable_loop(capsys):
    from benches import model as bench
    settings = [{"n": 5, "band": 5, "fine": 23, "ki": 1023, "kp": 1023}]
    bench.print_noise_figures(tt_plant(), settings)
    assert printed(capsys.readouterr().out) == {}


# ----------------------------------------------------------------------------
# Jitter bench's budget
# ----------------------------------------------------------------------------

def test_white_ring_through_a_first_order_loop_has_its_closed_form():
    # The ring's increments are white with variance f^2 c Tref, and the loop
    # leaves them in a first-order filter of pole a = 1 - g, so the output
    # phase variance over the whole band is f^2 c Tref / (1 - a^2), and the
    # jitter is sqrt(c Tref / (1 - a^2)) = 14.024 ps.
    loop = first_order()
    frequencies = np.geomspace(1.0, F_REF / 2, noise.POINTS)
    entry = noise.ring_density(frequencies, TEST_RING_C, loop.f_out)
    output = noise.power_gain(noise.ring_transfer(loop), frequencies) * entry
    pole = 1 - GAIN
    expected = np.sqrt(TEST_RING_C * T_REF / (1 - pole ** 2))
    assert expected == pytest.approx(14.024e-12, rel=1e-4)
    assert noise.jitter(frequencies, output, loop.f_out) == pytest.approx(expected, rel=1e-3)

    # a quarter of c halves the jitter
    quarter = noise.ring_density(frequencies, TEST_RING_C / 4, loop.f_out)
    output = noise.power_gain(noise.ring_transfer(loop), frequencies) * quarter
    assert noise.jitter(frequencies, output, loop.f_out) == pytest.approx(expected / 2,
                                                                         rel=1e-3)


def linear_plant(step=1e-12):
    """A plant whose period falls by STEP for each fine LSB in every band."""
    values = tt_plant().as_dict()
    values["period0"] = [2.1e-9] * 8
    values["period63"] = [2.1e-9 - 63 * step] * 8
    values["bit_period"] = [2.0 ** bit for bit in range(6)]
    return Parameters(values)


def test_dither_period_jitter_of_known_codes():
    # 1 ps a code: codes 30 and 31 in equal shares spread the period by
    # 0.5 ps rms, and a quarter of the cycles at 32 against 30 by
    # 2 sqrt(3 / 16) = 0.866 ps rms
    plant = linear_plant()
    halves = np.tile([30, 31], 64)
    assert noise.dither_period_jitter(plant, 2, halves) == pytest.approx(0.5e-12, rel=1e-9)
    quarter = np.tile([30, 30, 32, 30], 32)
    assert noise.dither_period_jitter(plant, 2, quarter) == pytest.approx(
        2 * np.sqrt(3 / 16) * 1e-12, rel=1e-9)
    assert noise.dither_period_jitter(plant, 2, np.full(64, 30)) == 0.0


def test_dither_period_jitter_of_the_tt_plant():
    # one LSB at (5, 23) is 1 / (f(24)) - 1 / f(23), about 6.6 ps at 0.5 GHz
    plant = tt_plant()
    step = plant.period(5, 23) - plant.period(5, 24)
    assert 5e-12 < step < 8e-12
    codes = np.tile([23] * 10 + [24] * 10, 8)
    assert noise.dither_period_jitter(plant, 5, codes) == pytest.approx(step / 2, rel=1e-9)


@pytest.mark.parametrize("codes", [
    [23, 24] * 16,
    [23.5, 24] * 32,
    [23, 64] * 32,
    [-1, 23] * 32,
    [23.0] * 63 + [float("nan")],
])
def test_garbled_code_record_gives_no_period_jitter(codes):
    with pytest.raises(noise.NoiseError):
        noise.dither_period_jitter(tt_plant(), 5, codes)


def test_band_out_of_range_gives_no_period_jitter():
    with pytest.raises(noise.NoiseError):
        noise.dither_period_jitter(tt_plant(), 8, [23, 24] * 32)


def test_budget_total_is_the_root_sum_of_squares():
    codes = np.tile([23] * 10 + [24] * 9, 16)
    result, figures = noise.budget(tt_plant(), TEST_RING_C, 5.9e6, 5, 5, 23, 122, 61, codes)
    parts = [figures[f"loop_{name}_jitter_ps"] for name in noise.RANDOM]
    assert figures["loop_total_jitter_ps"] == pytest.approx(np.sqrt(np.sum(np.square(parts))),
                                                            rel=1e-9)
    assert len(set(parts)) == 3 and figures["loop_total_jitter_ps"] > max(parts)
    assert figures["loop_ring_jitter_ps"] == pytest.approx(
        result.sources["ring"].jitter_s * 1e12)
    assert figures["dither_period_jitter_ps"] == pytest.approx(
        noise.dither_period_jitter(tt_plant(), 5, codes) * 1e12)
    assert figures["dither_lines_jitter_ps"] == pytest.approx(result.dither.jitter_s * 1e12)
    assert figures["dither_lsb"] == 1

    # a flicker corner adds to the ring alone
    _, white = noise.budget(tt_plant(), TEST_RING_C, 0.0, 5, 5, 23, 122, 61, codes)
    assert white["loop_ring_jitter_ps"] < figures["loop_ring_jitter_ps"]
    assert white["loop_tdc_jitter_ps"] == figures["loop_tdc_jitter_ps"]


# ----------------------------------------------------------------------------
# Budget file
# ----------------------------------------------------------------------------

def budget_inputs():
    return {"run": "jitter bench at tt", "parameters": tt_plant().as_dict(),
            "ring_frequency": 0.6e9, "ring_c": TEST_RING_C, "ring_flicker_corner": 5.9e6,
            "n": 5, "band": 5, "fine": 23, "ki": 122, "kp": 61,
            "codes": [int(code) for code in np.tile([23] * 10 + [24] * 9, 16)],
            "reference_dbc": -150.0, "low": 10e3, "high": 50e6}


def saved_budget(folder):
    inputs = budget_inputs()
    _, figures = noise.budget_of(inputs)
    noise.save_budget(folder, inputs, figures)
    return figures


def test_budget_file_reads_back(tmp_path):
    figures = saved_budget(tmp_path)
    inputs, result, again = noise.load_budget(tmp_path)
    assert again == figures
    assert inputs["run"] == "jitter bench at tt" and inputs["parameters"].corner == "tt"
    assert result.total.jitter_s * 1e12 == pytest.approx(figures["loop_total_jitter_ps"])


def edit_budget(folder, change):
    path = folder / noise.BUDGET_FILE
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("change", [
    lambda record: record.pop("codes"),
    lambda record: record.pop("figures"),
    lambda record: record["figures"].pop("loop_tdc_jitter_ps"),
    lambda record: record["figures"].update(loop_total_jitter_ps=2.0),
    lambda record: record["figures"].update(dither_period_jitter_ps="small"),
    lambda record: record.update(ring_c=2 * TEST_RING_C),
    lambda record: record.update(ring_c="fast"),
    lambda record: record.update(band="5"),
    lambda record: record.update(fine=23.5),
    lambda record: record.update(codes=[23, 24]),
    lambda record: record.update(codes="23 24"),
    lambda record: record["parameters"].pop("tap_s"),
    lambda record: record.update(parameters=[1, 2]),
    lambda record: record.update(high=80e6),
    lambda record: record.update(ring_frequency=-0.6e9),
    lambda record: record.update(run=""),
])
def test_garbled_budget_file_fails(tmp_path, change):
    saved_budget(tmp_path)
    edit_budget(tmp_path, change)
    with pytest.raises(noise.NoiseError):
        noise.load_budget(tmp_path)


def test_missing_or_unreadable_budget_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.load_budget(tmp_path)
    (tmp_path / noise.BUDGET_FILE).write_text("{\"run\": ")
    with pytest.raises(noise.NoiseError):
        noise.load_budget(tmp_path)
    (tmp_path / noise.BUDGET_FILE).write_text("[]")
    with pytest.raises(noise.NoiseError):
        noise.load_budget(tmp_path)
    with pytest.raises(noise.NoiseError):
        noise.save_budget(tmp_path, {"run": "jitter bench at tt"}, {})
