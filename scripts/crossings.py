#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   block and TDC read benches at the range crossings
# ----------------------------------------------------------------------------

import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = Path("signoff/rumflo.toml")
OUT     = Path("build/crossings")
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Every process of the configuration's corners runs at both ends of their
# temperatures and of their supplies. A temperature and supply crossing runs
# on the locked corner whose process it keeps, so its passives move with the
# process as there (ss with wcs, ff with bcs, tt typical), and sign-off moves
# its temperature and supply. Two of them repeat the slow and fast corners
# themselves, so that the table holds all four for each process from one run.
# A passives crossing keeps a locked corner's process, supply and temperature
# with the passives of the other side. It is a corner of its own, added to
# the crossing's copy of the configuration, and runs the one bench whose
# blocks hold kit resistors and capacitors.
#
# The block benches come from rumflo.toml. The TDC read bench comes from
# startup.toml, which holds the whole analog top with the drawn DCO and fine
# line, and runs at the temperature and supply crossings alone. Its corners
# must be rumflo.toml's, because the plan reads them from there, and the run
# checks that before it starts.

# Each block's shortest bench and the TDC read bench, with the ngspice runs
# each keeps side by side
BENCHES = {"ref_rx": 1, "dco": 1, "counter": 2, "fine_line": 1, "mux": 2, "reads": 2}

# Configurations, and the benches that do not come from the main one
MAIN          = "rumflo"
CONFIGS       = {"rumflo": CONFIG, "startup": Path("signoff/startup.toml")}
BENCH_CONFIGS = {"reads": "startup"}

PASSIVES_BENCHES = ["fine_line"]
AGAINST          = {"wcs": "bcs", "bcs": "wcs"}
PROCESS_WORDS    = {"tt": "typical", "ss": "slow", "ff": "fast",
                    "sf": "slow nmos fast pmos", "fs": "fast nmos slow pmos"}

MAX_RUNS = 3


class CrossingError(RuntimeError):
    """A crossing or bench that the target cannot run."""


