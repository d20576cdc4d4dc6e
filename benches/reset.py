# ----------------------------------------------------------------------------
# reset.py   controller outputs left unknown by reset, in Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import rtl  # noqa: E402
from benches.lib.ngspice import cpu_s  # noqa: E402

RTL  = ROOT / "rtl"
TOP  = "rumflo_ctrl"

# Inputs held at other values than zero through reset, none for this top.
HELD = {}

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(\[(\d+):0\])?\s*(\w+)\s*,?\s*$")


# ----------------------------------------------------------------------------
# Ports of the top
# ----------------------------------------------------------------------------

def ports(source):
    """(direction, width, name) of each port in the module header of SOURCE."""
    header = re.search(rf"module\s+{TOP}\b(?:\s*#\s*\(.*?\))?\s*\((.*?)\);",
                       source, re.S)
    if not header:
        raise ValueError(f"no header of module {TOP}")
    found = []
    for line in header.group(1).splitlines():
        line = line.split("//")[0]
        if not line.strip():
            continue
        match = PORT.match(line)
        if not match:
            raise ValueError(f"unreadable port line: {line.strip()}")
        direction, _, msb, name = match.groups()
        found.append((direction, int(msb) + 1 if msb else 1, name))
    if not any(d == "output" for d, _, _ in found):
        raise ValueError(f"module {TOP} has no outputs")
    return found


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------
# Reset falls 1 ns into the run, before the first clock edge. Outputs are read
# four times: 1 ns later with no clock edge yet, after three clock edges in
# reset, and two and six edges after release. A bit that is x or z at any of
# them counts.

def testbench(port_list):
    lines = ["`timescale 1ns / 1ps", "", "module reset_tb;", "",
             "    logic ref_ck = 1'b0;", "    logic rst_n  = 1'b1;"]
    for direction, width, name in port_list:
        if name in ("ref_ck", "rst_n"):
            continue
        if direction == "input":
            lines.append(f"    logic [{width - 1}:0] {name} = {width}'d{HELD.get(name, 0)};")
        else:
            lines.append(f"    logic [{width - 1}:0] {name};")
            lines.append(f"    logic [{width - 1}:0] unknown_{name} = '0;")
    connections = ",\n".join(f"        .{name} ({name})" for _, _, name in port_list)
    lines += ["", "    always #5 ref_ck = ~ref_ck;", "",
              f"    {TOP} dut (", connections, "    );", "",
              "    task automatic look();"]
    outputs = [(width, name) for direction, width, name in port_list if direction == "output"]
    for width, name in outputs:
        lines.append(f"        for (int i = 0; i < {width}; i++)")
        lines.append(f"            if ({name}[i] !== 1'b0 && {name}[i] !== 1'b1)")
        lines.append(f"                unknown_{name}[i] = 1'b1;")
    lines += ["    endtask", "",
              "    int unknown;", "",
              "    initial begin",
              "        #1 rst_n = 1'b0;",
              "        #1 look();",
              "        repeat (3) @(posedge ref_ck);",
              "        #1 look();",
              "        rst_n = 1'b1;",
              "        repeat (2) @(posedge ref_ck);",
              "        #1 look();",
              "        repeat (4) @(posedge ref_ck);",
              "        #1 look();",
              "        unknown = 0;"]
    for width, name in outputs:
        lines.append(f"        for (int i = 0; i < {width}; i++) unknown += unknown_{name}[i];")
    total = sum(width for width, _ in outputs)
    lines += [f'        $display("output bits {total}");',
              '        $display("unknown bits %0d", unknown);',
              "        $finish;", "    end", "", "endmodule", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

class ResetError(RuntimeError):
    """A reset test that could not compile, run or report."""


def unknown_bits(sources, top, folder):
    """Output bits of the top in TOP that are x or z at any look after reset."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = Path(top)
    if not top.is_file():
        raise ResetError(f"{top} is missing")
    try:
        bench = testbench(ports(top.read_text()))
    except ValueError as error:
        raise ResetError(str(error)) from error
    (folder / "reset_tb.sv").write_text(bench)

    log = folder / "reset.log"
    with open(log, "w") as out:
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-o", str(folder / "reset_tb.vvp"),
             str(folder / "reset_tb.sv")] + [str(path) for path in sources],
            stdout=out, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise ResetError(f"compilation failed, see {log}")
        simulated = subprocess.run(["vvp", "-n", str(folder / "reset_tb.vvp")],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        out.write(simulated.stdout)
    if simulated.returncode != 0:
        raise ResetError(f"simulation failed, see {log}")

    counted = re.search(r"^unknown bits (\d+)$", simulated.stdout, re.M)
    total = re.search(r"^output bits (\d+)$", simulated.stdout, re.M)
    if not counted or not total or int(total.group(1)) == 0:
        raise ResetError(f"no count in {log}")
    return int(counted.group(1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        count = unknown_bits(rtl.sources(folder / "cells"), RTL / f"{TOP}.sv", folder)
    except (ResetError, rtl.KitError) as error:
        sys.exit(f"reset: {error}")
    print(f"unknown_outputs = {count}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
