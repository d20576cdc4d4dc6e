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

RESULTS_BENCHES

7. Results
==========

RESULTS_FIGURES

8. Open items
=============

Every row, bench, cell and fault of the specification that is not built or
not met stands in signoff/pending with its reason. CI prints that list on
every run.
