# ----------------------------------------------------------------------------
# ngspice.py   run one ngspice deck in a sign-off run folder
# ----------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from pathlib import Path

from benches.lib.kit import kit_path

ROOT = Path(__file__).resolve().parents[2]
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


# ----------------------------------------------------------------------------
# Corner and run folder
# ----------------------------------------------------------------------------

class Corner:
    """The sign-off corner of this run, read from its environment."""

    def __init__(self):
        env = os.environ
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                               "SIGNOFF_TEMP", "PDK_ROOT") if not env.get(k)]
        if missing:
            sys.exit("bench: not run by signoff, missing " + " ".join(missing))
        self.name   = env["SIGNOFF_CORNER"]
        self.vdd    = float(env["SIGNOFF_VDD"])
        self.temp   = float(env["SIGNOFF_TEMP"])
        self.seed   = env.get("SIGNOFF_SEED", "")
        self.folder = Path(env["SIGNOFF_DIR"])
        self.kit    = kit_path(environ=env)
        self.header  = Path(env.get("SIGNOFF_HEADER", self.folder / "header.spice"))
        self.netlist = Path(env.get("SIGNOFF_NETLIST", self.folder / "cells.spice"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                sys.exit(f"bench: {path} is missing")
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(kit=self.kit))

    def preamble(self):
        """Deck lines that load the corner's models, the listed cells and the kit cells.

        The sign-off netlist carries only the kit cells that a listed block
        uses, so the kit's whole cell netlist follows it. ngspice keeps the
        first of two equal definitions and warns about the second.
        """
        return (f".include {self.header}\n.include {self.netlist}\n"
                f".include {self.kit / STDCELLS}\n")


# ----------------------------------------------------------------------------
# Run a deck
# ----------------------------------------------------------------------------

def run(deck_text, name, folder, allowed=()):
    """Write DECK as NAME.sp in FOLDER, run ngspice in batch mode, return its log.

    Any ngspice error, a non-zero exit or a failed measurement stops the bench,
    because a stale or missing value must never reach a figure. The
    measurements named in ALLOWED may fail, where the caller checks the
    record that they would have ended.
    """
    return run_counted(deck_text, name, folder, "bench", allowed)[0]


def run_counted(deck_text, name, folder, bench, allowed=()):
    """Run DECK as run does, and return its log and its CPU seconds.

    The CPU is the ngspice child's own, from its exit status, so two runs
    side by side each get theirs. A failed run stops BENCH.
    """
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    bad = failed_lines(text, allowed)
    if process.returncode != 0 or bad:
        sys.exit(f"{bench}: ngspice failed on {deck} (exit {process.returncode}): "
                 + "; ".join(bad[:3]))
    return text, usage.ru_utime + usage.ru_stime


def failed_lines(text, allowed=()):
    """Lines of an ngspice log that say a run or a measurement failed.

    A transient that stops on a time step too small still exits 0 and
    leaves its output written up to that time, so its abort counts too.
    A failed measurement named in ALLOWED does not count.
    """
    def excused(words):
        return "meas" in words and any(name.lower() in words.split() for name in allowed)

    return [line for line in text.splitlines()
            if not excused(line.lower())
            and (line.lower().startswith(("error", "fatal"))
                 or "failed" in line.lower() and "meas" in line.lower()
                 or "timestep too small" in line.lower()
                 or "simulation aborted" in line.lower())]


# ----------------------------------------------------------------------------
# Priority
# ----------------------------------------------------------------------------
# Sign-off runs eight benches at once, more than the cores when benches run
# decks side by side, and the loop bench is the longest. Every other bench
# lowers its own priority, and so that of every run it starts, so that the
# loop's runs keep their cores. No figure depends on it.

BACKGROUND_NICE = 10


def background():
    """Lower this bench's priority, and its children's, by BACKGROUND_NICE."""
    os.nice(BACKGROUND_NICE)


# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

def cpu_s():
    """CPU seconds of this bench so far, its own and its finished children's."""
    own      = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_figures(figures, digits=4):
    """Each figure as "name = value", then this bench's CPU seconds."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}f}")
    print(f"cpu_s = {cpu_s():.1f}")
