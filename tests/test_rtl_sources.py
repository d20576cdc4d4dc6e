# ----------------------------------------------------------------------------
# test_rtl_sources.py   the kit's cell models copied for Icarus
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import rtl  # noqa: E402

CELL = """module cell_a (Q, D, CLK);
\toutput Q;
\tinput D, CLK;
\treg notifier;
\twire delayed_D, delayed_CLK;
\tihp_dff (Q, delayed_D, delayed_CLK, notifier);
\tspecify
\t\t(posedge CLK => (Q : D)) = (0.0,0.0);
\t\t$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
\tendspecify
endmodule
"""


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_specify_block_and_delayed_nets_go():
    text = rtl.strip(CELL + CELL.replace("cell_a", "cell_b"))
    assert "specify" not in text
    assert "delayed_" not in text
    assert text.count("ihp_dff (Q, D, CLK, notifier);") == 2
    assert text.count("module cell_") == 2


def test_unclosed_specify_block_fails():
    with pytest.raises(rtl.KitError, match="specify"):
        rtl.strip(CELL.replace("\tendspecify\n", ""))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "KIT_VERILOG", tmp_path / "nokit")
    with pytest.raises(rtl.KitError, match="missing"):
        rtl.cell_models(tmp_path / "cells")


def test_missing_sources_fail(tmp_path):
    with pytest.raises(rtl.KitError, match="no controller sources"):
        rtl.rtl_files(tmp_path)


# ----------------------------------------------------------------------------
# The kit's own copy
# ----------------------------------------------------------------------------

def test_clock_gate_passes_edges_only_while_enabled(tmp_path):
    bench = tmp_path / "gate_tb.sv"
    bench.write_text("""`timescale 1ns / 1ps
module gate_tb;
    logic clk = 1'b0, enable = 1'b0;
    logic gated_clk;
    int edges = 0;
    clock_gate gate (.clk(clk), .enable(enable), .gated_clk(gated_clk));
    always #5 clk = ~clk;
    always @(posedge gated_clk) edges++;
    initial begin
        #12 enable = 1'b1;
        #40 enable = 1'b0;
        #40 $display("edges %0d", edges);
        $finish;
    end
endmodule
""")
    sources = [bench, ROOT / "rtl" / "clock_gate.sv"] + rtl.cell_models(tmp_path / "cells")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "gate.vvp")]
                   + [str(path) for path in sources], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "gate.vvp")], check=True,
                         capture_output=True, text=True)
    assert "edges 4" in run.stdout
