# ----------------------------------------------------------------------------
# loop_behavioural.py   controller closed around a behavioural ring and TDC
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cosim.build import build                                   # noqa: E402
from lib.wave import WaveError, crossings, frequency_error_ppm, load  # noqa: E402

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "benches"
CASES  = ROOT / "tests" / "cases"
TUNING = CASES / "behavioural_tuning.csv"
TAPS   = CASES / "behavioural_taps.csv"

REF_HZ       = 100e6
N_DIV        = 5
KP           = 2.0        # LSB per cycle, (Kp + Ki) x 5 % of N stays under 3 LSB
BANDWIDTH_HZ = 1e6
START_PS     = 737.0      # ring start after dco_en, an arbitrary phase
SETTLE_PS    = 2000.0     # TDC outputs after the reference edge
OFFSET       = 32         # preset fine code from the locked code
WINDOW       = 32         # reference cycles of the settled error
VDD          = {"tt": 1.2, "ss": 1.14, "ff": 1.26}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_tuning(path):
    """Band to (frequency at fine code 0 in Hz, relative step per fine LSB)."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    table = {int(row["band"]): (float(row["f_fine0_ghz"]) * 1e9, float(row["fine_step"]))
             for row in rows}
    if sorted(table) != list(range(8)):
        raise ValueError(f"{path}: needs bands 0 to 7")
    return table


def read_taps(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    taps = [float(row["delay_ps"]) for row in sorted(rows, key=lambda r: int(r["tap"]))]
    if len(taps) != 8 or any(b <= a for a, b in zip(taps, taps[1:])):
        raise ValueError(f"{path}: needs eight increasing tap delays")
    return taps


def frequency(table, band, fine):
    start, step = table[band]
    return start * (1.0 + step * fine)


def locked_code(table, band, target):
    start, step = table[band]
    return (target / start - 1.0) / step


def start_codes(table, target):
    """Band whose locked code is nearest mid range, locked and preset codes."""
    band = min(range(8), key=lambda b: abs(locked_code(table, b, target) - 31.5))
    locked = locked_code(table, band, target)
    if not 0 <= locked <= 63:
        raise ValueError(f"no band reaches {target / 1e9:.3f} GHz")
    preset = round(locked) + (OFFSET if locked < 31.5 else -OFFSET)
    return band, locked, min(max(preset, 0), 63)


def gains(table, band):
    """Ki from the loop gain per cycle, g (1 + Kp K) / K, with K = Kdco Tref."""
    start, step = table[band]
    slope = start * step / REF_HZ
    loop_gain = 2 * math.pi * BANDWIDTH_HZ / REF_HZ
    return loop_gain * (1 + KP * slope) / slope, KP


def lut(taps, coarse_ps):
    """Middle of each code's residue bin in 1/256 of a coarse step.

    Code 8 (every tap passed) takes half a tap spacing beyond the last tap.
    """
    edges = [0.0] + list(taps)
    middles = [(a + b) / 2 for a, b in zip(edges, edges[1:])]
    middles.append(taps[-1] + (taps[-1] - taps[-2]) / 2)
    return [min(1023, round(256 * middle / coarse_ps)) for middle in middles]


# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------

def model_table(table, taps):
    """ring_model_table.vh, the tuning table and taps as Verilog functions."""
    lines = ["function real period_ps(input [2:0] band, input [5:0] fine);",
             "    case (band)"]
    for band in range(8):
        start, step = table[band]
        lines.append(f"        3'd{band}: period_ps = "
                     f"1.0e12 / ({start:.6e} * (1.0 + {step} * fine));")
    lines += ["        default: period_ps = 1.0e3;", "    endcase", "endfunction", "",
              "function real tap_ps(input integer k);", "    case (k)"]
    for k, delay in enumerate(taps):
        lines.append(f"        {k}: tap_ps = {delay:.3f};")
    lines += ["        default: tap_ps = 1.0e9;", "    endcase", "endfunction", "",
              f"localparam real START_PS  = {START_PS};",
              f"localparam real SETTLE_PS = {SETTLE_PS};", ""]
    return "\n".join(lines)


def build_model(folder, table, taps):
    """Compile ring_model.v with vlnggen into FOLDER/ring_model.so."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RuntimeError("ngspice is not on the path")
    script = Path(ngspice).resolve().parents[1] / "share" / "ngspice" / "scripts" / "vlnggen"
    shutil.copy(BENCH / "cosim" / "ring_model.v", folder / "ring_model.v")
    (folder / "ring_model_table.vh").write_text(model_table(table, taps))
    log = folder / "ring_model.log"
    with open(log, "w") as out:
        subprocess.run([ngspice, "--", str(script), "--timing", "-Wno-fatal",
                        "ring_model.v"], cwd=folder, stdin=subprocess.DEVNULL,
                       stdout=out, stderr=subprocess.STDOUT)
    if not (folder / "ring_model.so").is_file():
        raise RuntimeError(f"vlnggen failed, see {log}")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def settled_error_ppm(time, ref, ring, n_div, vdd, window=WINDOW):
    """Mean ring frequency over the last WINDOW reference cycles against N fref."""
    ref_edges  = crossings(time, ref, vdd / 2, "rise")
    ring_edges = crossings(time, ring, vdd / 2, "rise")
    if len(ring_edges) < 2 or len(ref_edges) < 2:
        raise WaveError("the ring or the reference has fewer than two edges")

    # A last reference edge within two ring periods of the record's end may
    # have no ring edge after it, so the window then ends one cycle earlier.
    period = np.median(np.diff(ring_edges))
    if ring_edges[-1] < ref_edges[-1] <= ring_edges[-1] + 2 * period:
        ref_edges = ref_edges[:-1]
    if len(ref_edges) < window + 1:
        raise WaveError(f"{len(ref_edges)} reference edges, {window + 1} needed")
    start, stop = ref_edges[-window - 1], ref_edges[-1]
    target = n_div * window / (stop - start)
    return frequency_error_ppm(ring_edges, start, stop, target)