def read_corners(source=CONFIG, root=ROOT):
    """The [[corner]] tables of SOURCE and of the files it includes."""
    path = root / source
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{source}: {error}") from None
    corners = list(data.get("corner", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners += read_corners(Path(name), root)
    return corners


def plan(corners):
    """The crossings of CORNERS, as {name: crossing}.

    Each process's corner gives both ends of the corners' temperatures and
    supplies, and each corner with kit passives gives one passives crossing.
    """
    if not corners:
        raise CrossingError("the configuration has no corners")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise CrossingError(f"corner {corner.get('name', '?')} lacks "
                                + ", ".join(missing))
    temps = sorted({float(corner["temp"]) for corner in corners})
    vdds  = sorted({float(corner["vdd"]) for corner in corners})
    if len(temps) < 2 or len(vdds) < 2:
        raise CrossingError("the corners span no range of temperature or supply")
    ends = {"cold": temps[0], "hot": temps[-1], "low": vdds[0], "high": vdds[-1]}

    result = {}
    for corner in corners:
        process = corner["process"]
        passives = corner.get("res")
        kept = f"{passives} passives" if passives else "typical passives"
        for heat in ("cold", "hot"):
            for rail in ("low", "high"):
                name = f"{process}_{heat}_{rail}"
                if name in result:
                    raise CrossingError(f"two corners of process {process}")
                result[name] = {
                    "corner": corner["name"], "temp": ends[heat], "vdd": ends[rail],
                    "benches": list(BENCHES),
                    "about": f"{PROCESS_WORDS.get(process, process)} process, {kept}, "
                             f"{ends[heat]:g} C, {ends[rail]:g} V"}
    for corner in corners:
        passives = corner.get("res")
        if passives not in AGAINST:
            continue
        other = AGAINST[passives]
        result[f"{corner['process']}_{other}"] = {
            "corner": corner["name"], "process": corner["process"],
            "temp": float(corner["temp"]), "vdd": float(corner["vdd"]),
            "passives": other, "benches": list(PASSIVES_BENCHES),
            "about": f"{PROCESS_WORDS.get(corner['process'], corner['process'])} process, "
                     f"{other} passives, {float(corner['temp']):g} C, "
                     f"{float(corner['vdd']):g} V"}
    return result


CROSSINGS = plan(read_corners())


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def bench_config(bench):
    """The name of the configuration that BENCH comes from."""
    config = BENCH_CONFIGS.get(bench, MAIN)
    if config not in CONFIGS:
        raise CrossingError(f"bench {bench} comes from {config}, "
                            "which is no configuration of the crossings")
    return config


def bench_configs(benches):
    """The configurations of BENCHES, each once, in the order of CONFIGS."""
    needed = {bench_config(bench) for bench in benches}
    return [config for config in CONFIGS if config in needed]


def config_name(crossing, config=MAIN):
    """The name of a crossing's copy of CONFIG, the main one's without suffix."""
    if config not in CONFIGS:
        raise CrossingError(f"no configuration {config}")
    return f"cross_{crossing}" if config == MAIN else f"cross_{crossing}_{config}"


def config_path(crossing, out=OUT, config=MAIN):
    return out / f"{config_name(crossing, config)}.toml"


def corner_lines(crossing, crossings=CROSSINGS):
    """The [[corner]] of a passives crossing, or nothing for the others."""
    where = crossings[crossing]
    if "passives" not in where:
        return ""
    passives = where["passives"]
    return (f"\n[[corner]]\n"
            f"name    = \"{crossing}\"\n"
            f"process = \"{where['process']}\"\n"
            f"vdd     = {where['vdd']}\n"
            f"temp    = {where['temp']:g}\n"
            f"res     = \"{passives}\"\n"
            f"cap     = \"{passives}\"\n"
            f"hbt     = \"{passives}\"\n")


def write_config(crossing, config=MAIN, out=OUT, crossings=CROSSINGS):
    """A copy of configuration CONFIG under the crossing's own name.

    Each crossing takes its own copy of each configuration, so that the same
    bench at two crossings, or two configurations, runs in a folder of its own.
    """
    if config not in CONFIGS:
        raise CrossingError(f"no configuration {config}")
    source = CONFIGS[config]
    text = (ROOT / source).read_text()
    path = ROOT / config_path(crossing, out, config)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# Generated by scripts/crossings.py from {source}, not edited.\n"
                    + text + corner_lines(crossing, crossings))
    return path


def command(crossing, bench, out=OUT, crossings=CROSSINGS):
    """The signoff sim command line of one bench at one crossing."""
    if crossing not in crossings:
        raise CrossingError(f"no crossing {crossing}")
    where = crossings[crossing]
    if bench not in where["benches"] or bench not in BENCHES:
        raise CrossingError(f"no bench {bench} at {crossing}")
    line = [SIGNOFF, "sim", str(config_path(crossing, out, bench_config(bench))), bench]
    if "passives" in where:
        line += ["--corner", crossing]
    else:
        line += ["--corner", where["corner"],
                 "--at", f"temp={where['temp']:g}",
                 "--at", f"vdd={where['vdd']:g}"]
    return line + ["--samples", "0"]


def jobs(crossings=CROSSINGS, benches=BENCHES):
    """Every bench of every crossing, the widest benches first, and at one
    width the main configuration's before the others'."""
    pairs = [(crossing, bench) for crossing, where in crossings.items()
             for bench in where["benches"]]
    order = list(CONFIGS)
    return sorted(pairs, key=lambda pair: (-benches[pair[1]],
                                           order.index(bench_config(pair[1]))))


def check_corners(crossings=CROSSINGS, root=None):
    """Fail where a crossing's bench comes from a configuration whose corner
    differs from the main one's in process or passives.

    The plan reads the corners from the main configuration, and a bench from
    another runs on the corner of the same name. A passives crossing brings
    its own corner.
    """
    root = root or ROOT
    tables = {}

    def corners(config):
        if config not in tables:
            tables[config] = {corner.get("name"): corner
                              for corner in read_corners(CONFIGS[config], root)}
        return tables[config]

    for crossing, where in crossings.items():
        if "passives" in where:
            continue
        name = where["corner"]
        for config in bench_configs(where["benches"]):
            if config == MAIN:
                continue
            for source in (MAIN, config):
                if name not in corners(source):
                    raise CrossingError(f"{CONFIGS[source]} has no corner {name}, "
                                        f"which {crossing} runs on")
            differ = [key for key in ("process", "res", "cap", "hbt")
                      if corners(config)[name].get(key) != corners(MAIN)[name].get(key)]
            if differ:
                raise CrossingError(f"corner {name} of {CONFIGS[config]} differs from "
                                    f"{CONFIGS[MAIN]}'s in " + ", ".join(differ))


def startable(waiting, busy, benches=BENCHES, limit=MAX_RUNS):
    """The waiting jobs that fit, in order, beside BUSY ngspice runs."""
    for crossing, bench in waiting:
        if benches[bench] > limit:
            raise CrossingError(f"{bench} runs {benches[bench]} decks, "
                                f"more than {limit}")
    chosen = []
    for job in waiting:
        width = benches[job[1]]
        if busy + width <= limit:
            chosen.append(job)
            busy += width
    return chosen


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def exit_path(job, out=OUT):
    return ROOT / out / f"{job[0]}.{job[1]}.exit"


def finished(crossings=CROSSINGS, out=OUT, benches=BENCHES):
    """{job: exit status} of the jobs whose exit file a run left."""
    done = {}
    for job in jobs(crossings, benches):
        path = exit_path(job, out)
        if path.is_file():
            text = path.read_text().strip()
            try:
                done[job] = int(text)
            except ValueError:
                raise CrossingError(f"{path}: unreadable exit status {text!r}") from None
    return done


def run_all(crossings=CROSSINGS, out=OUT, benches=BENCHES, limit=MAX_RUNS, done=None):
    """Run every job within LIMIT ngspice runs, return {job: exit status}.

    Jobs in DONE keep their status and are not run again. Each job's exit
    status is written beside its output as it ends, so that a stopped run
    can be resumed. Every Popen stays referenced until its process is
    reaped here, because subprocess reaps the processes of dropped Popen
    objects itself, and os.wait would then miss them.
    """
    status = dict(done or {})
    waiting = [job for job in jobs(crossings, benches) if job not in status]
    running = {}
    while waiting or running:
        busy = sum(benches[job[1]] for _, job in running.values())
        for job in startable(waiting, busy, benches, limit):
            waiting.remove(job)
            line = command(*job, out=out, crossings=crossings)
            print("crossings: " + " ".join(line), flush=True)
            with open(ROOT / out / f"{job[0]}.{job[1]}.txt", "w") as log:
                process = subprocess.Popen(line, cwd=ROOT, stdout=log,
                                           stderr=subprocess.STDOUT)
            running[process.pid] = (process, job)
        pid, code = os.wait()
        if pid not in running:
            continue
        process, job = running.pop(pid)
        process.returncode = status[job] = os.waitstatus_to_exitcode(code)
        exit_path(job, out).write_text(f"{status[job]}\n")
        print(f"crossings: {job[1]} at {job[0]} ended with {status[job]}", flush=True)
    return status


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def sim_folder(crossing, bench, config=None):
    """The run folder of BENCH at CROSSING, from its own configuration's copy
    unless CONFIG names another."""
    config = config or bench_config(bench)
    return Path("build/signoff") / f"{config_name(crossing, config)}.sim.{bench}"


def summary(crossing, bench, code, out=OUT):
    """Sign-off's own table of one run, what it printed and its exit status."""
    lines = [f"### {bench} at {crossing}", ""]
    table = ROOT / sim_folder(crossing, bench) / "spec" / "table.md"
    log = ROOT / out / f"{crossing}.{bench}.txt"
    if code != 0:
        lines += [f"The run failed with exit status {code}.", ""]
    if table.is_file():
        lines += table.read_text().strip().splitlines() + [""]
    else:
        lines += ["It left no table.", ""]
    printed = log.read_text(errors="replace").strip() if log.is_file() else "(no output)"
    lines += ["```", printed, "```"]
    return "\n".join(lines) + "\n"


def write_table(status, crossings=CROSSINGS, out=OUT):
    """build/crossings/table.md from every run's own table and output."""
    parts = ["# Block benches at the crossings", ""]
    for crossing, where in crossings.items():
        parts += [f"## {crossing} ({where['about']})", ""]
        for bench in where["benches"]:
            code = status.get((crossing, bench))
            if code is None:
                parts += [f"### {bench} at {crossing}", "", "Not run.", ""]
            else:
                parts.append(summary(crossing, bench, code, out))
    path = ROOT / out / "table.md"
    path.write_text("\n".join(parts))
    return path


# Sign-off's verdict line of a row, as signoff sim prints it
VERDICT = re.compile(r"^row (\w+), ([^:]+):")


def verdicts(printed):
    """{row: sign-off's verdict} from the output of one signoff sim run."""
    result = {}
    for line in printed.splitlines():
        match = VERDICT.match(line.strip())
        if match:
            result[match.group(1)] = match.group(2).strip()
    return result


def run_rows(crossing, bench, code, out=OUT):
    """Rows of one run as (row, value, unit, verdict), from sign-off's own
    values.csv and printed verdicts.

    signoff sim exits 1 where a row is missed, so a run that exited
    otherwise than 0 keeps its rows when it left them. A run that left no
    values, or printed no verdict for a value, gives a row that says so,
    never a blank.
    """
    values = ROOT / sim_folder(crossing, bench) / "spec" / "values.csv"
    log = ROOT / out / f"{crossing}.{bench}.txt"
    printed = log.read_text(errors="replace") if log.is_file() else ""
    if code is None:
        return [(bench, "", "", "not run")]
    try:
        with open(values, newline="") as source:
            table = list(csv.DictReader(source))
    except OSError:
        if code != 0:
            return [(bench, "", "", f"run failed, exit status {code}")]
        return [(bench, "", "", "no values.csv")]
    said = verdicts(printed)
    rows = []
    for entry in table:
        try:
            name, value, unit = entry["row"], entry["value"], entry["unit"]
        except KeyError:
            return [(bench, "", "", "values.csv unreadable")]
        rows.append((name, value, unit, said.get(name, "no verdict printed")))
    if code != 0 and not any(verdict.startswith("missed") for *_, verdict in rows):
        rows.append((bench, "", "", f"run failed, exit status {code}"))
    return rows or [(bench, "", "", "no rows in values.csv")]


def write_values(status, crossings=CROSSINGS, out=OUT):
    """build/crossings/values.csv, one line a row of every run."""
    path = ROOT / out / "values.csv"
    with open(path, "w", newline="") as target:
        writer = csv.writer(target)
        writer.writerow(["crossing", "about", "bench", "row", "value", "unit", "verdict"])
        for crossing, where in crossings.items():
            for bench in where["benches"]:
                for row in run_rows(crossing, bench, status.get((crossing, bench)), out):
                    writer.writerow([crossing, where["about"], bench, *row])
    return path


def write_status(status, out=OUT):
    """build/crossings/status.csv, the exit status of every run."""
    path = ROOT / out / "status.csv"
    with open(path, "w", newline="") as target:
        writer = csv.writer(target)
        writer.writerow(["crossing", "bench", "exit"])
        for (crossing, bench), code in status.items():
            writer.writerow([crossing, bench, code])
    return path


def main(names):
    resume = "--resume" in names
    names = [name for name in names if name != "--resume"]
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        sys.exit("crossings: no crossing " + ", ".join(unknown))
    chosen = {name: where for name, where in CROSSINGS.items()
              if not names or name in names}
    check_corners(chosen)
    done = finished(chosen) if resume else {}
    if not resume:
        for job in jobs(chosen):
            exit_path(job).unlink(missing_ok=True)
    for crossing in chosen:
        waiting = [bench for bench in chosen[crossing]["benches"]
                   if (crossing, bench) not in done]
        for config in bench_configs(waiting):
            write_config(crossing, config)
    status = run_all(chosen, done=done)
    write_status(status)
    path = write_table(status, chosen)
    write_values(status, chosen)
    print(path.read_text())
    failed = [f"{bench} at {crossing}" for (crossing, bench), code in status.items()
              if code != 0]
    if failed:
        sys.exit("crossings: failed " + ", ".join(failed))


if __name__ == "__main__":
    main(sys.argv[1:])
