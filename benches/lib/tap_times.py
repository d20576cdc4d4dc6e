# ----------------------------------------------------------------------------
# tap_times.py   fine line tap times, span and ideal LUT
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .ngspice import run

TAPS     = 8

# ----------------------------------------------------------------------------
# Sweep settings
# ----------------------------------------------------------------------------
# Residues are the delay of the stop source after the start source. The
# threshold itself is read from the measured edges at the line's ports.

START      = 0.1e-9     # start source edge
EDGE       = 30e-12     # source rise and fall time
LOWEST     = -100e-12   # residue range searched
HIGHEST    = 2.0e-9
BISECTIONS = 12         # per tap at most, 2.1 ns down to 0.5 ps
RESOLUTION = 2e-12      # a tap's search ends at this bracket
ROUGH      = 30e-12     # bracket of the inner taps where only the span counts
READ_AFTER = 1.4e-9     # latches settle up to 1.1 ns after stop at ss with mismatch
MAX_STEP   = 20e-12     # within 1.6 ps of 5 ps steps, at a third of the time
NOISE      = 2e-12      # order reversals this small are numerical
PERIOD     = 10e-9      # reference period of the hold check
HOLD_CODES = (2, 6, 2)  # codes of the hold check, a period apart
HOLD_READ  = 0.2e-9     # held code read this long before the next start


class FineLineError(RuntimeError):
    """The line gave no usable thermometer code."""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _run_lines():
    """Control lines that run one measurement at residue r and record its code."""
    bits = " ".join(f"$&b{k}" for k in range(TAPS))
    lines = [
        "let td = start + r",
        "alter @vstop_source[pulse] = [ 0 $&vhigh $&td $&edge $&edge 5n 10n ]",
        "let tend = start + read",
        "if r gt 0",
        "  let tend = tend + r",
        "end",
        "tran 1p $&tend 0 $&maxstep",
        "meas tran t_start when v(start)=$&vmid rise=1",
        "meas tran t_stop when v(stop)=$&vmid rise=1",
        "let last = length(time) - 1",
    ]
    lines += [f"let b{k} = v(t{k})[last] gt vmid" for k in range(TAPS)]
    lines += [f"set b{k}s = \"$&b{k}\"" for k in range(TAPS)]
    lines += [
        "let measured = t_stop - t_start",
        f"echo fl_run $&r $&measured {bits}",
        "destroy all",
        "let bits = vector(8) * 0",
    ]
    lines += [f"let bits[{k}] = $b{k}s" for k in range(TAPS)]
    return lines


def _hold_lines():
    """Control lines of the hold check, one measurement a period for HOLD_CODES.

    Each latch is written high, then low, in one run, because a weak strobe
    can write one direction and not the other. Every code is also read just
    before the next start, after start and stop have fallen.
    """
    count = len(HOLD_CODES)
    points = ["0 0"]
    lines = []
    for i, ones in enumerate(HOLD_CODES):
        lines += [
            f"let r{i} = (hi[{ones - 1}] + lo[{ones}]) / 2",
            f"let rise{i} = start + {i * PERIOD} + r{i}",
            f"let high{i} = rise{i} + edge",
            f"let fall{i} = high{i} + 5n",
            f"let low{i} = fall{i} + edge",
            f"let read{i} = start + {i * PERIOD} + read",
            f"if r{i} gt 0",
            f"  let read{i} = read{i} + r{i}",
            "end",
        ]
        points += [f"$&rise{i} 0", f"$&high{i} $&vhigh",
                   f"$&fall{i} $&vhigh", f"$&low{i} 0"]
    lines += [f"let held{i} = start + {(i + 1) * PERIOD - HOLD_READ}"
              for i in range(count - 1)]
    lines += [
        "alter @vstop_source[pwl] = [ " + " ".join(points) + " ]",
        f"let tend = read{count - 1} + 50p",
        "tran 1p $&tend 0 $&maxstep",
    ]
    names = []
    for i in range(count):
        names.append(f"read{i}")
        if i < count - 1:
            names.append(f"held{i}")
    words = []
    for name in names:
        for k in range(TAPS):
            lines.append(f"meas tran {name}t{k} find v(t{k}) at=$&{name}")
            lines.append(f"let {name}t{k} = {name}t{k} gt vmid")
            words.append(f"$&{name}t{k}")
    lines.append("echo fl_hold " + " ".join(words))
    return lines


