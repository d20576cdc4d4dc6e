# Rumflo

Rumflo is a forwarded-clock generator for the transmit side of a die-to-die
link on IHP SG13G2 at 1.2 V. A three-stage ring oscillator runs directly on
the shared digital supply, so a supply droop stretches the forwarded clock
together with the data path that it times. A frequency-locked loop at the
100 MHz reference rate sets the ring to N times the reference (N = 4, 5 or 6,
0.4 to 0.6 GHz). A coarse-fine time-to-digital converter is both the loop's
frequency detector and a built-in frequency-error monitor.

The technique that sets the design apart is droop-aware locking. The loop
measures the ring's frequency once per reference cycle, and an error beyond
the droop threshold freezes the PI filter with the code that it held before
the droop. The ring therefore stretches freely during a droop and returns to
its locked period afterwards, because the loop never integrates the droop.

## 1. Block diagram

The analog blocks are transistor-level SPICE on kit devices. The controller
is synthesisable SystemVerilog clocked by the received reference.

```
 ref_in ─► ref_rx ─► ref_ck ───────────────┬──────────────┬──────────────┐
                                           │              │              │
                      ┌── band[2:0] ◄──┐   ▼              ▼              ▼
 vdd (shared) ─► dco ─┤   fine[5:0] ◄──┤ tdc_coarse ─► residue_gen ─► fine_line
                      │                │  p[5:0]      start/stop      t[7:0]
                      ├─ n0 n1 n2 ─────┼──► edge_counter ─► q[3:0]      │
                      │                │                                │
                      │                └──── rumflo_ctrl (logic) ◄──────┘
                      │                      sequencer, band search, PI filter
                      │                      with droop freeze, lock, watchdog,
                      │                      calibration, monitor, registers
                      └─ ck_dco ─► clk_mux ◄─ ck_byp, sel, rst_n
                                     └─► lane_drv ─► lane load
```

## 2. Results

The figures below come from the clean-clone CI run of `make test` on
commit 7d8c802 (signoff/rumflo.toml, signoff/fine_line.toml,
signoff/dco.toml and signoff/startup.toml), except where the run column
names `make duty`. In that run every bench printed its figures. The
circuits and the logic are the same in this release, whose clean-clone CI
run ends signoff/rumflo.toml SIGNOFF OPEN on the rows of signoff/pending
alone, with its three planted faults caught (section 4). The fine
line is drawn, and every bench that holds it simulates its extracted layout.
The DCO is drawn and signed off on its own on its extracted layout by
signoff/dco.toml, while the benches of the whole IP still simulate its
schematic (datasheet, section 3.2). Every other analog block is a schematic
with estimated wire loads. Model figures come from the model
bench, which runs the controller's RTL around a plant measured from the
blocks at the same corner.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 0.4 | 0.262 | 0.186 | 0.342 | dco, schematic |
| range_high (GHz) | at least 0.6 | 0.943 | 0.640 | 1.312 | dco, schematic |
| band_overlap (%) | at least 10 | 23.3 | 20.1 | 26.3 | dco, schematic |
| droop_stretch (%) | at least 5 | 21.4 | 23.0 | 17.2 | dco_driver, schematic |
| duty_cycle (%, stretch, 8 samples) | 47 to 53 | 49.69 to 50.88 | 50.76 to 52.25 | 49.45 to 50.96 | dco_driver, schematic; ss and ff by make duty on commit 2528fb3, before the splitter redesign, outside CI |
| mux_pulse (%) | at least 40 | 49.6 | 49.7 | 49.9 | mux, schematic |
| fine_span (ps) | at least 458 | 845 | 1344 | 538 | fine_line, extracted line |
| fine_inl (LSB, 8 samples) | at most 0.75 | | 0.008 to 0.012 | | fine_line, extracted line and the controller's calibration |
| line_span (ps) | at least 458 | 841 | 1345 | 538 | line (signoff/fine_line.toml), extracted line alone |
| ring_high (GHz) | at least 0.6 | 0.743 | **0.488** | 1.063 | ring (signoff/dco.toml), extracted DCO alone; open at ss |
| tdc_reads, tdc_reads_slowest (wrong reads) | 0, 0 | | 0, **4** | | reads (signoff/startup.toml), analog top on the extracted DCO and line; slowest code open at ss |
| search_band, search_reads | 0, 0 | | 0, 0 | | search (signoff/startup.toml), band search at 1.14 and 1.18 V, controller in d_cosim |
| power (mW) | at most 6 | 2.48 | | | power, extracted line |
| period_jitter (ps rms) | at most 4 (stretch 2.5) | 0.195 | | | jitter, an estimate from the impulse sensitivity function and .noise, schematic |
| lock_time (us) | at most 3 | 1.88 | 2.05 | 1.88 | model, schematic DCO; on the drawn DCO only N = 4 is in range at ss (ring_high, pending) |
| droop_min_period (%) | at least 98 | 99.67 | 99.71 | 99.82 | model |
| lock_typical, lock_corners (ppm) | at most 1000 | 208.9 | 125.9 | 108.1 | loop, lock run on transistors |
| lock_flag | 1 | 1 | 1 | 1 | loop, lock run on transistors |
| lock_move | 1 | 1 | 1 | 1 | loop, lock run on transistors |
| settled error from the step run's start (ppm) | none | 377 | 327 | 380 | loop, model settling run |
| model_agreement (%) | at most 20 | 0 | 2.2 | 2.4 | loop, 32 LSB step on transistors against the model |
| loop_count | 0 | 0 | 0 | 0 | loop, step run on transistors |
| loop_correction | 1 | 1 | 1 | 1 | loop, step run on transistors |
| logic_failures, logic_scenarios | 0, at least 10 | 0, 20 | | | logic (Icarus around the model) |
| logic_reset | 0 unknown outputs | 0 | | | reset (Icarus) |
| flow_violations | 0 | 0 | | | flow, stock flow |
| flow_setup_slow, flow_setup_fast (ns) | at least 0 (plan 1 at slow) | 1.339, 1.792 | | | flow, slow and fast Liberty corners |
| flow_hold_slow, flow_hold_fast (ns) | at least 0 (plan 0.05) | 0.260, 0.065 | | | flow, slow and fast Liberty corners |
| flip-flops, free-running (plan) | at most 500, 200 | 570, 184 | | | flow, routed netlist |
| gate-level failures (plan) | 0 | 0 | | | flow, droop scenario on the routed netlist |
| logic_power (mW, plan) | at most 2 | 2.364 | | | flow, typical Liberty corner |

