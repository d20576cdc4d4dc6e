.. ----------------------------------------------------------------------------
.. datasheet.rst   Rumflo forwarded-clock generator, first-cut datasheet
.. ----------------------------------------------------------------------------

=========================================
Rumflo forwarded-clock generator
=========================================

1. Description
==============

Rumflo generates the forwarded clock for the transmit side of a die-to-die
link on SG13G2 at 1.2 V. A three-stage ring oscillator runs on the shared
digital supply, so a supply droop stretches the clock together with the data
path. A frequency-locked loop at the 100 MHz reference rate sets the ring to
N times the reference, with N from 4 to 6 (0.4 to 0.6 GHz). A coarse-fine
time-to-digital converter (TDC) measures the ring's phase at every reference
edge and serves as the loop's frequency detector.

A per-cycle frequency error beyond the droop threshold freezes the loop
filter with the code from before the droop, so the ring stretches freely
during the droop and returns to its locked period afterwards.

This datasheet describes the first cut. Every analog block is a schematic on
kit devices with estimated wire loads. Nothing is drawn yet. Each figure in
section 7 names the run that made it.

2. Ports
========

The analog top, rumflo_core, has the ports in the following table.

=================== ========= ===============================================
Port                Direction Function
=================== ========= ===============================================
ref_in              in        100 MHz reference from the pad
en_in               in        ring enable from the controller
band_in[2:0]        in        band code from the controller
fine_in[5:0]        in        fine code from the controller
ck_byp              in        bypass clock
sel                 in        output select, 1 selects the bypass clock
rst_n               in        asynchronous reset of the output mux
lane                out       forwarded clock into the lane
p[5:0]              out       coarse decisions of the TDC
q[3:0]              out       ring edge count captured by the TDC
t[7:0]              out       fine-line thermometer code
ref_ck              out       received reference, the controller's clock
div16               out       ring divided by 16, free running
dco_on              out       DCO side of the output mux enabled
vdd                 supply    shared digital supply of the ring and the TDC
vddl                supply    lane driver supply
vss                 supply    ground
=================== ========= ===============================================

The controller, rumflo_ctrl, runs on ref_ck. Its ports are given in the next
table. The gain and preset inputs stand in for the gain measurement, band
search and register block of the full controller.

=================== ========= ===============================================
Port                Direction Function
=================== ========= ===============================================
ref_ck              in        clock
rst_n               in        asynchronous reset, active low
enable              in        starts the loop
n_div[2:0]          in        divide ratio N, 4 to 6
preset_band[2:0]    in        band for acquisition
preset_fine[5:0]    in        fine code at the start of acquisition
gain_ki[9:0]        in        integral gain, 3/128 LSB per cycle of error
gain_kp[9:0]        in        proportional gain, same unit
p, q, t             in        TDC outputs, read on the falling edge of ref_ck
lut_we, lut_addr,   in        write port of the fine-code table
lut_data[9:0]
dco_en              out       ring enable
band[2:0]           out       band code
fine[5:0]           out       fine code
lock                out       lock flag
frozen              out       loop filter frozen by a droop
=================== ========= ===============================================

3. Blocks
=========

The blocks are listed in the following table. Each is one subcircuit in
circuits/.

=============== ===============================================================
Block           Function
=============== ===============================================================
ref_rx          Schmitt-trigger receiver of the reference
dco             three identical NAND stages with switched MOS capacitor banks,
                a 3-bit band and a 6-bit fine code, buffered output ck_dco
                with equal dummy buffers on the other two nodes
edge_counter    4-bit TSPC counter on n0, captured on ref_s, with a
                free-running divide-by-16 output
tdc_coarse      six MUTEX arbiters on the six ring edges, the only decision
                for the coarse code, the stop edge and the count capture
residue_gen     stop is the first ring edge after the reference, start is the
                reference through a matched dummy path
fine_line       tapered rsil and cap_cmim line with eight taps, tap buffers,
                MUTEX arbiters and a latched thermometer code
clk_mux         glitch-free two-input clock mux with falling-edge
                synchronisers, an asynchronous reset and the dco_on state
lane_drv        tapered CMOS driver on its own supply
=============== ===============================================================

4. Loop
=======

4.1 Phase and error
-------------------

At each reference edge the TDC gives the coarse code c, the number of ring
edges passed since n0 rose, the captured count q and the fine-line code m.
The ring's phase is

    Phi = count + (c + 1 - LUT(m)) / 6 cycles, with count = q - 1 where c >= 3,

because the fine line measures the time left to the next ring edge. LUT(m)
is that residue as a share of a coarse step. The measured ratio is
M = Phi[k] - Phi[k-1] modulo 16, and the error is e = N - M.

4.2 Filter
----------

The integrator adds Ki times e every reference cycle, and the fine code is
the integrator plus Kp times e, rounded and clamped to 0 to 63. The loop gain
per cycle for a 1 MHz bandwidth is 2 pi times 1 MHz over 100 MHz, 0.063, so
Ki is set from the measured oscillator gain Kdco times Tref as
Ki = 0.063 (1 + Kp Kdco Tref) / (Kdco Tref). A measurement reaches the fine
code four rising edges of ref_ck after it is taken.

The fixed-point formats are listed in the following table.

=============== ================================================================
Quantity        Format
=============== ================================================================
Phi             15 bits in 1/1536 cycle, wrapping at 16 cycles
e               16 bits signed, same unit
LUT entry       10 bits in 1/256 of a coarse step
Ki, Kp          10 bits in 3/128 LSB per cycle of error
integrator      6 integer and 16 fractional bits, clamped to 0 to 63
=============== ================================================================