def _circuit(corner):
    """The line with its input inverters, sources and tap loads."""
    vdd = corner.vdd
    loads = "\n".join(f"Xload{k}  load{k}  t{k}  vdd  vss  sg13g2_inv_1"
                      for k in range(TAPS))
    outputs = " ".join(f"t{k}" for k in range(TAPS))
    return f"""{corner.preamble()}
* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vdd           vdd           0  {vdd}
Vss           vss           0  0
Vstart_source start_source  0  pulse(0 {vdd} {START} {EDGE} {EDGE} 5n {PERIOD})
Vstop_source  stop_source   0  pulse(0 {vdd} {START} {EDGE} {EDGE} 5n {PERIOD})

* two kit inverters on each input, the same on both
Xstart1  start_mid  start_source  vdd  vss  sg13g2_inv_1
Xstart2  start      start_mid     vdd  vss  sg13g2_inv_4
Xstop1   stop_mid   stop_source   vdd  vss  sg13g2_inv_1
Xstop2   stop       stop_mid      vdd  vss  sg13g2_inv_4

Xline    start stop {outputs} vdd vss fine_line

* controller inputs as the next stage
{loads}

.option method=trap
.option noinit
"""


def _deck(corner, netlist_text, rough=False, taps=range(TAPS), hold=True, nodesets=""):
    """The thresholds deck: one ngspice process, a bisection for each of TAPS.

    With ROUGH, taps 1 to 6 stop at a wider bracket, since the span needs
    only the first and the last tap to full resolution. HOLD adds the hold
    check after the bisections. NODESETS, from operating_point(), start
    every run's operating point at the line's own.
    """
    inner = ROUGH if rough else RESOLUTION
    vdd = corner.vdd
    measure = "\n".join("    " + line for line in _run_lines())
    hold = "\n".join(_hold_lines()) if hold else ""

    return f"""* fine_line tap thresholds
{_circuit(corner)}{nodesets}
* inputs and taps only
.save v(start) v(stop) {" ".join(f"v(t{k})" for k in range(TAPS))}

.control
set num_threads=1
let vhigh   = {vdd}
let vmid    = {vdd / 2}
let start   = {START}
let edge    = {EDGE}
let read    = {READ_AFTER}
let maxstep = {MAX_STEP}

* ----------------------------------------------------------------------------
* Bisection of each tap
* ----------------------------------------------------------------------------
* Every run narrows the brackets of all eight taps, so later taps start
* from a bracket the earlier searches have already cut.

let lo = vector(8) * 0 + {LOWEST}
let hi = vector(8) * 0 + {HIGHEST}
let res = vector(8) * 0 + {inner}
let res[0] = {RESOLUTION}
let res[7] = {RESOLUTION}
let k = {taps[0]}
while k lt {taps[-1] + 1}
  let i = 0
  while i lt {BISECTIONS}
    if hi[k] - lo[k] lt res[k]
      break
    end
    let r = (lo[k] + hi[k]) / 2
{measure}
    let m = 0
    while m lt 8
      if bits[m] gt 0.5
        if r lt hi[m]
          let hi[m] = r
        end
      else
        if r gt lo[m]
          let lo[m] = r
        end
      end
      let m = m + 1
    end
    let i = i + 1
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Hold check
* ----------------------------------------------------------------------------

{hold}
echo fl_done
.endc
.end
"""


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
# Every run of the search starts from the same operating point, the inputs
# low, which ngspice finds only by gmin stepping, at about a third of a
# run's CPU. One run finds it first, and its node voltages then start each
# run's own operating point, which converges in a few iterations to the
# same point.

def _op_deck(corner, path):
    """The thresholds circuit's operating point, written to PATH as .ic lines."""
    return f"""* fine_line tap thresholds, operating point
{_circuit(corner)}
.control
set num_threads=1
op
wrnodev {path}
echo fl_op_done
.endc
.end
"""


