# ----------------------------------------------------------------------------
# plot_phase_noise.py   output phase noise by source from a jitter run
# ----------------------------------------------------------------------------
# With a run folder of the jitter bench, writes phase_noise.png beside this
# file from the folder's noise budget: the ring's coefficients of that run,
# the controller's own lock and its record of fine codes in the model.

import argparse
import io
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402

IMAGE   = HERE / "phase_noise.png"
SHOWN   = 40      # dither lines within this many dB of the largest are drawn
COLOURS = 128     # palette of the written PNG
LABELS  = {"ring": "ring", "tdc": "TDC quantisation", "reference": "reference",
           "total": "total random"}


def shown_path(folder):
    """FOLDER relative to the project, where it lies inside it."""
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def draw(inputs, result, figures, folder, image):
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    offsets_mhz = result.frequencies / 1e6
    for name in ("ring", "tdc", "reference", "total"):
        source = result.total if name == "total" else result.sources[name]
        axes.semilogx(offsets_mhz, result.dbc(name),
                      linewidth=1.8 if name == "total" else 1.0,
                      color="black" if name == "total" else None,
                      zorder=1 if name == "total" else 2,
                      label=f"{LABELS[name]}, {source.jitter_s * 1e12:.2f} ps")

    # Dither lines near the largest
    lines = result.dither
    levels = lines.dbc()
    shown = levels > levels.max() - SHOWN
    axes.semilogx(lines.frequencies[shown] / 1e6, levels[shown], linestyle="none",
                  marker="v", markersize=4, color="tab:red",
                  label=f"code dither lines (dBc), {lines.jitter_s * 1e12:.2f} ps")

    corner = inputs["parameters"].corner
    axes.set_xlabel("offset (MHz)")
    axes.set_ylabel("L(f) (dBc/Hz), lines (dBc)")
    axes.set_title(f"Phase noise by source, {corner}, N = {inputs['n']}, "
                   f"{result.loop.f_out / 1e9:.1f} GHz (model)", fontsize=10)
    caption = (
        f"rms jitter from {result.low / 1e3:.0f} kHz to {result.high / 1e6:.0f} MHz in the "
        f"legend. The dither is deterministic and outside the total, and its period jitter "
        f"is {figures['dither_period_jitter_ps']:.2f} ps rms.\n"
        f"Ring c = {inputs['ring_c']:.3g} s and flicker corner "
        f"{inputs['ring_flicker_corner'] / 1e6:.3g} MHz from the {inputs['run']} on the "
        f"schematic ring at {inputs['ring_frequency'] / 1e9:.2f} GHz, run folder "
        f"{shown_path(folder)}.\n"
        f"Code ({inputs['band']}, {inputs['fine']}), ki {inputs['ki']} and kp {inputs['kp']} "
        f"from the controller's own lock on the committed {corner} plant. Reference floor "
        f"{inputs['reference_dbc']:.0f} dBc/Hz assumed.\n"
        f"Drawn by doc/plots/plot_phase_noise.py.")
    figure.text(0.01, 0.01, caption, fontsize=6.0, va="bottom")

    # Legend below the curves
    bottom = min(result.dbc(name).min() for name in ("tdc", "reference"))
    axes.set_ylim(bottom - 45, max(levels.max(), result.dbc("total").max()) + 10)
    axes.legend(fontsize=6.5, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.13, 1, 1))

    # A palette keeps the committed PNG near a third of its full-colour size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as drawn:
        drawn.convert("RGB").quantize(colors=COLOURS).save(image, optimize=True)


def main(arguments):
    parser = argparse.ArgumentParser(description="phase noise by source from a jitter run")
    parser.add_argument("folder", help="run folder of the jitter bench, holding "
                        f"{noise.BUDGET_FILE}")
    parser.add_argument("--image", default=str(IMAGE), help="the PNG to write")
    options = parser.parse_args(arguments)

    inputs, result, figures = noise.load_budget(options.folder)
    for name, source in {**result.sources, "total": result.total}.items():
        print(f"{name}: {source.jitter_s * 1e12:.3f} ps rms, {source.note}")
    print(f"dither lines: {result.dither.jitter_s * 1e12:.3f} ps rms, period jitter "
          f"{figures['dither_period_jitter_ps']:.3f} ps rms, record of "
          f"{len(inputs['codes'])} codes from {min(inputs['codes'])} to {max(inputs['codes'])}")
    draw(inputs, result, figures, options.folder, options.image)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"plot_phase_noise: {error}")
