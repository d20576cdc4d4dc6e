# Loop model

The model runs the controller's own RTL (rtl/, top rumflo_ctrl) in Icarus
through cocotb, around a plant that steps the ring's phase between reference
edges. No Python copy of the controller exists. The plant's parameters come
from block simulations at a corner (model/measure.py), and the linear loop in
closed form (model/closed_form.py) gives bandwidth and peaking.

## 1. Files

The package holds the following modules.

| Module | Content |
|---|---|
| plant.py | Parameters (measured tuning, supply ratio, edge phases, tap times), Plant, supply and drift waveforms |
| harness.py | Harness, which drives rumflo_ctrl with a Plant one reference cycle at a time, and the register map |
| runner.py | simulate(), which builds rtl/ in Icarus and runs one async job in the cocotb process, and simulate_beside() for several jobs side by side |
| entry.py | the single cocotb test that simulate() runs |
| runs.py | the jobs of the model bench, the loop bench and the fine-line bench |
| closed_form.py | the z-domain loop, bandwidth, peaking and step response |
| noise.py | phase noise and jitter by source, and the code dither's lines |
| figures.py | lock time, shortest period and code dither from runs |
| measure.py | plant parameters from the DCO and fine-line decks at a corner |
| plants.py | copies a bench's plant into tests/cases (make plants) |

## 2. Plant

A plant is built from Parameters, loaded from a JSON file such as
tests/cases/plant_tt.json (written by `make plants`, never by hand).

```python
from model.plant import Parameters, Plant, droop, piecewise, constant
plant = Plant(Parameters.load("tests/cases/plant_tt.json"), start_phase=0.3)
plant.supply = droop(plant.parameters.vdd, start=2e-6, depth=0.10)
plant.drift = piecewise([(0, 0.0), (20e-6, 0.02)])   # +2% frequency ramp
```

The measurement takes fine code 0 of every band, each fine bit alone in
band 4, and the supply ratio at 0.88 and 1.10 of the corner's supply; the
fine span of every band (period63) is band 4's sum of bit steps, because
the fine capacitors load the same stages in every band.

supply and drift take an array of times in seconds and return volts and a
fractional frequency offset. They can be replaced at any time. The ring's
frequency is 1 / period(band, fine) times the supply ratio times (1 + drift).

The plant's state is read directly: plant.band, plant.fine, plant.enabled,
plant.dco_on, plant.phase (ring cycles), plant.rises (n0 rise times).
plant.periods(since) gives the ring periods from a time on. Parameters
give period(band, fine), kdco_hz(band, fine) and supply_gain(vdd) for a
scenario's own expected values.

## 3. Harness

A scenario is an async function that takes the controller (dut) and builds a
Harness around a Plant.

```python
from model.harness import Harness, CONTROL, STATUS, control_word
harness = Harness(dut, plant)
await harness.reset()                     # 4 cycles in reset, 4 released
await harness.start(5)                    # control = enable, N = 5
record = await harness.run(600, until=lambda r: r["lock"] == 1)
status = await harness.read(STATUS)
await harness.write(CONTROL, control_word(6))
await harness.run(40, reference=False)    # reference stopped, ring runs on
```

Each step() is one reference period from the next rising edge. The plant is
stepped to the edge, which the TDC measures; p, q and t and the controller's
new codes take effect 1 ns later; the controller reads p, q and t on the
falling edge; div16 toggles at the ring's own times, also while the
reference is stopped. step() returns a record (time, band, fine, dco_en,
dco_on, lock, frozen, ref_lost, reference), also kept in harness.records.
Harness.value(name) reads any output and raises UnknownValue on X or Z.

write(address, data) drives the strobe on this cycle's falling edge, so it
lands on the rising edge that opens the next step. read(address) returns
bus_rdata at once. start(n, preset=(band, fine), ki=, kp=, lut=[9 entries])
writes the given registers and sets use_presets, gain_override and
lut_override for those that are given.

## 4. Running a job

simulate() builds rtl/ once in FOLDER/icarus and runs the job in one vvp
process. simulate_beside() runs several jobs, each in its own folder and
Icarus process, one job a thread, and returns their results in order.

```python
from model import runner
result = runner.simulate("my_package.my_module:my_job", {"cycles": 100}, folder)
```