def nodesets_from(text):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.replace("=", " = ").split()
        if len(fields) != 4 or fields[0] != ".ic" or fields[2] != "=" \
                or not (fields[1].startswith("v(") and fields[1].endswith(")")):
            raise FineLineError(f"garbled operating point line: {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise FineLineError(f"garbled operating point line: {line!r}") from None
        lines.append(f".nodeset {fields[1]}={value:.9g}")
    if not lines:
        raise FineLineError("the operating point holds no node voltages")
    return "\n".join(lines) + "\n"


def operating_point(corner, folder, name):
    """.nodeset lines that hold the thresholds circuit's operating point."""
    folder = Path(folder)
    path = folder / f"{name}.ic"
    path.unlink(missing_ok=True)
    log = run(_op_deck(corner, path.name), name, folder)
    if "fl_op_done" not in log or not path.is_file():
        raise FineLineError("the operating point run wrote no node voltages")
    return nodesets_from(path.read_text())


# ----------------------------------------------------------------------------
# Thresholds from the record
# ----------------------------------------------------------------------------

def parse_runs(log_text):
    """Measured residues and codes of every run, as an array and a 0/1 matrix."""
    rows = []
    for line in log_text.splitlines():
        if not line.startswith("fl_run"):
            continue
        fields = line.split()
        if len(fields) != 3 + TAPS:
            raise FineLineError(f"garbled run record: {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise FineLineError(f"garbled run record: {line!r}") from None
        rows.append(values)
    if "fl_done" not in log_text:
        raise FineLineError("the threshold sweep did not finish")
    if not rows:
        raise FineLineError("the threshold sweep recorded no runs")
    table = np.array(rows)
    return table[:, 1], table[:, 2:].round().astype(int)


def thresholds_from_runs(residues, codes):
    """The residue at which each tap flips, from every run's residue and code.

    A tap's threshold is the midpoint of its highest residue read as zero and
    its lowest read as one. Every code must be a thermometer, and every tap
    must be zero below and one above its threshold, but for reversals within
    NOISE that the simulator's time steps make near a threshold.
    """
    residues = np.asarray(residues, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 2 or codes.shape[1] != TAPS or len(residues) != len(codes):
        raise FineLineError("runs and codes do not match")
    if not np.all(np.isfinite(residues)):
        raise FineLineError("a residue is not a number")
    if np.any((codes != 0) & (codes != 1)):
        raise FineLineError("a tap output is neither low nor high")
    for residue, code in zip(residues, codes):
        ones = int(code.sum())
        if np.any(code != (np.arange(TAPS) < ones)):
            raise FineLineError(f"code {''.join(map(str, code))} at "
                                f"{residue * 1e12:.1f} ps is not a thermometer")
    result = []
    for k in range(TAPS):
        zeros = residues[codes[:, k] == 0]
        ones = residues[codes[:, k] == 1]
        if len(zeros) == 0 or len(ones) == 0:
            raise FineLineError(f"tap {k} never flips")
        if zeros.max() - ones.min() > NOISE:
            raise FineLineError(f"tap {k} reads one at {ones.min() * 1e12:.1f} ps "
                                f"but zero at {zeros.max() * 1e12:.1f} ps")
        result.append(0.5 * (zeros.max() + ones.min()))
    result = np.array(result)
    if np.any(np.diff(result) <= 0):
        raise FineLineError("thresholds are not increasing")
    return result


def check_hold(log_text):
    """Raise unless every measurement of the hold check read its code and held it.

    The record holds each measurement's code, then the code read just before
    the next start, in time order.
    """
    count = len(HOLD_CODES)
    records = [line.split()[1:] for line in log_text.splitlines()
               if line.startswith("fl_hold")]
    if len(records) != 1 or len(records[0]) != (2 * count - 1) * TAPS:
        raise FineLineError("the hold check left no complete record")
    try:
        values = np.array([float(word) for word in records[0]])
    except ValueError:
        raise FineLineError("garbled hold record") from None
    if np.any((values != 0) & (values != 1)):
        raise FineLineError("garbled hold record")
    reads = values.reshape(2 * count - 1, TAPS).astype(int)
    for i, ones in enumerate(HOLD_CODES):
        code = reads[2 * i]
        if np.any(code != (np.arange(TAPS) < ones)):
            before = f" after code {HOLD_CODES[i - 1]}" if i else ""
            raise FineLineError(f"the hold check's measurement {i + 1}{before} read "
                                f"{''.join(map(str, code))}, not code {ones}")
        if i < count - 1 and np.any(reads[2 * i + 1] != code):
            raise FineLineError(f"code {ones} was not held until the next measurement")


# ----------------------------------------------------------------------------
# Public helpers
# ----------------------------------------------------------------------------

def thresholds(corner, folder, name="fine_line_thresholds", rough=False, decks=1,
               start_at_op=False):
    """Residues in seconds at which t0 to t7 flip, from DECKS ngspice runs.

    With ROUGH, taps 1 to 6 are known to ROUGH only. Two decks bisect taps 0
    to 3 and 4 to 7 side by side, one ngspice run a thread, and the first
    holds the hold check. Every run of either deck narrows every tap, so the
    thresholds come from the runs of both. With START_AT_OP one run finds
    the operating point first, and every run starts its own from it.
    """
    folder = Path(folder)
    netlist_text = Path(corner.netlist).read_text(errors="replace")
    if decks == 1:
        parts = [(name, range(TAPS), True)]
    elif decks == 2:
        half = TAPS // 2
        parts = [(f"{name}_part0", range(half), True),
                 (f"{name}_part1", range(half, TAPS), False)]
    else:
        raise FineLineError(f"the thresholds run as one or two decks, not {decks}")
    nodesets = operating_point(corner, folder, f"{name}_op") if start_at_op else ""
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        logs = list(pool.map(lambda part: run(_deck(corner, netlist_text, rough, part[1],
                                                    part[2], nodesets), part[0], folder),
                             parts))
    records = [parse_runs(log) for log in logs]
    residues = np.concatenate([residue for residue, _ in records])
    codes = np.concatenate([code for _, code in records])
    levels = thresholds_from_runs(residues, codes)
    check_hold(logs[0])
    return levels


def span_ps(levels):
    """First to last tap decision, in picoseconds."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TAPS,) or np.any(np.diff(levels) <= 0):
        raise FineLineError("need eight increasing thresholds")
    return (levels[-1] - levels[0]) * 1e12


def ideal_lut(levels, coarse_step_s, bits=8):
    """Midpoint residue of each code 0 to 8, as a fraction of the coarse step.

    Code 0 takes the midpoint of zero and the first threshold, and code 8 the
    last threshold plus half a tap spacing. Entries are scaled by 2**bits and
    rounded.
    """
    levels = np.asarray(levels, dtype=float)
    span_ps(levels)
    if not coarse_step_s > 0:
        raise FineLineError("coarse step must be positive")
    spacing = (levels[-1] - levels[0]) / (TAPS - 1)
    middles = np.concatenate(([0.5 * levels[0]],
                              0.5 * (levels[:-1] + levels[1:]),
                              [levels[-1] + 0.5 * spacing]))
    return [int(round(value)) for value in middles / coarse_step_s * 2 ** bits]


# ----------------------------------------------------------------------------
# Integral nonlinearity after trim
# ----------------------------------------------------------------------------

def code_of(levels, residues):
    """Thermometer code, the number of taps below each residue."""
    levels = np.asarray(levels, dtype=float)
    return np.sum(np.asarray(residues, dtype=float)[:, None] > levels[None, :], axis=1)


def inl(levels, lut, coarse_step_s, bits=8, intervals=1000):
    """INL of every code hit within one coarse step, in LSB, and the worst.

    INTERVALS residues evenly spread over the coarse step, each in the
    middle of its own slot, are coded by the tap times. A code's INL is its
    LUT entry less the mean residue that reads it, over the mean tap spacing.
    Returns the worst magnitude and a dict of code to INL.
    """
    levels = np.asarray(levels, dtype=float)
    span_ps(levels)
    lut = np.asarray(lut, dtype=float)
    if lut.shape != (TAPS + 1,) or not np.all(np.isfinite(lut)):
        raise FineLineError("the LUT needs nine entries")
    if not coarse_step_s > 0 or intervals < 2:
        raise FineLineError("coarse step and interval count must be positive")
    residues = (np.arange(intervals) + 0.5) / intervals * coarse_step_s
    codes = code_of(levels, residues)
    lsb = (levels[-1] - levels[0]) / (TAPS - 1)
    errors = {}
    for code in np.unique(codes):
        centre = residues[codes == code].mean()
        errors[int(code)] = (lut[code] / 2 ** bits * coarse_step_s - centre) / lsb
    worst = max(abs(value) for value in errors.values())
    return worst, errors
