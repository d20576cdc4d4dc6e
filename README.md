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

The figures below come from the clean-clone CI run of `signoff run
signoff/rumflo.toml` on this release, except where the run column names
`make loop`. Every analog figure is from the schematic with estimated wire
loads, and nothing is drawn yet, so no figure is from an extracted layout.
Model figures come from the model bench, which runs the controller's RTL
around a plant measured from the blocks at the same corner.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 0.4 | 0.262 | 0.186 | 0.341 | dco, schematic |
| range_high (GHz) | at least 0.6 | 0.941 | 0.638 | 1.309 | dco, schematic |
| band_overlap (%) | at least 10 | 23.3 | 20.1 | 26.3 | dco, schematic |
| droop_stretch (%) | at least 5 | 21.0 | 22.9 | 17.2 | dco_driver, schematic |
| duty_cycle (%, stretch, 8 samples) | 47 to 53 | 49.96 to 51.4 | | | dco_driver, schematic |
| mux_pulse (%) | at least 40 | 49.6 | 49.7 | 49.9 | mux, schematic |
| fine_span (ps) | at least 458 | 808 | 1286 | 514 | fine_line, schematic |
| fine_inl (LSB, 8 samples) | at most 0.75 | | 0.009 to 0.015 | | fine_line, schematic and the controller's calibration |
| power (mW) | at most 6 | 2.32 | | | power, schematic |
| lock_time (us) | at most 3 | 1.28 | 1.37 | 1.20 | model |
| droop_min_period (%) | at least 98 | 99.86 | 99.92 | 99.79 | model |
| lock_typical, lock_corners (ppm) | at most 1000 | 221 | 336 | 160 | loop, model settling run |
| lock_flag | 1 | 1 | 1 | 1 | loop, model settling run |
| loop_count, loop_correction | 0, 1 | 0, 1 | 0, 1 | 0, 1 | loop, 24 cycles on transistors |
| lock_corners (ppm) | at most 1000 | 138 | 224 | 53 | make loop, whole loop on transistors |
| lock_flag | 1 | 1 | 1 | 1 | make loop, whole loop on transistors |
| model_agreement (%) | at most 20 | 0 | 2.6 | 0 | make loop, transistors against model |
| logic_failures, logic_scenarios | 0, at least 10 | 0, 19 | | | logic (Icarus around the model) |
| logic_reset | 0 unknown outputs | 0 | | | reset (Icarus) |

The whole closed transistor loop locks at every corner from a start 32 LSB
off, with the lock flag held and no false holdover, and settles in 422 to
462 ns from enable. It takes 2167 to 2567 s of CPU a corner, over the
specification's 30 minutes, so CI's loop bench runs the specification's two
shorter runs and model_agreement stays open in CI. The jitter estimate, the
controller's flow and the fine line's layout are not built yet. Rows not met
or not built are listed in signoff/pending.

## 3. Set-up

The whole closed loop at one corner, with every analog block as transistors
and the controller in co-simulation, is the main job. It runs from a preset
fine code 32 LSB off until the code has settled, then runs the model from
the same start and compares the two. It shows its set-up steps and the
simulated time as it runs, and prints its CPU time at the end. It takes over
40 minutes a corner.

```
make loop CORNER=tt
```

The model bench at one corner, and the plants of the logic bench at tt, ss
and ff, are made by the following targets.

```
make model CORNER=tt
make plants
```

The fine line's layout is drawn by Magic into build/layout by the following
target, which the test command runs first.

```
make layout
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
| Magic | draws the fine line from the kit's device generators (make layout) |
| IHP SG13G2 kit under $PDK_ROOT | device models and standard cells |
| Python 3 with NumPy, SciPy, Matplotlib and pytest | bench scripts, measurements, the model and tests |
| cocotb 2.1 | the model's harness around the controller in Icarus |

signoff is the project's sign-off. Its last line gives the verdict, and only
SIGNOFF PASS is signed off. `signoff run signoff/rumflo.toml` ends with
SIGNOFF OPEN while items of the specification are still open. The open items
are listed, each with its reason, in signoff/pending, which CI prints.

## 5. Layout of the repository

The folders are listed in the following table.

| Folder | Content |
|---|---|
| circuits/ | one hand-written subcircuit a block, and the analog top |
| layout/ | the Magic script that draws the fine line |
| rtl/ | the loop controller |
| model/ | the phase-domain model, its plant, cocotb harness and closed form |
| benches/ | the benches that sign-off runs, and their helpers |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tests/ | tests of the measurements, the model and the logic, with their cases |
| doc/ | the datasheet, the design review, the design failures and the plots |