The job is called as `await my_job(dut, cycles=100)` and must return what
JSON can hold. A job that raises leaves no result, and simulate() raises
RunError naming the log. The cocotb module is model.entry; keep job modules
out of the names that `pytest tests` collects.

## 5. Model bench

benches/model.py measures the blocks at its corner (about 170 to 200 CPU
seconds), writes plant.json to its run folder and runs one job for each
N side by side. Each job holds lock time from reset at eight starting
phases, a lock with calibration that gives the controller's own band, fine
code, gains and LUT and 512 cycles of code activity, then 10% droops at
eight onsets and droops of 1 to 9% at two onsets, each started from those
settings with every override set. Bandwidth and peaking come from the closed form with
the Kdco of the locked code and the read-back gains.

## 6. Functions for other benches

model.loop.fine_codes() runs the N = 5 start of the transistor loop (preset
codes, gains, LUT and starting phase) and returns the fine code at every
reference cycle. model.loop.calibrated_lut() runs the controller's own
code-density calibration on given tap times and returns the LUT read back.

## 7. Noise

model/noise.py is the loop's noise part, in closed form. It takes the loop of
closed_form.py at a locked code, G = K z^-(L+1) (Kp + Ki / (1 - z^-1)) with
K = Kdco Tref, and carries each source from its point of entry to the ring's
output phase, sampled at the reference edges. Phases are in ring cycles and
densities two-sided in cycles^2/Hz, so L(f) is (2 pi)^2 times the density.
The sources and their transfers are listed in the following table.

| Source | At its entry | To the output |
|---|---|---|
| ring | white FM, sigma_T^2 = c T, times 1 + fc / f for flicker FM | 1 / (1 + G), a high-pass |
| TDC | white, each reading's variance sum(w^3) / (12 sum(w)) over the fine bins w inside the coarse step, LSB^2 / 12 for equal bins | -G / (1 + G), a low-pass |
| reference | a floor in dBc/Hz, -150 by default | N G / (1 + G), a low-pass |
| code dither | a record of fine codes in lock, as lines, or the model's period dither as white rounding of the same rms | the record as it is, or 1 / (1 + G) |

by_source() gives every source's density at the output and its rms jitter
from 10 kHz to the reference's Nyquist frequency (50 MHz), with the limits
taken in either order. The total sums the ring, the TDC and the reference,
and stands only when the ring's c is given. The dither is deterministic and
is reported apart from it. The ring's period jitter is sqrt(c T).

```python
from model import noise
from model.plant import Parameters
parameters = Parameters.load("tests/cases/plant_tt.json")
result = noise.by_source(parameters, ring_c, 5, band, fine, ki, kp,
                         ring_flicker_corner=fc, dither_codes=codes)
result.sources["tdc"].jitter_s, result.total.jitter_s, result.dither.jitter_s
```

The ring's c and flicker corner fc come from the jitter bench, which gives
L(f) = f0^2 (c / f^2 + c_f / f^3), so fc = c_f / c. After its own ring
measurement the jitter bench locks the controller on the committed plant of
its corner at N = 5, records 4096 fine codes in quiet lock, and runs
budget(), which gives each random source's jitter, their root sum of
squares, and the code dither's period jitter (the rms of the record's
periods) and lines. It writes its inputs and figures to noise_budget.json
in its run folder. load_budget() reads that file back, recomputes every
figure from the inputs and fails on a missing file, a garbled input or a
figure that its inputs do not give. The model bench shares no result with
the jitter bench, so it prints the TDC's and the reference's jitter alone
(tdc_jitter_ps and reference_jitter_ps, worst over N, with no row).

doc/plots/plot_phase_noise.py draws doc/plots/phase_noise.png from a jitter
bench's run folder, as in the following commands.

```
signoff sim signoff/rumflo.toml jitter --corner tt --out build/jitter_tt
python3 doc/plots/plot_phase_noise.py build/jitter_tt/spec/jitter/tt
```

The TDC's white model holds only where the sampled residue moves over
several fine codes between reference edges. In lock at an integer N it moves
little, so the real reading error is correlated, and it shows in the model
as the code's limit cycle, which the dither's lines carry. The two are
therefore not independent, and only the lines are a simulated result.
