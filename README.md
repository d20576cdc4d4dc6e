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

The figures below are from schematic simulations with estimated wire loads,
each made by `signoff sim signoff/rumflo.toml BENCH --corner CORNER --samples 0`
on the committed circuits. Nothing is drawn yet, so no figure is from an
extracted layout. CI's `signoff run` repeats every bench at every corner and
prints its own figures.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | at most 0.4 | 0.264 | 0.187 | 0.344 | dco |
| range_high (GHz) | at least 0.6 | 0.968 | 0.655 | 1.349 | dco |
| band_overlap (%) | at least 10 | 23.3 | 20.1 | 26.4 | dco |
| droop_stretch (%) | at least 5 | 21.2 | 22.6 | 17.2 | dco_driver |
| duty_cycle (%, stretch) | 47 to 53 | 50.1 | 51.2 | 50.0 | dco_driver |
| mux_pulse (%) | at least 40 | 49.6 | 49.7 | 49.9 | mux |
| fine_span (ps) | at least 458 | 808 | 1286 | 515 | fine_line |
| power (mW) | at most 6 | 2.31 | | | power |
| lock_typical (ppm) | at most 1000 | 266 | | | loop |
| lock_corners (ppm) | at most 1000 | 266 | 202 | open | loop |
| lock_flag | 1 | 1 | 1 | open | loop |
| logic_reset | 0 unknown outputs | 0 | | | reset (Icarus) |

The transistor closed loop at tt locked from a start 32 LSB off, with the lock
flag up at 664 ns and held to the end of the 2 us run. The run took 2746 s of
CPU, plus 186 s to measure its own DCO table and fine-line thresholds, which
is over the 30 minutes a corner that the specification allows for a single
run. At ss the loop settled to 202 ppm with the flag held (2677 s of CPU). At
ff the DC operating point of the whole deck does not converge, so the bench
stops before its transient. Rows not met or not built yet are listed in signoff/pending.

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
| rtl/ | the loop controller |
| model/ | the phase-domain model, its plant, cocotb harness and closed form |
| benches/ | the benches that sign-off runs, and their helpers |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tests/ | tests of the measurements, the model and the logic, with their cases |
| doc/ | the datasheet, the design review, the design failures and the plots |