4.3 Droop freeze and lock
-------------------------

In lock, the filter freezes when a single error exceeds 5% of N, keeping the
code that it held before that cycle. It also freezes when the mean error over
four cycles exceeds 1.5% of N, and then restores the code from before those
four cycles, so that a droop just under the single-cycle threshold is not
integrated either. The freeze releases after four cycles in which both tests
are quiet. A freeze that lasts 64 reference cycles clears the lock flag and
returns the loop to acquisition, so that a lasting supply step is retuned
rather than held. Every compare is on the magnitude, so a supply step up
freezes as a droop does.

The lock flag rises when the mean error over 16 cycles is below 0.5% of N. A
freeze keeps the flag.

5. Operation
============

After reset the sequencer waits for enable, raises dco_en for eight cycles
of start-up, and then acquires from the preset band and fine code. The loop
enters lock when the lock detector settles.

The output mux switches between the ring and the bypass clock without a
short pulse. Each side turns off only while its own clock runs, so the ring
must keep running until dco_on falls after a switch to bypass. The mux's
asynchronous reset turns both sides off.

6. Verification
===============

The benches are listed in the following table. Each runs under sign-off at
the typical, slow and fast corners of the specification.

======================= ================================================== ===========
Bench                   What it runs                                       CPU at tt
======================= ================================================== ===========
ref_rx                  receiver from a pad-like source, ramps for the     6 s
                        thresholds
dco                     ring with its loads, 8 bands at 5 fine codes, and  136 s
                        a second run at 90% supply
counter                 counter at 0.28 and 0.94 GHz, captures, and 40     54 s
                        cycles with ref_s stopped
fine_line               tdc_coarse, residue_gen, fine_line and the         703 s
                        counter, the reference stepped over a whole ring
                        cycle in 48 steps
mux                     clk_mux and lane_drv, 16 select phases each way    134 to 180 s
dco_driver              ring, mux and driver into the lane load, codes     79 to 87 s
                        near 0.6 GHz, 10% supply step with 1 ns edges
power                   every analog block at 0.6 GHz, codes held          about 5 min
loop                    the analog top on transistors with the controller  2932 s
                        in d_cosim, 2 us from a start 32 LSB off
reset                   the controller in Icarus after reset               1 s
======================= ================================================== ===========

The loop bench first measures its own DCO table near N = 5 and the fine
line's tap thresholds at the corner. It then presets the band and a fine code
32 LSB from the locked code towards the band's middle, sets Ki from the
measured oscillator gain with Kp = 2 LSB per cycle, builds the ideal LUT from
the thresholds, and runs 2 us at 50 steps a ring cycle. The settled error is
the mean frequency over the last 32 reference cycles from the ring's own
edges.

The transistor loop takes more than the 30 minutes a corner that the
specification allows for a single run. The fallback that the specification
names is planned as two runs at each corner: the settling run on the
behavioural ring and TDC fitted to that corner's block benches (the make
target loop-behavioural, which runs the same controller in d_cosim), and ten
reference cycles on transistors alone, started in lock, which must show the
right count and a correction of the right sign. The fallback is not built
into sign-off yet. The single whole-transistor run stays the figure until it
is.

7. Results
==========

The following table gives the first-cut figures. Each comes from a schematic
simulation with estimated wire loads, made by
``signoff sim signoff/rumflo.toml BENCH --corner CORNER --samples 0`` on the
committed circuits. No figure comes from an extracted layout, because
nothing is drawn yet.

=========================== ============== ======= ======= ======= ============
Figure                      Limit          tt      ss      ff      Bench
=========================== ============== ======= ======= ======= ============
lowest frequency (GHz)      at most 0.4    0.264   0.187   0.344   dco
highest frequency (GHz)     at least 0.6   0.968   0.655   1.349   dco
band overlap (%)            at least 10    23.3    20.1    26.4    dco
fine step (% of frequency)  budget 0.35    0.263   0.248   0.281   dco
supply sensitivity (%/%)    budget 0.8     1.90    1.97    1.72    dco
droop stretch (%)           at least 5     21.2    22.6    17.2    dco_driver
duty cycle at the lane (%)  47 to 53       50.1    51.2    50.0    dco_driver
shortest mux pulse (%)      at least 40    49.6    49.7    49.9    mux
fine-line span (ps)         at least 458   808     1286    515     fine_line
largest phase step error    project row    0.22    0.42    0.13    fine_line
(coarse steps)
counter capture errors      project row    0       0       0       counter
receiver delay (ps)         none           299     375     235     ref_rx
receiver hysteresis (mV)    at least 60    121     117     108     ref_rx
analog power at 0.6 GHz     at most 6      2.31                    power
(mW)
settled error (ppm)         at most 1000   266     202     open    loop
lock flag held              1              1       1       open    loop
settling time (ns)          none           466     476             loop
unknown outputs after       0              0                       reset
reset
=========================== ============== ======= ======= ======= ============

At ff the DC operating point of the whole loop deck does not converge, so
the loop bench stops before its transient, and the row stays open.

The DCO draws 1.56 mW at 0.605 GHz at tt in a separate deck, against its
1.5 mW share of the plan. The behavioural loop, with a tuning table and tap
thresholds made up for the logic's tests rather than fitted to a corner,
settles to 88 ppm with the lock flag held (model run, loop-behavioural at tt).

The DCO tuning curves at tt, from the dco bench's table, are shown in
doc/plots/dco_tuning_tt.png.

8. Open items
=============

Every row, bench, cell and fault of the specification that is not built or
not met stands in signoff/pending with its reason. CI prints that list on
every run.
