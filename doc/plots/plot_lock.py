# ----------------------------------------------------------------------------
# plot_lock.py   lock transient of transistors and model, same start
# ----------------------------------------------------------------------------
# With a run folder of make loop, writes lock_codes_CORNER.txt beside this
# file from the folder's loop_notes.txt. From that table it draws
# lock_transient_CORNER.png.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE       = Path(__file__).resolve().parent
REF_PERIOD = 10e-9
TRANSISTOR = "fine code a reference cycle from enable:"
MODEL      = "model fine code a reference cycle from enable:"


# ----------------------------------------------------------------------------
# Codes from the notes
# ----------------------------------------------------------------------------

def read_codes(notes_text):
    """Transistor and model fine codes, one a reference cycle from enable."""
    found = {}
    for line in notes_text.splitlines():
        for key in (MODEL, TRANSISTOR):
            if line.startswith(key) and key not in found:
                found[key] = [int(word) for word in line[len(key):].split()]
                break
    missing = [key for key in (TRANSISTOR, MODEL) if not found.get(key)]
    if missing:
        raise ValueError("the notes hold no line " + " and no line ".join(
            f"'{key}'" for key in missing))
    transistor, model = found[TRANSISTOR], found[MODEL]
    if len(transistor) != len(model):
        raise ValueError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    return np.array(transistor), np.array(model)


def write_table(path, corner, transistor, model):
    lines = [f"# lock_codes_{corner}.txt   written by plot_lock.py from a make loop run "
             f"at {corner} (schematic and model)",
             "# cycle from enable  transistor fine code  model fine code"]
    lines += [f"{cycle:4d}  {a:2d}  {b:2d}" for cycle, (a, b) in
              enumerate(zip(transistor, model))]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def draw(table, image, corner):
    rows = np.loadtxt(table, comments="#", ndmin=2)
    if rows.shape[1] != 3 or len(rows) < 2:
        sys.exit(f"{table}: expected cycle, transistor and model columns")
    time_us = rows[:, 0] * REF_PERIOD * 1e6

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.step(time_us, rows[:, 1], where="post", label="transistors")
    axes.step(time_us, rows[:, 2], where="post", linestyle="--", label="model")
    axes.set_xlabel("time from ring enable (us)")
    axes.set_ylabel("fine code")
    axes.set_title(f"Lock from a 32 LSB step, N = 5, {corner} (schematic and model)", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image)


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit("usage: plot_lock.py CORNER [RUN_FOLDER]")
    corner = arguments[0]
    table = HERE / f"lock_codes_{corner}.txt"
    if len(arguments) == 2:
        notes = Path(arguments[1]) / "loop_notes.txt"
        try:
            transistor, model = read_codes(notes.read_text())
        except (OSError, ValueError) as error:
            sys.exit(f"plot_lock: {notes}: {error}")
        write_table(table, corner, transistor, model)
    draw(table, HERE / f"lock_transient_{corner}.png", corner)


if __name__ == "__main__":
    main(sys.argv[1:])
