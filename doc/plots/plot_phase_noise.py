# ----------------------------------------------------------------------------
# plot_phase_noise.py   output phase noise by source, tt, N = 5
# ----------------------------------------------------------------------------
# Writes phase_noise.png beside this file from the model at tt, N = 5, with
# the controller's own lock and a record of its fine codes in lock. The
# ring's coefficients are arguments, and the plot names where they came from.

import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from model import loop, noise, runner  # noqa: E402
from model.plant import Parameters  # noqa: E402

PLANT   = ROOT / "tests/cases/plant_tt.json"
N       = 5
RECORD  = 10240   # fine codes in lock, lines from 9.8 kHz
SETTLE  = 256     # cycles from the preset start before the record
PHASE   = 0.37    # ring phase at enable
LABELS  = {"ring": "ring", "tdc": "TDC quantisation", "reference": "reference",
           "total": "total random"}


def locked_settings(parameters, folder):
    """Codes, gains and LUT of the controller's own lock and calibration at N."""
    settings = runner.simulate("model.runs:acquire", {
        "parameters": parameters.as_dict(), "n": N}, folder, "acquire")
    if not settings.get("locked"):
        raise RuntimeError(f"no lock at N = {N}: {settings.get('reason')}")
    return settings


def code_record(parameters, settings, folder):
    """RECORD fine codes in quiet lock, started from the controller's settings."""
    run = loop.trajectory(parameters, N, (settings["band"], settings["fine"]),
                          settings["ki"], settings["kp"], settings["lut"], PHASE,
                          SETTLE + RECORD, folder, "record")
    if min(run["lock"][SETTLE:]) != 1 or max(run["frozen"][SETTLE:]) != 0:
        raise RuntimeError("the record of fine codes is not all in quiet lock")
    if run["band"] != settings["band"]:
        raise RuntimeError("the band moved during the record")
    return run["fine"][SETTLE:]


def draw(result, settings, ring_source, image):
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    offsets_mhz = result.frequencies / 1e6
    for name in ("ring", "tdc", "reference", "total"):
        source = result.total if name == "total" else result.sources[name]
        axes.semilogx(offsets_mhz, result.dbc(name),
                      linewidth=1.8 if name == "total" else 1.0,
                      color="black" if name == "total" else None,
                      zorder=1 if name == "total" else 2,
                      label=f"{LABELS[name]}, {source.jitter_s * 1e12:.2f} ps")

    # Dither lines within 40 dB of the largest
    lines = result.dither
    levels = lines.dbc()
    shown = levels > levels.max() - 40
    axes.semilogx(lines.frequencies[shown] / 1e6, levels[shown], linestyle="none",
                  marker="v", markersize=4, color="tab:red",
                  label=f"code dither lines (dBc), {lines.jitter_s * 1e12:.2f} ps")

    axes.set_xlabel("offset (MHz)")
    axes.set_ylabel("L(f) (dBc/Hz), lines (dBc)")
    axes.set_title(f"Phase noise by source, tt, N = {N}, "
                   f"{result.loop.f_out / 1e9:.1f} GHz (model)", fontsize=10)
    ring = result.sources["ring"]
    caption = (f"rms jitter from {result.low / 1e3:.0f} kHz to {result.high / 1e6:.0f} MHz "
               f"in the legend. The dither is deterministic and outside the total.\n"
               f"Code ({settings['band']}, {settings['fine']}), ki {settings['ki']} and "
               f"kp {settings['kp']} from the controller's own lock in the model. "
               f"Reference floor {noise.REFERENCE_DBC:.0f} dBc/Hz assumed.\n"
               f"Ring {ring.note}, {ring_source}.")
    figure.text(0.01, 0.01, caption, fontsize=6.5, va="bottom")
    # Legend below the curves
    bottom = min(result.dbc(name).min() for name in ("tdc", "reference"))
    axes.set_ylim(bottom - 45, max(levels.max(), result.dbc("total").max()) + 10)
    axes.legend(fontsize=6.5, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(image)


def main(arguments):
    parser = argparse.ArgumentParser(description="phase noise by source, tt, N = 5")
    parser.add_argument("--ring-c", type=float, required=True,
                        help="the ring's white FM coefficient c in s")
    parser.add_argument("--flicker-corner", type=float, default=0.0,
                        help="the ring's 1/f^3 corner in Hz")
    parser.add_argument("--ring-source", required=True,
                        help="where c came from, printed on the plot")
    options = parser.parse_args(arguments)

    parameters = Parameters.load(PLANT)
    with tempfile.TemporaryDirectory(prefix="phase_noise_") as folder:
        settings = locked_settings(parameters, Path(folder) / "acquire")
        codes = code_record(parameters, settings, Path(folder) / "record")
    result = noise.by_source(parameters, options.ring_c, N, settings["band"],
                             settings["fine"], settings["ki"], settings["kp"],
                             ring_flicker_corner=options.flicker_corner,
                             dither_jitter_s=settings["dither_jitter_s"],
                             dither_lsb=settings["dither_lsb"], dither_codes=codes)
    for name, source in {**result.sources, "total": result.total}.items():
        print(f"{name}: {source.jitter_s * 1e12:.3f} ps rms, {source.note}")
    print(f"dither lines: {result.dither.jitter_s * 1e12:.3f} ps rms, record of "
          f"{len(codes)} codes from {min(codes)} to {max(codes)}")
    print(f"ring period jitter: {result.ring_period_jitter_s * 1e12:.3f} ps rms")
    draw(result, settings, options.ring_source, HERE / "phase_noise.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"plot_phase_noise: {error}")
