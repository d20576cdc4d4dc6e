# ----------------------------------------------------------------------------
# test_wave.py   known answers for the shared waveform measurements
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import wave  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(path, text):
    path.write_text(text)
    return path


def trapezoid(period, high, edge, cycles, step):
    """Clock from 0 to 1 V with linear edges, rising first at one edge time."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time, period)
    value = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0.0, 1.0)
    return time, value


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_load_reads_ngspice_wrdata():
    # Pulse 0 to 1 V, 1 ns delay, 0.1 ns edges, 0.6 ns wide, 2.2 ns period
    waves = wave.load(CASES / "wave_pulse_rc.txt")
    assert sorted(waves) == ["time", "v(a)", "v(b)"]
    assert waves["time"][0] == 0.0
    rises = wave.crossings(waves["time"], waves["v(a)"], 0.5, "rise")
    falls = wave.crossings(waves["time"], waves["v(a)"], 0.5, "fall")
    assert rises == pytest.approx([1.05e-9, 3.25e-9], abs=1e-13)
    assert falls == pytest.approx([1.75e-9, 3.95e-9], abs=1e-13)


def test_load_lowers_names(tmp_path):
    path = write(tmp_path / "w.txt", "time V(Out)\n0 0\n1e-9 1\n")
    assert list(wave.load(path)) == ["time", "v(out)"]


@pytest.mark.parametrize("text", [
    "",
    "0 0\n1e-9 1\n",
    "t v(a)\n0 0\n1e-9 1\n",
    "time v(a)\n0 0\n",
    "time v(a)\n0 0\n1e-9\n",
    "time v(a)\n0 0 1\n1e-9 1 1\n",
    "time v(a)\n0 0\n1e-9 nan\n",
    "time v(a)\n0 0\n1e-9 x\n",
    "time v(a)\n2e-9 0\n1e-9 1\n",
])
def test_load_refuses_bad_files(tmp_path, text):
    with pytest.raises(wave.WaveError):
        wave.load(write(tmp_path / "w.txt", text))


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        wave.load(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_of_a_sine():
    frequency = 0.5e9
    time = np.linspace(0.25e-9, 10.25e-9, 20001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * frequency * time)
    rises = wave.crossings(time, value, 0.6, "rise")
    falls = wave.crossings(time, value, 0.6, "fall")
    assert rises == pytest.approx(np.arange(1, 6) * 2e-9, abs=1e-14)
    assert falls == pytest.approx(np.arange(0, 5) * 2e-9 + 1e-9, abs=1e-14)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert wave.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert wave.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_level_moves_the_edge():
    time, value = trapezoid(2e-9, 0.8e-9, 0.2e-9, 3, 1e-12)
    low = wave.crossings(time, value, 0.25, "rise")
    high = wave.crossings(time, value, 0.75, "rise")
    assert high - low == pytest.approx(np.full(3, 0.1e-9), abs=1e-14)


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0], [0], "rise"),
])
def test_crossings_refuse_bad_input(time, value, edge):
    with pytest.raises(wave.WaveError):
        wave.crossings(time, value, 0.5, edge)


def test_first_after_pairs_each_start_with_the_next_event():
    starts, events = wave.first_after([1.0, 4.0, 6.0], [0.5, 2.5, 4.0, 4.7, 9.0])
    assert starts == pytest.approx([1.0, 4.0, 6.0])
    assert events == pytest.approx([2.5, 4.7, 9.0])


def test_first_after_drops_a_start_with_no_later_event():
    starts, events = wave.first_after([1.0, 3.0, 5.0], [2.0, 4.0])
    assert starts == pytest.approx([1.0, 3.0])
    assert events == pytest.approx([2.0, 4.0])


def test_first_after_keeps_the_direction_of_time():
    # A rising output 30 and 70 ps after its inputs, never the edge before
    source = np.array([1e-9, 3e-9, 5e-9])
    output = source + np.array([30e-12, 70e-12, 30e-12])
    starts, ends = wave.first_after(source, output)
    assert ends - starts == pytest.approx([30e-12, 70e-12, 30e-12], abs=1e-18)
    starts, ends = wave.first_after(output, source)
    assert ends - starts == pytest.approx([2e-9 - 30e-12, 2e-9 - 70e-12], abs=1e-18)


@pytest.mark.parametrize("starts, events", [
    ([1.0, 2.0], [3.0, np.nan]),
    ([1.0, np.inf], [3.0, 4.0]),
    ([1.0, 2.0], [4.0, 3.0]),
    ([[1.0, 2.0]], [3.0, 4.0]),
])
def test_first_after_refuses_bad_input(starts, events):
    with pytest.raises(wave.WaveError):
        wave.first_after(starts, events)


def test_periods():
    assert wave.periods([1.0, 3.0, 6.0]) == pytest.approx([2.0, 3.0])
    with pytest.raises(wave.WaveError):
        wave.periods([1.0])


def test_pulses_keep_high_and_low_apart():
    time, value = trapezoid(2e-9, 0.6e-9, 0.1e-9, 4, 1e-12)
    high, low = wave.pulses(time, value, 0.5)
    assert high == pytest.approx(np.full(4, 0.6e-9), abs=1e-14)
    assert low == pytest.approx(np.full(3, 1.4e-9), abs=1e-14)

    high, low = wave.pulses(time, 1.0 - value, 0.5)
    assert high == pytest.approx(np.full(3, 1.4e-9), abs=1e-14)
    assert low == pytest.approx(np.full(4, 0.6e-9), abs=1e-14)


def test_pulses_refuse_a_flat_signal():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(wave.WaveError):
        wave.pulses(time, np.zeros_like(time), 0.5)


def test_pulses_drop_partial_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([1.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    high, low = wave.pulses(time, value, 0.5)
    assert high == pytest.approx([2.0])
    assert low == pytest.approx([2.0])


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def test_cycles_between_interpolates():
    edges = np.arange(0, 11) * 2e-9
    assert wave.cycles_between(edges, 1e-9, 8e-9) == pytest.approx(3.5)


def test_frequency_error_sign_and_size():
    target = 0.5e9
    for ppm in (1000.0, -2500.0):
        edges = np.arange(0, 2001) / (target * (1 + ppm * 1e-6))
        found = wave.frequency_error_ppm(edges, 10e-9, 3.5e-6, target)
        assert found == pytest.approx(ppm, abs=0.01)


@pytest.mark.parametrize("edges, start, stop, target", [
    (np.arange(10) * 2e-9, -1e-9, 10e-9, 0.5e9),
    (np.arange(10) * 2e-9, 1e-9, 19e-9, 0.5e9),
    (np.arange(10) * 2e-9, 10e-9, 5e-9, 0.5e9),
    (np.arange(10) * 2e-9, 1e-9, 10e-9, 0.0),
    (np.array([0.0, 4e-9, 2e-9, 6e-9]), 1e-9, 5e-9, 0.5e9),
    (np.array([0.0]), 0.0, 0.0, 0.5e9),
])
def test_frequency_error_refuses_bad_window(edges, start, stop, target):
    with pytest.raises(wave.WaveError):
        wave.frequency_error_ppm(edges, start, stop, target)


# ----------------------------------------------------------------------------
# One copy of the library
# ----------------------------------------------------------------------------
# A bench that put benches/ itself on the path and imported lib.wave would
# load a second wave module, whose WaveError the other helpers do not catch.

LOCAL_IMPORT = re.compile(r"^[ \t]*(?:from|import)[ \t]+(?:lib|cosim)\b.*$", re.MULTILINE)


def local_imports(text):
    return [match.group(0).strip() for match in LOCAL_IMPORT.finditer(text)]


def test_local_import_pattern_sees_both_forms():
    text = "from lib.wave import load\nimport lib\nfrom benches.lib import wave\n"
    assert local_imports(text) == ["from lib.wave import load", "import lib"]
    assert local_imports("from library import x\n") == []


def test_every_bench_and_test_imports_the_library_as_benches_lib():
    files = sorted((ROOT / "benches").rglob("*.py")) + sorted((ROOT / "tests").glob("*.py"))
    assert files
    found = {str(path.relative_to(ROOT)): local_imports(path.read_text())
             for path in files}
    assert {path: lines for path, lines in found.items() if lines} == {}


WAVE_COPIES = """
import importlib, sys
sys.path.insert(0, sys.argv[1])
for name in sys.argv[2:]:
    importlib.import_module("benches." + name)
copies = sorted(name for name, module in list(sys.modules.items())
                if getattr(getattr(module, "WaveError", None), "__module__", "") == name)
print(" ".join(copies))
"""


def test_importing_every_bench_loads_one_wave_module():
    benches = sorted(path.stem for path in (ROOT / "benches").glob("*.py"))
    assert "dco" in benches and "mux" in benches
    result = subprocess.run([sys.executable, "-c", WAVE_COPIES, str(ROOT), *benches],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["benches.lib.wave"]
