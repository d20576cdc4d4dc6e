# Controller in d_cosim

The loop controller (rtl/rumflo_ctrl.sv) runs inside ngspice as an Icarus Verilog simulation in the d_cosim code model. `ctrl_cosim.sv` wraps it with its presets, divide ratio, gains and LUT fixed at compile time and writes them into the controller's registers after reset, and `ctrl_cosim.spice` gives it analog ports.

## 1. Building

`build.py` compiles the wrapper and the RTL into a bench's own run folder and returns the deck lines that include the subcircuit.

```python
from cosim.build import build

deck += build(folder, preset_band=3, preset_fine=57, n_div=5, ki=3.73, kp=2.0, lut=None)
deck += build(folder, preset_band=4, preset_fine=32, n_div=4, ki=3.0, kp=1.5, presets=False)
```

The arguments are listed in the following table.

| Argument    | Meaning                                                                  |
|-------------|--------------------------------------------------------------------------|
| folder      | run folder, which receives `ctrl_cosim.vvp` and where ngspice must run   |
| preset_band | band code for start and acquisition, 0 to 7                              |
| preset_fine | fine code for start and acquisition, 0 to 63                             |
| n_div       | divide ratio N, 4 to 6                                                   |
| ki, kp      | integral and proportional gains in fine LSB per cycle of frequency error |
| lut         | nine LUT entries in 1/256 of a coarse step, or None for the reset values |
| presets     | True (default) starts from the presets, False searches the band first    |

With presets False the control word sets enable, N and lut_override only, so the controller searches the band and measures its gains from enable, as after a reset. The preset write then goes unused and the measurement overwrites the written gains. lut_override stays set, so the given LUT stays in use, and it acts only at the first lock, where it skips the calibration.

The gains are rounded to the controller's 10-bit codes in units of 3/128 LSB per cycle (0 to 23.98). A value outside that range, a preset or N out of range, a LUT entry outside 0 to 1023 or a failed compilation raises `BuildError`.

## 2. Subcircuit

The subcircuit `ctrl_cosim` has the ports below, in this order. Inputs pass through `adc_bridge` with the threshold at half the supply above vss, and outputs through `dac_bridge` from 0 to the supply.

| Port              | Direction | Function                                              |
|-------------------|-----------|-------------------------------------------------------|
| ref_ck            | in        | reference clock                                       |
| rst_n             | in        | asynchronous reset, active low                        |
| p0 .. p5          | in        | arbiter decisions of tdc_coarse                       |
| q0 .. q3          | in        | edge_counter capture                                  |
| t0 .. t7          | in        | fine_line thermometer                                 |
| div16             | in        | ring divided by 16, the reference watchdog's clock    |
| dco_on            | in        | clk_mux reports its DCO side on                       |
| band0 .. band2    | out       | band code                                             |
| fine0 .. fine5    | out       | fine code                                             |
| dco_en            | out       | ring enable                                           |
| lock              | out       | lock flag                                             |
| frozen            | out       | filter frozen by a droop                              |
| bypass            | out       | clk_mux select, 1 selects the bypass clock            |
| ref_lost          | out       | reference lost, holdover                              |
| vdd, vss          | supply    | vss is the input reference, vdd is not used           |

The instance parameters are given in the next table.

| Parameter | Default | Meaning                                           |
|-----------|---------|---------------------------------------------------|
| vsupply   | 1.2     | output high level, and twice the input threshold  |
| tedge     | 50p     | output rise and fall time                         |
| tclkq     | 200p    | clock to output delay of the controller           |

```
xctrl ref_ck rst_n p0 p1 p2 p3 p4 p5 q0 q1 q2 q3 t0 t1 t2 t3 t4 t5 t6 t7
+     div16 dco_on band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5
+     dco_en lock frozen bypass ref_lost vdd 0 ctrl_cosim vsupply=1.2
```

## 3. Sequence

After rst_n rises the controller holds its own reset for two edges, and the wrapper writes the controller's registers on reference edges 3 to 15, one a cycle: preset, ki, kp, the nine LUT entries, and last control with enable, N, use_presets, gain_override and lut_override set. dco_en follows on edge 16, about 155 ns after rst_n, and acquisition starts from the preset codes six edges later. With presets False, band search starts six edges after dco_en from band 4 at fine code 32, and gain measurement sets fine code 16 once it has ended. tests/rtl/cosim_tb.sv checks these writes, the edge of dco_en, and the start of band search without presets. The controller reads p, q and t on the falling edge of ref_ck, and a measurement reaches the codes on the fourth rising edge after it was taken.

## 4. Notes

Only one Icarus simulation can live in one ngspice run, because libvvp holds global state. A second digital model in the same deck must be a Verilator library, and each d_cosim instance needs its own `irreversible` value. The controller's model uses 1.

ngspice lowers the case of paths in `sim_args`, so the subcircuit loads `ctrl_cosim.vvp` by a relative path and the deck must run in the build folder.

A d_cosim output delay below the largest time step lets an output leave at a truncated step rather than at its own time, with a warning. The controller's clock to output delay (tclkq, 200 ps) stays above the 50 steps a cycle of every loop run.