The loop bench runs two closed loops on transistors at every corner, side by
side, with the controller in co-simulation. The lock run starts 4.6 to 4.7
LSB from the tuning table's code and runs until the code has settled with
the flag up, then 32 more reference cycles. Its flag rose 410 to 580 ns
after the ring's enable, and it took 1,005 to 1,162 CPU-seconds, 1,129 to
1,265 with the set-up, within the specification's 30 CPU-minutes a corner.
The 32 LSB step run gives the count check, the correction and the
transistors' side of the model's agreement. Every read of the count agrees
with the ring's own edges at every corner, and the model's settling time
agrees with the transistors' within 2.4%. The drawn fine line passes DRC
and LVS, 8038 um2 with 357.4 fF of wiring. The ring's period jitter at
0.6 GHz is estimated at 0.195 ps rms, and the jitter bench prints the
model's jitter by source from the ring's own coefficients (datasheet,
section 8.5). Rows not met or not built are listed in signoff/pending.

The start-up configuration, signoff/startup.toml, runs the analog top with
the drawn DCO and fine line at ss, 125 C and 1.14 V, where the ring runs
slowest. Its reads bench reads the coarse TDC at band search's first code
and near 0.31 GHz with no wrong read, and its search bench runs band search
from enable without presets at 1.14 V and 1.18 V, keeps a band that holds
0.4 GHz at both and reads no count wrong on the way (datasheet, section
4.1). At the ring's slowest code there the count still settles after the
controller's read, which stands in signoff/pending.

The controller goes through the kit's stock OpenROAD flow in CI, on two
threads. It routed with no violation and keeps the plan's 1 ns of setup
margin at the slow corner and 50 ps of hold at both, and its routed netlist
passed the logic bench's droop scenario in Icarus. It holds 570 flip-flops,
184 of them on the free-running reference clock, in 11,969 cells, and draws
2.364 mW in lock at the typical corner from its own switching, so the whole
IP with the analog blocks' 2.48 mW draws 4.84 mW against the
specification's 6 mW. The flip-flops and logic_power miss the plan's 500
and 2 mW after three recorded attempts each. The locked limits mark both
out of reach, so they stay printed as unmet and stand in signoff/pending.
The flow took 1,082 CPU-seconds and 10.1 minutes.