def lock_flag_held(time, lock, vdd):
    """1 when lock rose and never fell after its first rise, else 0."""
    rises = crossings(time, lock, vdd / 2, "rise")
    falls = crossings(time, lock, vdd / 2, "fall")
    if len(rises) == 0 or lock[-1] < vdd / 2:
        return 0
    return int(not np.any(falls > rises[0]))


def lock_time(time, enable, lock, vdd):
    """From the first rise of the ring enable to the first rise of lock."""
    enables = crossings(time, enable, vdd / 2, "rise")
    locks   = crossings(time, lock, vdd / 2, "rise")
    if len(enables) == 0 or len(locks) == 0:
        raise WaveError("enable or lock never rose")
    return locks[0] - enables[0]


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="behavioural closed loop")
    parser.add_argument("--corner", default="tt", choices=sorted(VDD))
    parser.add_argument("--folder", type=Path,
                        default=ROOT / "build" / "loop_behavioural")
    args = parser.parse_args()
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = VDD[args.corner]

    table = read_tuning(TUNING)
    taps  = read_taps(TAPS)
    target = N_DIV * REF_HZ
    band, locked, preset = start_codes(table, target)
    ki, kp = gains(table, band)
    entries = lut(taps, 1e12 / target / 6)

    build_model(folder, table, taps)
    include = build(folder, band, preset, N_DIV, ki, kp, entries)
    (folder / "loop_behavioural.inc").write_text(f".param vsupply={vdd}\n" + include)
    shutil.copy(BENCH / "loop_behavioural.sp", folder / "loop_behavioural.sp")

    log = folder / "loop_behavioural.log"
    with open(log, "w") as out:
        out.write(f"corner {args.corner}, tuning {TUNING.name}, taps {TAPS.name}\n"
                  f"band {band}, locked code {locked:.2f}, preset {preset}, "
                  f"ki {ki:.3f}, kp {kp:.3f}, lut {entries}\n")
        out.flush()
        result = subprocess.run(["ngspice", "-b", "loop_behavioural.sp"], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or any(line.lower().startswith(("error", "fatal"))
                                     for line in text.splitlines()):
        sys.exit(f"loop_behavioural: ngspice failed, see {log}")

    try:
        waves = load(folder / "loop_behavioural.txt")
        time = waves["time"]
        error = settled_error_ppm(time, waves["v(ref_ck)"], waves["v(n0)"], N_DIV, vdd)
        held = lock_flag_held(time, waves["v(lock)"], vdd)
        acquired = lock_time(time, waves["v(dco_en)"], waves["v(lock)"], vdd)
    except (WaveError, KeyError) as problem:
        sys.exit(f"loop_behavioural: {problem}")
    print(f"settled_error_ppm = {error:.1f}")
    print(f"lock_flag_held = {held}")
    print(f"lock_time_us = {acquired * 1e6:.3f}")


if __name__ == "__main__":
    main()