## 3. Set-up

The loop bench at one corner, with every analog block as transistors and
the controller in co-simulation, is the main job. Its lock run starts from a
preset fine code at least 4 LSB off and runs until the code has settled
with the lock flag up, then 32 more reference cycles. The 32 LSB step run
goes beside it, and the model then runs from both starts. The bench shows
its set-up steps and the simulated time as it runs, and prints each run's
CPU time at the end. At tt it took 1,284 CPU-seconds and 12.5 minutes
(make loop on the tree of commit eb29f0e, at a machine load of about 5).

```
make loop CORNER=tt
```

The start-up benches on the drawn DCO run at ss by the following commands,
after make layout. The reads bench took 458 CPU-seconds and the search
bench 922 (signoff sim on the tree of commit be74b21, at a machine load of
about 6).

```
signoff sim signoff/startup.toml reads --corner ss
signoff sim signoff/startup.toml search --corner ss
```

The model bench at one corner, and the plants of the logic bench at tt, ss
and ff, are made by the following targets.

```
make model CORNER=tt
make plants
```

The layouts of the fine line and the DCO are drawn by Magic into
build/layout by the following target, which the test command runs first.
The second target runs the DCO's ring bench at every corner on the
schematic and on the extracted layout, outside CI, and gathers both into
build/ring.md. Its six runs took 873 CPU-seconds in all, 49 to 59 on the
schematic and 219 to 263 on the extracted layout (run one at a time on the
tree of commit 2b5b9aa, on a machine that held nothing else).

```
make layout
make ring
```

The flow bench alone, and the shortest benches at the crossings of the
specification's ranges outside CI, run by the following targets. The flow,
with its gate-level run and the controller's power, takes about 25
CPU-minutes and 14 minutes on two threads.

```
make flow
make crossings
```

The project's own tests, then sign-off on every configuration in signoff/,
are run by the test command. CI runs the same command through .ci/run.

```
make test
```

## 4. Tools

The project needs the following tools. The machine image provides all but
the Python packages, which .ci/run installs.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | every bench, and the controller in co-simulation |
| Icarus Verilog 13 | the logic benches, the model's harness and the controller in d_cosim |
| Magic | draws the fine line and the DCO from the kit's device generators (make layout) |
| OpenROAD flow scripts ($FLOW_HOME, ihp-sg13g2) with Yosys | the controller's stock flow, its corner reports and its power (the flow bench, and make flow) |
| IHP SG13G2 kit under $PDK_ROOT | device models, standard cells, and the cell models that every simulator of the controller takes for its clock gate |
| Python 3 with NumPy, SciPy, Matplotlib and pytest | bench scripts, measurements, the model and tests |
| cocotb 2.1 | the model's harness around the controller in Icarus |

signoff is the project's sign-off. Its last line gives the verdict, and only
SIGNOFF PASS is signed off. `signoff run signoff/rumflo.toml` ends with
SIGNOFF OPEN while items of the specification are still open. In this
release its open items are flow_flip_flops and logic_power, which the
locked limits mark out of reach after three attempts each. Sign-off reads
the record of each attempt from signoff/attempts/ and prints both rows as
unmet with their best figures (datasheet, section 9). The open items are
listed, each with its reason, in signoff/pending, which CI prints.

## 5. Layout of the repository

The folders are listed in the following table.

| Folder | Content |
|---|---|
| circuits/ | one hand-written subcircuit a block, and the analog top |
| layout/ | the Magic scripts that draw the fine line and the DCO, and their shared drawing steps |
| rtl/ | the loop controller |
| model/ | the phase-domain model, its plant, cocotb harness and closed form |
| benches/ | the benches that sign-off runs, and their helpers |
| signoff/ | the sign-off configurations, the locked limits, the open items and the attempt records |
| tests/ | tests of the measurements, the model and the logic, with their cases |
| doc/ | the datasheet, the design review, the design failures and the plots |
