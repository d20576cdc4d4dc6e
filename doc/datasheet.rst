.. ----------------------------------------------------------------------------
.. datasheet.rst   Rumflo forwarded-clock generator datasheet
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

The fine line and the DCO are drawn. The other analog blocks are schematics
on kit devices with estimated wire loads. The controller is synthesisable
SystemVerilog with band search, gain measurement, LUT calibration, band
tracking, a reference watchdog with holdover, and a register block. A
phase-domain model runs the controller's own RTL around a plant measured
from the blocks. Each figure in section 8 names the run that made it.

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
table. Its registers are described in section 5.

=================== ========= ===============================================
Port                Direction Function
=================== ========= ===============================================
ref_ck              in        received reference, the controller's clock
rst_n               in        asynchronous reset, active low
div16               in        ring divided by 16, the watchdog's clock
dco_on              in        DCO side of the output mux enabled
p[5:0]              in        coarse decisions, read on the falling edge
q[3:0]              in        captured count, read on the falling edge
t[7:0]              in        fine-line thermometer, read on the falling edge
bus_addr[7:0]       in        register address
bus_write           in        write strobe, one ref_ck cycle
bus_wdata[15:0]     in        write data
bus_rdata[15:0]     out       read data of bus_addr, combinational
dco_en              out       ring enable
band[2:0]           out       band code
fine[5:0]           out       fine code
bypass              out       output mux select, 1 selects the bypass clock
lock                out       lock flag
frozen              out       loop filter frozen by a droop
ref_lost            out       reference lost, holdover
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
edge_counter    4-bit TSPC ripple counter on n0, each bit captured on
                ref_s one copy of a ripple hop after the bit below, with a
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

3.1 Fine line layout
--------------------

The fine line is drawn, and every bench of the whole IP simulates its
extracted layout. layout/fine_line.tcl draws it in Magic
from the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, rsil and
cap_cmim), and make layout writes its GDS into build/layout. It measures
259 um by 31 um (8038 um2). Sign-off extracts it with capacitance only, and
every bench that holds the fine line simulates that extracted netlist.

The eight tap cells stand in one row at a 28 um pitch over the RC line, and
each line node lies directly below its tap, with its 80 fF MIM unit beside
it. R1 to R5 are single rsil devices. R6 and R7 are drawn as 3 and 5 series
pieces folded down the line's rows, and their extra contact heads make the
last two tap steps about 11% longer than the others, which the LUT trims.
The input inverters, the line driver and stop1 stand left of the line in the
tap row's style, with the start and stop paths drawn alike, and the strobe
generator sits in a mirrored row below them. Each stop branch driver stands
in a gap of the tap row and fans out as an H-tree, so every arbiter has the
same stop wire. vss runs along the bottom edge and vdd along the top, so
neighbouring lanes can abut.

The tap cell is 19.2 um by 7.5 um. Its 22 transistors are drawn as eleven
gate columns, each a pmos above an nmos on one poly gate, with a Metal2
channel between the two rows. The MUTEX's two halves are mirror images, and
the extracted wire on their outputs x and y agrees within 0.04 fF in all
eight taps. The tap buffer's gate is the only load that the cell puts on the
line.

The extracted layout carries 357.4 fF of wiring. The largest nets are
start_n (39.6 fF), strobe_n (36.3 fF, 14.1 fF of it to start_n), strobe
(34.4 fF), stop1 (25 fF) and the two stop branches (15 to 16 fF each), and
each line node carries 4.1 to 5.4 fF. The strobe drivers are 2 um nmos and
4 um pmos in two columns each, so the strobe reaches the rail 0.27 ns after
the pulse at ss, -40 C and 1.14 V, and stays above 90% of the supply for
0.41 ns. The hold check writes each latch high and low, codes 2, 6 and 2 a
reference period apart. The controller reads t on the reference's falling
edge, about 5 ns after the measurement.

The following table gives the line's span, from the first to the last tap
decision, on the schematic and on the extracted layout. The line bench
drives the block alone (signoff/fine_line.toml, bench line).

======= ==================== ==================== ============
Corner  Schematic (ps)       Extracted (ps)       Limit (ps)
======= ==================== ==================== ============
tt      814                  841.4                at least 458
ss      1298                 1344.8               at least 458
ff      518                  537.8                at least 458
======= ==================== ==================== ============

The schematic column is the CI run of the release before the layout, with
the wire estimates that the layout replaced, and the extracted column the
CI run of this release. The fine_line bench, with the real TDC around the
line, gives 845, 1344 and 538 ps on the extracted line against 808, 1286
and 514 ps on the schematic. The extracted tap times in ps,
taps 0 to 7, are -3.7, 111.2, 228.2, 345.1, 462, 583, 713.2 and 841.4
at tt, 1.4, 182, 365.6, 551.2, 737.8, 931.6, 1139.2 and 1344.8 at ss, and
-0.5, 72.5, 145, 221, 295.8, 371.6, 455.7 and 537.8 at ff (line bench of
the same CI run).

3.2 DCO layout
--------------

The DCO is drawn by layout/dco.tcl in Magic from the kit's device
generators, and make layout writes its GDS beside the fine line's. It
measures 75.2 um by 52.8 um (3970 um2) and passes the kit's DRC and LVS
(signoff/dco.toml). Its picture is doc/plots/dco_layout.png, drawn by
doc/plots/plot_layout.py. Sign-off extracts it with capacitance only. The
whole IP still simulates the DCO's schematic, and the drawn DCO is signed
off on its own with the ring bench of signoff/dco.toml.

The three stages stand as identical columns, each with its stage devices,
its output node's band and fine banks and its output or dummy buffer. The
columns run stage 1, stage 3, stage 2 from the left, so n1 crosses two
column pitches and n0 and n2 one. Each ring node runs on its own Metal3
track of 41.05 um between vss shields to the right edge, where n0, n1 and
n2 face the TDC and counter, and n0 and n2 carry one pitch of matched wire
so that every node has the same wire. The 18 code lines run across the
columns from the line drivers at the left end, and the enable delay stands
beside them.

The extracted wiring on each ring node is given in the following table,
every capacitor of the extracted netlist on the node summed (signoff
extract signoff/dco.toml dco on commit 2b5b9aa). The rest of each total is
mostly coupling to the code lines. Device capacitance sits in the
transistor models.

====== ========== ========== ========== =====================
Node   Total (fF) To vss     To vdd     To other ring nodes
====== ========== ========== ========== =====================
n0     60.55      18.24      11.48      4.05
n1     60.42      18.09      11.80      3.34
n2     60.10      18.51      11.85      3.35
====== ========== ========== ========== =====================

The ring's wire outside the cell is one subcircuit, circuits/ring_wire.spice,
which the analog top and every bench that loads the ring place on n0, n1
and n2. It holds 6 fF a node for 30 um from the cell's edge to the TDC and
counter. Where a bench simulates the schematic it adds 9 fF a node for the
wire inside the cell, so the whole IP keeps the 15 fF a node of its earlier
estimate. The drawn cell carries four times that estimate inside it.

The ring bench runs the DCO alone, driving its output buffer and dummies,
with the counter's, coarse TDC's and residue generator's input stages on
each node, at the band ends of every band. Its power run holds the code
nearest 0.6 GHz with the DCO alone on its own supply. The following table
gives the schematic and the extracted DCO side by side (make ring on the
tree of commit 2b5b9aa). The band step is the step between neighbouring
bands' slow ends over the narrower band's fine span, at its largest.

=========================== ======= ======= ======= ======= ======= =======
Figure                      tt      tt      ss      ss      ff      ff
                            sch.    extr.   sch.    extr.   sch.    extr.
=========================== ======= ======= ======= ======= ======= =======
range_low (GHz)             0.262   0.249   0.186   0.174   0.342   0.329
range_high (GHz)            0.943   0.743   0.640   0.488   1.312   1.063
band overlap (%)            23.3    22.6    20.1    19.4    26.3    25.7
band step over fine span    0.767   0.774   0.799   0.806   0.737   0.743
worst edge step off T/6 (%) 1.87    2.19    2.55    2.07    1.38    1.57
power run frequency (GHz)   0.592   0.594   0.589   0.488   0.594   0.595
ring power (mW)             1.557   1.575   0.974   0.979   2.385   2.403
=========================== ======= ======= ======= ======= ======= =======

range_high on the extracted DCO misses the specification's 0.6 GHz at ss
and stands in signoff/pending. Wire adds the same capacitance at every
setting, so the fastest band falls to 0.76 to 0.81 of the schematic's and
the slowest to 0.94 to 0.96. At ss the extracted ring cannot reach 0.6 GHz,
so its power is given at its fastest code. At the same frequency the drawn
ring draws within 1.2% of the schematic's power, because it reaches it in a
faster band with less switched capacitance.

The six coarse steps at the power run's code are given in the following
table, each as its deviation from T/6 in %. Step k runs from ring edge k
to edge k + 1, in the order n0 rise, n1 fall, n2 rise, n0 fall, n1 rise,
n2 fall. The steps alternate between the stages' falling and rising
outputs, the falling output the faster at tt and ff and the slower at ss,
and show no pattern by node, because every node carries the same wire.

====== ======= ======= ======= ======= ======= =======
Step   tt      tt      ss      ss      ff      ff
       sch.    extr.   sch.    extr.   sch.    extr.
====== ======= ======= ======= ======= ======= =======
0      -1.15   -2.00   0.70    0.19    -0.37   -0.86
1      1.15    2.00    -0.70   -0.18   0.38    0.86
2      -1.15   -2.08   0.72    0.07    -0.38   -0.94
3      1.09    2.10    -0.83   -0.04   0.34    0.96
4      -1.04   -2.09   0.87    0.04    -0.30   -0.93
5      1.10    2.07    -0.76   -0.08   0.33    0.91
====== ======= ======= ======= ======= ======= =======

The band edges in GHz are given in the following table, the slow end
(fine code 0) and the fast end (fine code 63) of each band.

====== ============== ============== ============== ============== ============== ==============
Band   tt sch.        tt extr.       ss sch.        ss extr.       ff sch.        ff extr.
====== ============== ============== ============== ============== ============== ==============
0      0.262 to 0.294 0.249 to 0.277 0.186 to 0.208 0.174 to 0.192 0.342 to 0.387 0.329 to 0.369
1      0.287 to 0.327 0.270 to 0.304 0.203 to 0.230 0.189 to 0.211 0.375 to 0.431 0.359 to 0.407
2      0.317 to 0.367 0.296 to 0.337 0.225 to 0.258 0.206 to 0.233 0.416 to 0.485 0.395 to 0.454
3      0.355 to 0.418 0.328 to 0.379 0.251 to 0.293 0.227 to 0.260 0.466 to 0.555 0.439 to 0.513
4      0.403 to 0.485 0.367 to 0.432 0.284 to 0.339 0.253 to 0.294 0.531 to 0.649 0.493 to 0.590
5      0.465 to 0.579 0.416 to 0.502 0.327 to 0.402 0.286 to 0.339 0.616 to 0.781 0.564 to 0.693
6      0.550 to 0.718 0.481 to 0.599 0.386 to 0.493 0.328 to 0.400 0.734 to 0.980 0.657 to 0.839
7      0.674 to 0.943 0.570 to 0.743 0.469 to 0.639 0.385 to 0.488 0.907 to 1.312 0.787 to 1.063
====== ============== ============== ============== ============== ============== ==============

4. Loop
=======

4.1 Phase and error
-------------------

At each reference edge the TDC gives the coarse code c, the number of ring
edges passed since n0 rose, the captured count q and the fine-line code m.
The ring's phase is

    Phi = count + (c + 1 - LUT(m)) / 6 cycles, with count = q - 1 where c >= 1,

because the fine line measures the time left to the next ring edge. LUT(m)
is that residue as a share of a coarse step. The measured ratio is
M = Phi[k] - Phi[k-1] modulo 16, and the error is e = N - M. The controller
keeps the count modulo 16 and the fraction apart, and subtracts the counts
modulo 16 and the fractions plainly, so M needs no wrap of its own. That M
equals the advance modulo 16 cycles for every ring from 1.5 to 14.5 cycles
a reference cycle, which holds the ring's whole range of 1.9 to 13.1 where
q is captured before the read (below), and a stopped ring reads an advance
near zero.

The count is captured once a reference cycle. When the first edge after the
reference is e1 (c = 0), n0 has not risen since the reference, and the
capture follows the arbiters' decision. Otherwise it follows the next n0
rise, so q holds that rise too. Only the e1 arbiter picks between the two.
A near-tie at any other edge changes neither the capture nor the count, and
a late e1 decision still has five sixths of a cycle before the next n0
rise. A capture after an n0 rise comes while the counter's ripple still
runs, so each count bit is captured one ripple hop after the bit below it,
through a copy of the hop, and the four bits read one count.

q settles at most five sixths of a ring cycle after the reference and the
chain from the n0 rise that it holds, and the controller reads p, q and t at
the reference's fall, 5 ns after the rise. At ss, 125 C and 1.14 V the chain
takes 1.62 to 1.72 ns, so every read is right for rings at 0.25 GHz and
above, which holds every code that start-up visits. Band search starts at
band 4, fine code 32, and at ss it moves up from there. The following table
gives the reads bench at that crossing, one transient a code of the whole
analog top with the drawn DCO and fine line extracted, 11 steps each
(CI's reads bench, commit 7d8c802). The
bound is five sixths of the ring's cycle and the longest chain that the
code's reads saw, the settling at the worst phase.

=============== ========== ========== ========== ========== =================
Code            Ring (GHz) Latest q   Bound (ns) Wrong      Case
                           (ns)
=============== ========== ========== ========== ========== =================
band 4, fine 32 0.2727     4.34       4.70       0          search's first
band 5, fine 32 0.3108     3.72       4.30       0          near 0.31 GHz
band 0, fine 0  0.1741     5.03       6.50       4          slowest, open
=============== ========== ========== ========== ========== =================

Below about 0.25 GHz, band 0 and the lowest codes of bands 1 to 3 at this
crossing, q can settle after the read, and the controller then reads the
count before. The controller's constraints take q as settled 3.5 ns after
the rise (section 8.3). With a chain of 1.64 ns q meets that from 0.45 GHz
at this crossing, 0.22 ns later at 0.4 GHz, and at band search's first code
it comes up to 1.20 ns later, still 0.31 ns before the read.

4.2 Filter
----------

The integrator adds Ki times e every reference cycle, and the fine code is
the integrator plus Kp times e, rounded and clamped to 0 to 63. A measurement
reaches the codes on the fourth rising edge of ref_ck after it is taken
(L = 4), so the open loop is Kdco Tref z^-(L+1) (Kp + Ki / (1 - z^-1)).
With Kp = Ki / 2 its closed-loop bandwidth is 1 MHz when Kdco Tref Ki is
0.049036. The controller measures Kdco after band search and sets both gains
from it (section 5.3).

The fixed-point formats are listed in the following table.

=============== ================================================================
Quantity        Format
=============== ================================================================
Phi             4-bit count modulo 16, and a 12-bit signed fraction in
                1/1536 cycle from -767 to 1536
e               16 bits signed, 1/1536 cycle
error history   the three errors before e, each held within 2047 (12 bits)
LUT entry       10 bits in 1/256 of a coarse step
Ki, Kp          10 bits in 3/128 LSB per cycle of error
products        Ki e and Kp e rounded to 2^-10 LSB and held within 17 bits
integrator      6 integer and 10 fractional bits, clamped to 0 to 63
=============== ================================================================

A product held within 17 bits still exceeds the integrator's whole range,
so the clamp that follows gives the same code as the full product.

4.3 Droop freeze and lock
-------------------------

In lock, the filter freezes when a single error exceeds 5% of N, keeping the
code that it held before that cycle. It also freezes when the mean error over
four cycles exceeds 1.5% of N, and then restores the code from before those
four cycles, so that a droop just under the single-cycle threshold is not
integrated either. The restore takes the fine code from before those four
cycles, sets the integrator to the middle of that code and keeps the band,
because the rules ignore the cycles after a band tracking step until every
copy holds the new band's code. Both tests are decided on the edge that
registers the filter's products from the same error. The four-cycle sum
takes the three older errors from the history, where an error beyond 2047
units (over four times the single-cycle threshold) is held at 2047, so it
keeps the loop frozen while it is in the sum. The freeze releases after
four cycles in which both tests are quiet. A freeze that lasts 64 reference cycles clears the lock flag and
returns the loop to acquisition, so that a lasting supply step is retuned
rather than held. Every compare is on the magnitude, so a supply step up
freezes as a droop does.

The lock flag rises when the mean error over 16 cycles is below 0.5% of N.
The 16 errors are summed, the sum is judged on the next edge and dumped, so
a window that misses leaves the next one clean, and the flag rises on the
edge after a window that passed. A freeze keeps the flag.

5. Controller
=============

5.1 Sequence
------------

After reset the controller waits for the enable bit of the control register.
It raises dco_en, waits six cycles for the ring to start, searches the band,
measures the oscillator gain and acquires from the middle of the fine range.
When the lock detector first settles after enable, or after a write of N,
the fine line's LUT is calibrated with the loop open, the loop acquires
again, and the lock flag rises when the detector settles once more. The flag
therefore rises once on a calibrated loop, and then falls only for a freeze
that lasts 64 cycles, a lost reference, a write of N, a write of cal_start
or a disable. The flag is registered on ref_ck, so it stays high while the
reference is missing and falls on the first reference edge after the gap.
ref_lost flags the gap itself. With use_presets set, the controller skips
band search and gain measurement and acquires from the preset band and fine
code with the gains in the ki and kp registers, which is how the closed
transistor loop starts. The states are listed in the following table, with
the code that the status register reads.

===== =========== ============================================================
Code  State       Action
===== =========== ============================================================
0     idle        ring enable follows dco_on only, codes at the start values
1     start       ring enabled, codes held for 6 cycles
2     search      band search, four steps of 7 cycles at fine code 32
3     gain        fine code 16 and 48 for 12 cycles each, then about 70
                  cycles of serial arithmetic for the gains
4     acquire     PI filter running, lock detector counting
5     lock        PI filter with droop freeze, band tracking, monitor
6     calibrate   loop open for the LUT and the band step, about 1170 cycles
7     holdover    reference lost, codes held
===== =========== ============================================================

A write of N restarts band search from any state but idle. A fine code held
at 0 or 63 for 16 cycles in acquisition also restarts it. A freeze that
lasts 64 cycles returns the loop from lock to acquisition. The lock flag is
low in every state but lock. A calibration that is owed when acquisition
settles runs before the flag rises, so the flag falls for a calibration only
when cal_start is written in lock.

Band search, gain measurement and calibration ask for their codes one cycle
before the filter loads them, and each waits L cycles after the load before
it takes an error. Acquisition after such a load likewise neither integrates
nor counts towards lock for L cycles, so the errors of the old codes never
reach the filter.

5.2 Band search
---------------

Band search is binary over the three band bits at fine code 32. Each step
of seven cycles loads its band, waits for the pipeline, sums the errors of
the next two cycles (6 - L) and decides on the seventh from the registered
sum. The first step takes three cycles, because start has held band 4 at
code 32 on the running ring. A step that reads the ring slow keeps its bit.
The band of the third step and its neighbour on the other side of the target
then both have an error sum, and a fourth step keeps the one nearer N. The target then lies
within 0.45 of a fine span of the kept band's middle code.

5.3 Gain measurement
--------------------

The fine code is held at 16 and then at 48 in the searched band, and the
errors of eight cycles are summed at each (S16 and S48, in 1/1536 cycle).
A = 8 N 1536 - S16 and B = 8 N 1536 - S48 are the sums of M over the same
cycles, and D = B - A is the change of M for 32 LSB over eight cycles. The
ring's period is close to linear in the fine code, so its frequency gain
grows with the square of the frequency, and at the lock point, where M = N,
it is the secant gain times N^2 / (M16 M48). The gains are set for that
point, as in the following table.

=============== ============================================= =================
Quantity        Value                                         Unit
=============== ============================================= =================
Kdco Tref       D / 393216, the secant from 16 to 48          cycle per LSB
kdco register   D / 96, the same secant                       1/4096 cycle/LSB
U               floor(A B / 2^20)
ki register     floor(5713 U / (N^2 D)), clamped to 1 to 1023 3/128 LSB/cycle
kp register     floor((ki + 1) / 2)                           3/128 LSB/cycle
=============== ============================================= =================

The constant 5713 is 0.049036 times 2^24 over 144, so Kdco Tref Ki at the
lock point is 0.049036 and the bandwidth 1 MHz. Ki runs from about 1.9 LSB
per cycle (Kdco Tref 0.026) to 8.2 (0.006). On the model's plants at tt, ss
and ff, taking the gain at the locked code, this puts the bandwidth at 0.97
to 1.01 MHz for N = 4 to 6, where the secant alone gave 0.81 to 1.29 MHz.
With gain_override set the measurement still fills kdco but leaves the
written gains. A D that is not positive leaves the gains as they were, and
kdco then rounds towards zero.

The sums come from the shared error window, which sums S16, keeps it, and
then takes S48 off the same sum, so that it ends holding D. The products
A B, U 5713 and \|D\| 683 and the quotient come from one serial unit, a bit a
cycle, shared with the band step. The unit multiplies by shift and add over
18 multiplier bits and divides by restoring division over 12 quotient bits,
so the measurement's arithmetic takes about 70 cycles after the last sample.
The unit keeps no copy of its multiplicand or divisor. Each phase of the
measurement offers it from the window's sums and N, which hold while the
unit runs, and for U 5713 the multiplicand is the constant and U the
multiplier. The unit's busy state is the measurement's wait for each result.

5.4 Calibration
---------------

The loop is opened with the fine code held 2 LSB off the acquired code, so
the residue sweeps the coarse step evenly. A sample counts when p is one run
of three ones and t is a thermometer code. Over 1024 samples, entry m of the
LUT becomes the middle of bin m, (2 H + h) / 8 in 1/256 of a coarse step,
where h is the hits of code m and H the hits below it. The calibration fails
and keeps the LUT in use (the reset values, 80 m + 40, if none was written)
when a code between the lowest and highest code hit gets no hits, when fewer
than two codes are hit, or when 1024 samples do not come within 4096 cycles.
cal_done is set when a calibration ends, and cal_fail with it when it
failed. A write of cal_start calibrates at the next lock even with
lut_override set.

The shared serial unit, the error window and band search sit idle from the
calibration's start to its last LUT write, so 102 of their 104 registers
hold its histogram of ten bits a code and its 12-bit cycle timer. The
sample count is the sum of the histogram and is not stored. In the writes
the timer's low four bits count the entries, and its upper eight bits and
the two spare registers hold H, to which each write adds its entry's hits.
H is held at 1023 where it would reach 1024, above the highest code hit,
which gives the same entry of 256. The edge of the last write clears the
window for the band step, and the division loads the serial unit afresh.
Band search's result is overwritten, because only the gain measurement
reads it, and that follows a new search. A write of N in calibration
restarts band search on an edge on which the calibration may still load
these registers, so band search's start and the window's clear take
priority over the load.

After a calibration that passed, the band step is measured on the new LUT,
with 32 cycles at each of three settings: the lower band of a pair at fine
code 48, the upper band at 8, and the lower band at 63, each a phase of the
calibration's own. The pair is the acquired band and the next one up, or
bands 6 and 7 from band 7. The code x of the lower band
that runs as fast as code 8 of the upper one is interpolated between 48 and
63, and the band step is 16 (x - 8) in 1/16 LSB. With S the error sums this
is 640 + 240 (S(lo, 48) - S(hi, 8)) / (S(lo, 48) - S(lo, 63)). The step is
measured where band tracking lands, because a slope taken across the band
and extrapolated over a whole band step reads several LSB high on the curved
tuning of a capacitor bank. The window sums S(lo, 48) and keeps it, takes
S(hi, 8) off it, and then swaps the two, so that it ends with the divisor
and the numerator's sum, and the division starts on the last sample's edge.

5.5 Band tracking
-----------------

In lock, when the fine code stays within 4 LSB of an end for 16 cycles
without a freeze, the band steps towards the drift and the integrator moves
by the band step in the same cycle. The droop rules then ignore the loop's
own step for L + 1 cycles, up to and including the error of the cycle in
which the codes switched. Tracking waits for a measured band step. One
signed count serves both ends, because the code cannot reach one end while
it counts at the other, and the ignored cycles, from -(L + 1) up to zero. A
restore never reaches back past a tracking step, so the band that it keeps
is the band of the fine code that it restores.

5.6 Reference watchdog and holdover
-----------------------------------

A 4-bit Gray count of reference edges is sampled on div16 through two
flip-flops. Between two samples it moves by 1 to 8 over the ring's whole
range, so two equal samples in a row flag a loss, and at N = 4 the count
moves by exactly 4. The loss sets ref_lost asynchronously, while the lock
flag, registered on ref_ck, stays high until the first reference edge after
the gap. That edge is already in holdover, so its sample never reaches the
filter. The codes are held. Once the reference has toggled for 16 cycles,
the loop resumes at acquisition from the held codes if the loss came in
acquisition or lock (frozen included), and otherwise restarts band search,
or starts from the presets when use_presets is set. The div16 side is
cleared while the ring is disabled, because div16 stops with the ring and a
sample from before a bypass could equal the first one after it. After the
clear it discards its first eight samples, because the counter's dynamic
stages can pulse div16 falsely while they settle after the ring starts, so a
loss is flagged from about eleven div16 periods after the ring starts.

5.7 Output mux and monitor
--------------------------

dco_en stays high while dco_on is high, so the ring keeps running until the
output mux has turned its DCO side off, and a stopped ring can never hold
the output dead. Clearing enable therefore stops the ring only once bypass
is selected. The output mux switches between the ring and the bypass clock
without a short pulse, and its asynchronous reset turns both sides off.

The monitor keeps the smallest and largest per-cycle error in lock, frozen
cycles included, since the last monitor_clear. It takes them from the error
history, where each is held within 2047 units (1.33 cycles), and reads them
sign-extended to 16 bits. Both read zero until the first error after a
clear. The same clear resets the droop rule flags of the
status register.

5.8 Registers
-------------

The registers are written synchronously on ref_ck. The read port registers
a one-hot decode of the address on a rising edge of ref_ck, and bus_rdata
then shows the addressed register as it stands through a flat AND-OR of
that select, so a read of a new address takes one reference cycle and a
read of the same address none. An address that names no register reads
zero. No path runs from the bus through the LUT to bus_rdata. The register
map is given in the following table.

======= =========== ====== ===================================================
Address Name        Access Bits
======= =========== ====== ===================================================
0x00    control     RW     [0] enable, [3:1] N (4, 5 or 6, others ignored),
                           [4] bypass, [5] use_presets, [6] gain_override,
                           [7] lut_override, [8] cal_start, [9] monitor_clear
                           (both strobes read 0)
0x01    status      RO     [0] lock, [1] frozen, [2] ref_lost, [3] cal_done,
                           [4] cal_fail, [5] droop_cycle, [6] droop_fast,
                           [7] droop_mean, [8] holdover, [15:12] state
0x02    codes       RO     [5:0] fine, [10:8] band
0x03    preset      RW     [5:0] preset fine, [10:8] preset band
0x04    ki          RW     [9:0] integral gain in use, 3/128 LSB per cycle
0x05    kp          RW     [9:0] proportional gain in use, same unit
0x06    kdco        RO     measured fine step, 1/4096 cycle per LSB
0x07    band_step   RO     measured band step, signed, 1/16 LSB
0x08    monitor_min RO     smallest per-cycle error, signed, 1/1536 cycle
0x09    monitor_max RO     largest per-cycle error, signed, 1/1536 cycle
0x10+m  lut m       RW     [9:0] LUT entry m (m from 0 to 8) in 1/256 of a
                           coarse step, the entry in use
======= =========== ====== ===================================================

droop_cycle and droop_mean are set whenever the per-cycle or the four-cycle
rule acts in lock, and droop_fast holds the sign of the last error that
tripped the per-cycle rule, 1 when the ring ran fast as after a supply step
up. All three stay set until a monitor_clear. The reset values are N = 5,
preset band 4 and fine code 32, ki 128 and kp 64, and the LUT's 80 m + 40.

5.9 Clock domains
-----------------

Everything runs on ref_ck except the watchdog's samples, which run on div16.
Three signals cross: the Gray count into the div16 domain, the loss flag
into ref_ck's as an asynchronous set, and the ring enable as the div16
side's asynchronous clear, released through two div16 flip-flops.
dco_on passes two ref_ck flip-flops. p, q and t are captured on the falling
edge of ref_ck. The decoder takes the coarse code from p, the count from q
and the popcount of t in the half cycle that follows, and registers them on
the next rising edge, so L stays 4 with no copy of the raw codes. The error
stage then reads the LUT for both phases as it stands.

The per-cycle path of lock stays on the free-running ref_ck: the capture,
the phase, the error and its history, the droop decisions, the products,
the integrator and the codes with their restore copies, the watchdog's Gray
count, the synchronisers and the one-cycle strobes. The registers that hold
are clocked through the kit's integrated clock gate (sg13g2_lgcp_1), one
instance a group, as the following table lists.

==================== ========================================================
Group                Gate open
==================== ========================================================
bus registers        on a bus write or a load of measured gains
LUT                  on a LUT write by the bus or by calibration
read select          when the decode of bus_addr differs from the select held
monitor              on a clear or when the minimum or maximum moves
status flags         on a clear or when a droop rule acts
sequencer            in every state but lock, and in lock on a freeze past its
                     limit, a lost reference, a write or a disable
freeze state         while frozen or when a droop rule acts in lock
tracking counts      while the code is near an end or a count runs
sequence domain      from start to lock and in calibration (band search,
                     gain measurement, calibration, the error window and the
                     serial unit), and while one of its pulses is up
==================== ========================================================

The one-cycle strobes (cal_start, monitor_clear and a write of N) stay on
the free-running clock, because a strobe set on a write's edge behind a gate
that then closes would never clear. Every simulator that compiles the RTL
takes the kit's own cell model of the gate.

5.10 Logic benches
------------------

Each part of the controller is exercised by a self-checking Icarus bench in
tests/rtl, run by its Makefile. The benches are listed in the following
table with the checks that passed in their last run.

=========== ===================================================== ==========
Bench       What it runs                                          Checks
=========== ===================================================== ==========
decoder     phase decoding, LUT writes, the error across count    120
            wraps and negative fractions, and the error history
            held within 2047 in both signs
filter      PI filter, droop freeze and lock from the presets,    6818
            against a golden model every cycle
cosim       register writes of the d_cosim wrapper, with rst_n    43
            low from the start, and the edge of dco_en
loop        the whole controller from its reset registers around  123
            a behavioural ring: band search at N = 4, 5 and 6,
            gains, calibration and band step, a write of N in
            lock and in calibration, loss of the reference in
            lock and in band search, a 1.6 us bypass, both droop
            rules with their status bits, the monitor, band
            tracking both ways, a railed fine code
            that restarts band search, three calibrations that
            cannot succeed, gain_override, and the preset start,
            with four false div16 pulses at every ring start
=========== ===================================================== ==========

In the loop bench, whose ring covers 0.28 to 1.09 GHz in eight bands of 18%
with a period linear in the fine code, the controller settles in acquisition
within 3 us of enable at N = 4, 5 and 6, calibrates before the lock flag
first rises, raises the flag once, sets ki within 1% of the value for 1 MHz
at the lock point, and calibrates LUT entries within 3/256 of a coarse step
of the middles of the plant's bins. The counts are from make -C tests/rtl
on this release.

6. Model
========

The model runs the controller's own RTL in Icarus through cocotb, around a
plant that steps the ring's phase between reference edges on a 0.1 ns grid.
No second copy of the controller exists, so lock time, the shortest period
through a droop, the monitor's readings and the step response all come from
the logic as built. The plant takes its parameters from block simulations at
the corner of the run: the period of every band at fine code 0, the weight
of each fine bit alone, the ring's frequency at 0.88 and 1.10 of the
corner's supply, the measured spacing of the six ring edges, and the fine
line's tap times. It returns p, q and t at each reference edge exactly as
the transistor TDC encodes them, the div16 toggles, dco_on, and the ring's
own edges, from which periods are taken. A supply waveform and a frequency
drift can be applied at any time, and the reference can be stopped.

The linear loop in closed form, Kdco Tref z^-(L+1) (Kp + Ki / (1 - z^-1))
with L = 4, gives the bandwidth and peaking at each corner and N from the
measured Kdco at the locked code and the gains that the controller reads
back. A test fits it to the controller's own step response in the model,
and L = 4 fits best.

The model bench measures the blocks at its corner, then runs the following
jobs on the RTL.

=================== ==========================================================
Figure              Job
=================== ==========================================================
lock_time_us        enable to lock flag from reset, band search and gain
                    measurement included, calibration off, worst over
                    N = 4, 5 and 6 and eight starting phases
min_period_pct      shortest ring period through a 10% droop of 200 ns with
                    1 ns edges and its recovery, as a share of the locked
                    period, worst over N and onset phases
min_period_depths   the same for droop depths of 1 to 10%
bandwidth, peaking  closed form at each N
dither_lsb          spread of the fine code over 512 cycles of quiet lock
dither_jitter_ps    rms period deviation that the code dither causes, a
                    deterministic jitter apart from any random estimate
=================== ==========================================================

The logic bench runs the same harness on plants whose parameters are
committed in tests/cases, written by make plants from the model bench's
block runs at tt, ss and ff.

6.1 Noise
---------

The noise part, model/noise.py, carries each source through the linear loop
at the locked code to the ring's output phase, sampled at the reference
edges. The ring's own phase is high-passed by 1/(1+G), the TDC's reading
error is low-passed by G/(1+G), and the reference's phase by N G/(1+G). A
test ties each transfer to the closed form's step response, which a second
test fits to the controller's own step response in the model. The sources
are listed in the following table.

=========== ================================================ ==========================
Source      At its entry                                     Origin
=========== ================================================ ==========================
ring        white FM (sigma_T^2 = c T) and flicker FM        jitter bench, an estimate
            above its 1/f^3 corner                           from the impulse
                                                             sensitivity function and
                                                             .noise
TDC         white, variance sum(w^3) / (12 sum(w)) over the  the fine line's tap times
            fine bins w inside a coarse step                 in the plant
reference   floor of -150 dBc/Hz, 0.50 ps rms from 10 kHz    assumed
            to 50 MHz
code dither the phase of a record of 4096 fine codes in      the controller in the
            quiet lock, as lines, and the rms of the ring's  model
            period over the same record
=========== ================================================ ==========================

The jitter bench runs the noise part after its own ring measurement, at
N = 5 with the ring's coefficients of that run. The locked code, the gains,
the LUT and the record of fine codes come from the controller's own lock
and calibration on the committed plant of the bench's corner. The bench
writes its inputs and figures to noise_budget.json in its run folder, and
doc/plots/plot_phase_noise.py draws the phase noise plot from that file.
Reading the file recomputes every figure from its inputs, so a missing
input or a figure that its inputs do not give fails.

Jitter is integrated from 10 kHz to the reference's Nyquist frequency,
50 MHz, because the specification gives no band for it. The dither is
deterministic and is never added to the random total. Its period jitter is
the rms of the ring's period over the record, each cycle's code giving the
period of all N ring cycles in it.
The white TDC model holds only where the sampled residue moves over several
fine codes between reference edges. At an integer N it barely moves, so the
TDC's error and the dither are not independent, and only the dither's lines
are a simulated result.

7. Verification
===============

Every figure comes from a bench of signoff/rumflo.toml. The benches are
listed in the following table. Each runs under sign-off at the typical, slow
and fast corners of the specification, except the two logic benches, which
run in Icarus alone, and the flow bench, which judges its own corners.

=========== ============================================================ ==========
Bench       What it runs                                                 Runs
=========== ============================================================ ==========
loop        the set-up for N = 5, then two runs of the analog top on      3
            transistors with the controller in d_cosim side by side,
            the lock run from 4 LSB off until settled and 32 cycles
            more, and the 32 LSB step run until the code holds two
            codes of lock for 8 cycles, and the model from both starts
model       the DCO and fine-line decks at the corner, then the model     3
            in one co-simulation for each N, side by side
ref_rx      receiver from a pad-like source, ramps for the thresholds     3
dco         ring loaded by the TDC, residue and counter input stages, 8   3
            bands at 5 fine codes, a second run at 90% supply, and the
            splitters' skew at the codes nearest 0.4, 0.5 and 0.6 GHz
counter     counter at the ring's slowest and fastest frequency at the   3
            corner, from two ring runs, as two transients side by side,
            16 captures timed after a clock rise through tdc_coarse's
            splitter and kit gates, inside the ripple, each followed by
            one after the fall, and 40 cycles with ref_s stopped
fine_line   tdc_coarse, residue_gen, fine_line and the counter, 11 reads  3, and 8
            with the reference sliding 7/60 of a ring cycle a read, and   samples
            the line's tap times; a mismatch sample at ss measures its    at ss
            tap times and runs the controller's calibration on them
            through the model
mux         clk_mux and lane_drv, 16 select phases each way, as two       3
            transients side by side whose sources are delayed to the
            same phases
dco_driver  ring, mux and driver into the lane load, codes near 0.6 GHz,  3, and 8
            10% supply step with 1 ns edges                               samples
                                                                          at tt
                                                                          (8 at ss
                                                                          and ff
                                                                          under
                                                                          make
                                                                          duty)
power       every analog block at 0.6 GHz, codes held, at tt              1
jitter      ring at 0.6 GHz, 44 charge kicks and .noise at 32 bias        1
            points, at tt, then the model's noise part at N = 5 on the
            committed tt plant
reset       the controller in Icarus after reset                          1
logic       the controller around the model's plants, 20 scenarios        1
flow        the controller through the stock OpenROAD flow on two         1
            threads, judged at the slow and fast corners, the droop
            scenario on the routed netlist in Icarus, and the power at
            the typical corner from that run's switching
=========== ============================================================ ==========

The loop bench runs the specification's closed loop on transistors as two
runs side by side, one ngspice thread each, after a set-up that measures the
corner's tuning table and fine-line taps. Both runs start from the preset
band with the ring at an arbitrary phase and the supply ramped up from zero.
The bench writes the controller's registers on a fast configuration clock
and the control word on the reference, so the ring starts about 30 ns into
each run.

* The lock run starts from the nearest fine code at least 4 LSB from the
  tuning table's locked code, towards the band's middle, because the table
  misses the loop's own lock point by up to 1.5 LSB, and a loop that never
  moves its code would pass the lock rows at the table's code. It takes 50
  time steps a ring cycle. A check in the middle of every reference cycle
  samples the fine code and the lock flag. The code has settled at the
  first sample at which the flag is up, the code has left its preset, the
  last 12 samples hold the two adjacent codes of the lock dither, each at
  least twice, and their mean differs from the mean of the 12 before by
  under 0.5 LSB. The run then goes on for 33 reference cycles and stops.
  The flag alone is no stop, because its 0.5% is five times the row's
  0.1%. A steady code is no stop either, because near lock the integrator
  creeps through one code for 20 cycles or more before the dither starts,
  and a window there reads about 750 ppm at tt. The bench reads the record
  by the same rule. It prints the
  mean frequency error over the last 32 reference cycles from the ring's
  own edges (lock_typical, lock_corners), and refuses a record whose
  window starts before the settled sample. The flag holds where it rose
  once, stayed up to the end and saw no freeze after its rise (lock_flag).
  The code's move is the window's mean code less the preset, and it must
  point towards the table's locked code (lock_move). The times of the
  enable, the flag's rise, the settled sample, the window and the stop are
  in the bench's notes.
* The step run starts 32 LSB from the table's locked code and stops once the
  fine code has stayed within two codes of it for 8 reference cycles. At
  every fall of ref_ck, where the controller reads them, q and p decode to
  count + (c + 1) / 6 cycles, and each step of that must equal the ring's
  own phase step between the two reference rises, counted on n0, within
  half a cycle (loop_count). The run must also show a code that moves
  against the ring's own error at its preset (loop_correction). Its time
  step is 1/40 of the locked period, because it times the code rather than
  the ring's frequency.
* The model runs from each run's preset and ring phase, on a plant fitted to
  the bench's tuning table and tap times at that corner. The run from the
  step run's start goes on for 300 cycles and prints its settled error,
  lock flag and settling time under names of its own (model_settled_error_ppm,
  model_lock_flag_held, model_settle_ns). step_agreement_pct compares its
  settling time with the step run's, from the code's first move into two
  codes of the locked code (model_agreement).

Each run prints its own CPU time, that of its ngspice process, and the bench
prints its total.

The fine line's own configuration, signoff/fine_line.toml, holds the line
alone with its tap buffers and arbiters. Its bench line drives start and
stop through kit inverters and loads t with the controller's input pins.

The start-up configuration, signoff/startup.toml, holds the whole analog top
with the DCO and the fine line from their extracted layouts and the other
blocks as schematics, and its rows run at ss, 125 C and 1.14 V, where the
ring runs slowest and the count is captured last. Its two benches are
listed in the following table.

=========== ============================================================ ==========
Bench       What it runs                                                 Runs
=========== ============================================================ ==========
reads       the analog top with its codes held, no controller, at band   1, at ss
            4 fine code 32, band 5 fine code 32 and band 0 fine code 0,
            two transients side by side, 12 reads of p, q and t at the
            reference's fall each, decoded as the controller decodes
            them, against the ring's own n0 rises (tdc_reads,
            tdc_reads_slowest)
search      the analog top with the controller in d_cosim started        1, at ss
            without presets at N = 4, at 1.14 V and at 1.18 V side by
            side, from enable to the end of band search, then the kept
            band at fine codes 0 and 63 (search_band), and every read of
            the count through the search against the ring (search_reads)
=========== ============================================================ ==========

7.1 Logic bench
---------------

The logic bench closes the controller's loops around the model. It runs
rtl/ in Icarus through the model's cocotb harness, around the plants whose
parameters are committed for tt, ss and ff, one simulation a scenario. Every
controller output is read on every reference cycle, and an x or z fails the
scenario. Every wait is counted in reference cycles and fails the scenario
when its count runs out. A scenario that fails or stops does not stop the
others. The bench prints one line a scenario with its verdict and each figure
it checked, then failures, scenarios and cpu_s.

Scenarios that apply a droop or a supply step write the LUT from the plant's
own tap times with lut_override set, so the disturbance meets a trimmed TDC
without a calibration run first. Band tracking needs the band step that only
calibration measures, so the two ramps start with the calibration that runs
from enable before the flag rises. The LUT is
judged in the plant's mean tap interval. The monitor is judged in its widest
interval inside the coarse step (109 units of 1/1536 cycle at tt with
N = 6), because a per-cycle error is the difference of two readings that are
each within half their own code.

The scenarios are listed in the following table.

================== ===== ====================================================
Scenario           Plant Pass condition
================== ===== ====================================================
lock_n4_ff         ff    band search from reset, with calibration off, locks
                         at N = 4 within 300 reference cycles of enable, the
                         flag holds for the next 64 cycles, and the ring is
                         within 1000 ppm of N times the reference over the
                         last 32
lock_n5_tt         tt    as lock_n4_ff at N = 5
lock_n6_ss         ss    as lock_n4_ff at N = 6
band_between       tt    with the ring's target halfway between two bands'
                         mid codes, lock at N = 5 within 300 cycles in one of
                         the two bands, with the fine code within 0.45 of a
                         fine span of the mid code
droop              tt    a 10% droop of 200 ns with 1 ns edges in lock at
                         N = 6 sets droop_cycle with droop_fast clear, the
                         flag holds, and 40 cycles after the droop the band
                         is unchanged and the fine code within 1 LSB
droop_under        tt    a droop whose per-cycle error stays 1.5 fine-line
                         codes under the per-cycle threshold leaves
                         droop_cycle clear, sets droop_mean, holds the flag,
                         and leaves the band unchanged and the fine code
                         within 1 LSB
step_up            tt    a lasting 10% supply step up in lock at N = 6 sets
                         droop_cycle and droop_fast within 8 cycles
step_down          tt    a lasting 5% supply step down in lock at N = 5
                         freezes the loop for at most 64 cycles, the flag is
                         up again within 400 cycles of the step, and the ring
                         ends within 1000 ppm
ripple             tt    a 2% supply ripple at 1 MHz for 4 us in lock at
                         N = 5 keeps the flag up, and no freeze lasts
                         64 cycles
supply_ramp        ss    after the calibration from enable, a supply ramp of
                         1% a microsecond
                         to +5%, down to -5% and back in lock at N = 5 keeps
                         the flag up, never holds the fine code at an end for
                         16 cycles, steps the band wherever the plant's
                         tuning takes the code within 4 LSB of an end, and
                         ends within 1000 ppm
temperature_ramp   ff    as supply_ramp with a frequency drift of 2% a
                         microsecond to +12%, down to -12% and back, which
                         the fine span alone cannot carry
write_n            tt    a write of N = 4 while locked at N = 5 drops the
                         flag and restarts band search, the loop locks again
                         within 300 cycles of the write, and the ring ends
                         within 1000 ppm of 4 times the reference
ref_lost_lock      tt    a 1 us gap of the reference in lock at N = 5 sets
                         ref_lost within the gap, holds band and fine code
                         through it and the first 12 cycles after it, passes
                         through holdover, and locks again without band
                         search, in the same band, within 300 cycles of the
                         reference's return
ref_lost_search    tt    a 1 us gap of the reference during band search sets
                         ref_lost, holds the codes and passes through
                         holdover as for ref_lost_lock, restarts band search,
                         and locks within 400 cycles of the reference's
                         return
calibration_n4_ff  ff    calibration from enable at N = 4, the most codes in
                         a coarse step, ends without cal_fail before the flag
                         rises within 4700 cycles of enable, each LUT entry
                         read back lies within a quarter of a fine-line code
                         of the midpoint of the plant's tap interval, and the
                         flag holds for the next 64 cycles
calibration_n6_ss  ss    as calibration_n4_ff at N = 6, the fewest codes in a
                         coarse step
calibration_fail   tt    with the fine line's taps moved beyond the coarse
                         step, so that only code 0 is ever hit, calibration
                         sets cal_fail and keeps the LUT it had, and the flag
                         rises after it within 4700 cycles of enable
first_lock         tt    from enable with no preset or override at N = 5,
                         the calibration ends before the flag rises within
                         4700 cycles, the flag rises once and holds for the
                         next 512 cycles, and the ring is within 1000 ppm
bypass             tt    bypass selected with the ring disabled, 16 times for
                         1.50 to 1.65 us (1.6 us among them), stops the ring
                         only after dco_on falls, never sets ref_lost, and
                         the loop locks within 300 cycles of the last return
monitor            tt    over a 10% droop at N = 6 the monitor's minimum and
                         maximum lie within one fine-line code, the widest
                         inside the coarse step, of the plant's own per-cycle
                         error
================== ===== ====================================================

On the committed plants every scenario passed. With calibration off, lock
came 155 to 206 reference cycles after enable, and with the calibration
that runs before the flag, 1,242 to 1,389. The calibrated LUT read back
within 1.5/256 (ff, N = 4) and 1.6/256 (ss, N = 6) of a coarse step of the
plant's interval midpoints, and the monitor's extremes lay within 0.85 of a
fine-line code of the plant's own per-cycle error. These figures are from a
run of the logic bench on this release's RTL outside CI. The supply ramp at ss moved the ring by -8.3 to +7.9% and needed two
band steps, and the temperature ramp at ff needed four.

The planted logic fault (the per-cycle droop compare on the signed error
instead of its absolute value) fails step_up alone, where droop_cycle and
droop_fast stay clear.

8. Results
==========

8.1 Blocks
----------

The following table gives the block figures of the clean-clone CI run of
``make test`` on this release (commit 7d8c802), except the duty cycle at ss
and ff, which comes from make duty below. The fine line's rows come from its extracted
layout in the fine_line bench, with the other TDC blocks as schematics.
Every other figure comes from a schematic simulation with estimated wire
loads.

=========================== ============== ======== ======== ======== ============
Figure                      Limit          tt       ss       ff       Bench
=========================== ============== ======== ======== ======== ============
lowest frequency (GHz)      at most 0.4    0.262    0.186    0.342    dco
highest frequency (GHz)     at least 0.6   0.943    0.640    1.312    dco
band overlap (%)            at least 10    23.3     20.1     26.3     dco
droop stretch (%)           at least 5     21.4     23.0     17.2     dco_driver
duty cycle at the lane (%)  47 to 53       49.69    50.76    49.45    dco_driver
(8 samples)                                to 50.88 to 52.25 to 50.96
shortest mux pulse (%)      at least 40    49.6     49.7     49.9     mux
fine-line span (ps)         at least 458   845      1344     538      fine_line
INL after trim (LSB,        at most 0.75            0.008             fine_line
8 samples)                                          to 0.012
largest phase step error    at most 0.75   0.30     0.30     0.188    fine_line
(coarse steps)
counter capture errors      0              0        0        0        counter
counter setup, worst bit    none           181.2    258.8    133.8    counter
(ps)
receiver hysteresis (mV)    at least 60    137.7    132.2    125.1    ref_rx
analog power at 0.6 GHz     at most 6      2.48                       power
(mW)
splitter skew, worst of     at most 1.5    0.52     1.27     1.26     dco
both (% of T/6)
complement fall lead (ps)   at least 0     24.3     30.7     18.9     dco
=========================== ============== ======== ======== ======== ============

The duty cycle's slow and fast columns come from make duty, outside CI,
because its 16 samples do not fit the dco_driver bench's share of CI. The
run was make duty on commit 2528fb3, before the splitter redesign of design
failures section 6.16, on the schematic with estimated wire loads, with
sign-off's fixed seeds. The redesign's input stages load the ring nodes
differently, and CI's samples at tt moved from 49.58 to 51.16% on the
release before to 49.69 to 50.88%. The following table gives each sample's
duty cycle at the far end of the lane load, its CPU time, and the run
without mismatch that comes with each corner. Every sample meets 47 to 53%.
The worst is 52.25% at ss, below the upper limit of 53%, and 50.96% at ff.

=============== ======== ======== ============ ============
Sample          ss (%)   ff (%)   CPU ss (s)   CPU ff (s)
=============== ======== ======== ============ ============
1               50.76    49.45    269.9        185.8
2               51.41    50.04    257.2        178.6
3               51.83    50.64    237.4        176.8
4               51.12    49.94    249.9        182.8
5               51.71    50.55    224.8        180.4
6               50.93    49.89    238.2        196.7
7               51.93    50.59    254.1        204.5
8               52.25    50.96    266.5        199.9
worst           52.25    50.96
no mismatch     51.27    50.05    262.8        190.6
=============== ======== ======== ============ ============

The 16 samples took 3,504 CPU-s, 1,998 at ss and 1,506 at ff, and the whole
run 3,957 CPU-s with the two runs without mismatch. It ran two samples at a
time on two cores for 35 minutes, with the machine at a load of 17 to 20.

The splitters of tdc_coarse and residue_gen were redesigned in the release
before (design failures, section 6.16), and their input stages draw 0.11 mW
more at 0.6 GHz than the 2.36 mW before them. The receiver's feedback pair
is wider in this release, for its hysteresis at fast process and 125 C
(design failures, section 3.5), which added 4.6 to 5.8 ps to its delay. The DCO's fine
step is 0.26% of frequency at tt and its supply sensitivity 1.90% of period for each 1% of
supply (dco bench at tt). The INL row shows that the controller's own
code-density calibration finds the middle of every measured tap interval.
The residues of the real TDC start 14.8, 20.7 and 47.7 ps above zero at tt,
ss and ff (fine_line bench on the new splitters), an offset that the row
does not see. The DCO tuning curves at tt, from
the dco bench's table, are shown in doc/plots/dco_tuning_tt.png.

8.2 Loop
--------

The following table gives the loop figures from the clean-clone CI run of
section 8.4 (commit 7d8c802), with schematic blocks, the extracted fine line
and the controller in d_cosim. The model's plant holds the schematic DCO. On
the drawn DCO only N = 4 is in range at ss (ring_high, pending). The loop
bench's lock run gives the settled error, the lock flag and the code's move,
its step run the count, the correction and the transistors' side of the
agreement, and the model from the step run's start the model's own settled
error.

=========================== ============== ======= ======= ======= ============
Figure                      Limit          tt      ss      ff      Run
=========================== ============== ======= ======= ======= ============
enable to lock (us)         at most 3      1.88    2.05    1.88    model
shortest period in a 10%    at least 98    99.67   99.71   99.82   model
droop (%)
shortest period, droops of  at least 98    98.74   99.17   99.01   model
1 to 10% (%)
bandwidth N = 4 (MHz)       0.7 to 1.4     1.03    1.05    0.96    model
bandwidth N = 5 (MHz)       0.7 to 1.4     1.00    0.99    0.99    model
bandwidth N = 6 (MHz)       0.7 to 1.4     1.03    0.99    1.03    model
code dither in lock (LSB)   at most 1      1       1       1       model
settled error (ppm)         at most 1000   208.9   125.9   108.1   loop, lock
                                                                   run
lock flag held              1              1       1       1       loop, lock
                                                                   run
code move towards the       1              1       1       1       loop, lock
table's code                                                       run
settled error from the      none           377     327     380     loop, model
step run's start (ppm)
settling from the first     none           390     450     410     loop, step
move, transistors (ns)                                             run
model against transistors   at most 20     0       2.2     2.4     loop, step
(%)                                                                run
count errors                0              0       0       0       loop, step
                                                                   run
correction of the right     1              1       1       1       loop, step
sign                                                               run
=========================== ============== ======= ======= ======= ============

The lock run's steps and CPU time at each corner are given in the following
table, from the same CI run. Times are from the ring's enable, 33.8 to
33.9 ns into the run. The CPU is each run's own ngspice process, with the
set-up and the bench's total beside it. The two runs went side by side, one
ngspice thread each, beside the rest of CI on 8 cores.

=========================== ======= ======= ======= ==========================
Lock run                    tt      ss      ff      Run
=========================== ======= ======= ======= ==========================
preset from the table's     +4.69   +4.61   +4.63   loop, lock run
locked code (LSB)
lock flag rise (ns)         410     580     410     loop, lock run
code settled (ns)           512     672     532     loop, lock run
32-cycle window (ns)        520 to  680 to  540 to  loop, lock run
                            840     1000    860
stop (ns)                   844     1004    864     loop, lock run
code move (LSB)             -4.81   -4.50   -4.72   loop, lock run
CPU, lock run (s)           1055    1005    1162    loop, lock run
CPU a simulated ns,         1.20    0.97    1.29    loop, lock run
lock run (s)
CPU, step run (s)           680     622     834     loop, step run
CPU, set-up (s)             110     124     103     loop
CPU, bench (s)              1852    1758    2105    loop
=========================== ======= ======= ======= ==========================

The specification gives each transistor run 30 CPU-minutes a corner with
its set-up. The lock run with its set-up took 1,165, 1,129 and 1,265 s at
tt, ss and ff, and the step run with its set-up 790, 746 and 937 s. The
lock run's length is set by the loop and the stop rule. The code settles in
its dither 510 to 680 ns after enable, and the window adds 330 ns. Earlier
figures of 1.6 to 2.2 CPU-seconds a simulated nanosecond, which kept the
lock run out of CI for two releases, came from a machine loaded by other
runs (design failures, section 7.14).

No closed loop peaks, and the model prints 0 dB at every corner and N. The
code dither in lock moves the period by up to 3.1 ps rms at tt, worst over
N, a deterministic jitter apart from any random estimate (model bench at tt),
which is most of the specification's 4 ps if the two add. Every read of
the count agreed with the ring at every corner, and the latest capture came
1.92 to 2.28 ns after the reference rise, before the read at 5 ns (loop
bench's notes). The tuning table and the ring in the top agree within 0.16% at each
run's preset at every corner (loop bench's notes). The lock transients at tt
of the lock run and the step run, each against the model from the same
start, are shown in doc/plots/lock_transient_tt.png, generated by
doc/plots/plot_lock.py from the notes of CI's loop bench at tt (commit
9f24837). Both records start at the ring's enable with the preset.

8.3 Logic
---------

The logic bench ran its 20 scenarios with no failure, and the controller
leaves no output unknown after reset (logic and reset benches of the same CI
run).

The controller is placed and routed by the kit's stock OpenROAD flow (the
flow bench in CI, and make flow) from rtl/, read by Yosys's own
SystemVerilog front end and mapped for area. The flow repairs setup and hold
at the slow and fast Liberty corners together, with a 1 ns setup margin and
a 0.15 ns hold margin, because its estimated parasitics lose up to 77 ps of
hold against the routed design (design failures, section 8.21). Each corner
is then judged alone on the extracted layout with a 5% derate early and
late. The constraints are given in the following table.

=================== ==========================================================
Item                Constraint
=================== ==========================================================
ref_ck              10 ns period
div16               12.2 ns, the ring's highest rate over 16
p, q, t             from the falling edge of ref_ck, settled 3.5 ns after the
                    rise and held to the next rise
bus inputs, outputs 3 ns outside the controller, 0 ns hold
rst_n, dco_on       2 ns to the first flip-flop, no hold check
watchdog crossing   Gray count, ring enable and loss flag, 5 ns each, no hold
                    check
uncertainty         0.1 ns setup, 0.05 ns hold
=================== ==========================================================

The routed netlist then runs the logic bench's droop scenario in Icarus with
the kit's cell models and no delays, and its switching over 300 ns from the
lock flag's rise gives every pin's activity for the power at the typical
corner with the routed parasitics. The following table gives the flow
bench's figures from the clean-clone CI run of section 8.4 (commit c0dd2cc),
beside make flow on commit 57a32db of the release before, whose RTL is the
same and whose hold margin was 50 ps.

======================================== ============ ========== ==========
Figure                                   Limit        CI         Before
======================================== ============ ========== ==========
route violations (DRC, unrouted,         0            0          0
antenna)
setup slack, slow (ns)                   at least 0   1.339      1.444
hold slack, slow (ns)                    at least 0   0.260      0.147
setup slack, fast (ns)                   at least 0   1.792      1.794
hold slack, fast (ns)                    at least 0   0.065      0.034
setup margin, slow (ns, plan)            at least 1   1.339      1.444
hold margin, slow and fast (ns, plan)    at least     0.260,     0.147,
                                         0.05         0.065      0.034
flip-flops (plan)                        at most 500  570        570
free-running flip-flops (plan)           at most 200  184        184
gate-level failures of the droop run     0            0          0
power at 100 MHz in lock, typical (mW)   at most 2    2.364      2.59
cells                                    none         11,969     11,910
area (um2)                               none         135,010    134,044
annotated pins (share of pins, %)        none         100        not
                                                                 printed
CPU time (s)                             none         1,135      2,701
wall time on two threads (minutes)       none         10.3       28
======================================== ============ ========== ==========

The plan gives no budget for cells or area, so they stand without a limit.
The power comes from every pin's switching in the gate-level run over the
300 ns from 2,070 ns, where the lock flag rises, and all 37,167 annotated
pins take their activity from that run. Another make flow of the same RTL
gave 2.349 mW at a hold margin of 50 ps, and the release before's 2.59 mW
came from a run whose window and share were not printed. Beside the analog
blocks' 2.47 mW at 0.6 GHz (power bench at tt in the same CI run, with the
extracted fine line), the controller's 2.364 mW puts the whole IP at
4.83 mW, lane driver excluded, within the specification's 6 mW. Against the
first controller's 20,691 cells, 1,601 flip-flops and 20.3 mW, the rebuilt
one has under three fifths of the cells and about an eighth of the power.
The flip-flops and the power miss the plan's budgets after three recorded
attempts each (design failures, sections 8.8, 8.13, 8.15 and 8.20, and the
records in signoff/attempts/) and stand in signoff/pending. The read port's one-hot select took the path to bus_rdata
off the worst list, and the setup margin stops the flow's hold repair for
the bus's 0 ns hold from taking setup slack below 1 ns. The worst fast-corner
hold check is the reset removal at the droop detector's frozen flag, and
the worst hold path into a gated register has 0.113 ns (flow bench alone,
signoff sim on commit 824c667). The flow's CPU time of 1,135 s is over the plan's 15 CPU-minutes,
a figure to work down, and the flow is in CI whatever its time. Its
detailed routing took 930 CPU-seconds in a run of the bench alone, the last
17 of its 22 passes on one violation (design failures, section 8.21). The
release before's CPU and wall times were taken at a machine load of 10 to
20.

8.4 CPU time
------------

The following table gives the CPU time that each bench printed in the
clean-clone CI run of this release (commit 7d8c802), which took 36 minutes
41 seconds on 8 cores with nothing else on the machine, 225 CPU-minutes in
the benches of the four sign-off configurations and 13 more in the faults.
Its figures are those of sections 8.1 to 8.3. Every bench but the loop and
the flow runs at a lower priority, so that the loop bench's two transistor
runs a corner keep their cores. Sign-off starts its runs in the order of the
specification's rows, so the loop bench ended 1,272 to 1,420 s into the run.
The flow's rows come last, so the flow bench started about 1,454 s in, once
a worker was free, and ended at 2,061 s. The faults then took 140 s. The
DCO's, the fine line's and the start-up configurations ran beside it, and
the start-up benches ended 1,430 and 1,657 s in. Every bench ran to its
end and printed its figures.

=========== ============================ ==========
Bench       CPU a run (s)                Runs
=========== ============================ ==========
loop        1852, 1758 and 2105 at tt,   3
            ss and ff
flow        1082                         1
model       129 to 141                   3
fine_line   136 to 147, samples 61 to    3 and 8
            74
dco_driver  108 to 109, samples 106 to   3 and 8
            122
dco         157 to 161                   3
mux         126 to 145                   3
power       139                          1
jitter      136                          1
counter     102 to 170                   3
ref_rx      2.7 to 3.2                   3
logic       32                           1
reset       0.2                          1
ring        205 to 209                   3
line        55 to 82                     3
reads       600                          1, at ss
search      1100                         1, at ss
=========== ============================ ==========

The loop bench's lock run with its set-up took 1,129 to 1,265 CPU-s, and
its step run with its set-up 746 to 937, each within the specification's
1,800 a corner. The flow took 1,082 CPU-s against the plan's 900. The
counter bench runs 10 ps steps and its two clock ends side by side, 102 to
170 CPU-s a corner, and the start-up configuration's reads and search
benches took 600 and 1,100 CPU-s at ss, all over the plan's 5 CPU-minutes a
corner, and figures to work down. The planted faults rerun their benches on
patched copies, the model bench and the mux at every corner (101 to 142 and
113 to 134 CPU-s) and the logic bench (31 CPU-s). The ring bench belongs to
signoff/dco.toml, the line bench and the layout fault to
signoff/fine_line.toml, and the reads and search benches to
signoff/startup.toml. The run's length is set by the flow bench, which
sign-off starts only after the runs of every row before the flow's. The CI
run of the release before took 30 minutes 0 seconds and 177 CPU-minutes in
the benches, with 1,413 to 1,716 CPU-s in the loop bench and 1,135 in the
flow, on the same machine with nothing else on it. The start-up benches'
load beside the loop bench raised its CPU by about a fifth, and the run
stays within 40 minutes, over the 30 aimed at.

8.5 Jitter
----------

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The ring's random jitter and phase noise are therefore estimates
by the impulse sensitivity function method (Hajimiri and Lee, A General
Theory of Phase Noise in Electrical Oscillators, and Hajimiri, Limor and
Lee, Jitter and Phase Noise in Ring Oscillators). The jitter bench runs on
the codes that its own tuning runs give for 0.6 GHz, with the ring loaded
by the clock mux input and the input stages of the counter, coarse TDC and
residue generator. Sign-off runs it at the typical corner, where the
specification states the row.

One transient at 200 steps a cycle injects 44 charge kicks of 5 fC, each a
20 ps current pulse at least two cycles after the last. A least-squares fit
of all six ring edge streams gives the phase step of each kick. The 32
kicks into n0, a thirtieth of a cycle apart, give the sensitivity over the
cycle with no gap wider than 0.040 of a cycle. Four kicks each into n1 and
n2 match n0's function moved by two thirds and one third of a cycle within
1.4%, and four negative kicks match within 2.1%, so the step is linear in
the charge.

The device noise comes from .noise at 32 bias points of one cycle, with the
three ring nodes held at the transient's voltages. White noise is read at
the ring frequency and flicker noise at 1 MHz. The white terms enter
through the mean of the sensitivity squared times the density over the
cycle, and the flicker terms through the mean of the sensitivity times the
root of their density. The free-running ring's phase noise is
L(f) = f0^2 (c / f^2 + c_f / f^3), and one period's variance is c T plus the
flicker term above 10 kHz. The results are given in the following table.
Each column is one run of the bench on the schematic ring,
``signoff sim signoff/rumflo.toml jitter --corner X --out build/jitter_X``,
outside CI.

=============================================== ========== ========== ========== ===============
Figure                                          tt         ss         ff         Limit
=============================================== ========== ========== ========== ===============
period jitter at 0.6 GHz, estimate (ps rms)     0.195      0.280      0.142      at most 4 at tt
                                                                                 (stretch 2.5)
period jitter, white noise alone (ps rms)       0.178      0.265      0.126
jitter growth c (s)                             1.90e-17   4.19e-17   9.46e-18
flicker coefficient c_f (s Hz)                  1.12e-10   1.53e-10   8.05e-11
flicker corner (MHz)                            5.9        3.7        8.5
phase noise at 1 MHz, free running (dBc/Hz)     -103.28    -101.55    -104.89
=============================================== ========== ========== ========== ===============

The stage pmos gives 54% of c and 78% of c_f at tt, and the stage nmos 26%
and 21%. The enable buffer and delay give 4% and 3% of c, because their
output noise reaches the stages' gates. The estimate covers device noise
only and leaves out supply noise on the shared rail, and its figure of merit
of about -165 dBc/Hz is near what rings reach in theory, so it is taken as
optimistic. A seeded noise transient with a random current into n0 gave
1.98 ps rms against 1.93 ps from the method for the same source (jitter
bench's check run at tt, outside CI).

8.6 Phase noise by source
-------------------------

After its ring measurement the jitter bench runs the model's noise part at
N = 5 (0.5 GHz) with the ring's coefficients of the same run, so every
figure of this section comes from the model with the schematic ring's
coefficients. The coefficients are measured at 0.6 GHz and applied at
0.5 GHz. The locked code, the gains and a record of 4096 fine codes in quiet
lock come from the controller's own lock and calibration on the committed
plant of the corner. The reference floor of -150 dBc/Hz is assumed, and
jitter is integrated from 10 kHz to 50 MHz, because the specification gives
no band. The following table gives the rms jitter of each source, their
root sum of squares and the code dither at each corner, from the runs of
section 8.5 (run folders build/jitter_tt, build/jitter_ss and
build/jitter_ff, outside CI).

=================================== ============= ============= ============= ======
Figure                              tt            ss            ff            Limit
=================================== ============= ============= ============= ======
locked code (band, fine)            (5, 23)       (7, 15)       (3, 27)
gains ki, kp (register units)       122, 61       91, 46        153, 77
ring (ps rms)                       6.89          8.19          5.67
TDC quantisation (ps rms)           5.50          8.12          3.58
reference (ps rms)                  0.09          0.09          0.09
total random (ps rms)               8.81          11.53         6.70
code dither, period jitter (ps rms) 3.13          2.90          2.31          none
code dither, code spread (LSB)      1             1             1
code dither, lines (ps rms)         47.9          56.1          45.9
jitter bench CPU (s)                266           336           328
=================================== ============= ============= ============= ======

The total is the output's phase jitter over the band, with the loop around
the ring. It is not the specification's period jitter, which holds the ring
alone (section 8.5). At 1 MHz the output reads -105.6 dBc/Hz from the ring,
-103.3 from the TDC and -101.3 in total at tt.

The code dither is deterministic and is kept apart from the total. In lock
the code moves between two neighbouring codes, and the ring's period follows
it. Its period jitter is the rms of the ring's period over the record, each
cycle's code setting all N periods of the cycle. It is 2.3 to 3.1 ps rms,
near the specification's 4 ps of random period jitter if the two add, and no
row holds it. The plan's budget of at most 1 LSB of dither is the row
model_dither of the model bench. The dither's lines carry 46 to 56 ps rms
over the lines that the record resolves, from 24 kHz, with the largest at
-27 dBc near 5 MHz at tt, because the loop sees the ring's phase only to
one fine-line bin, about 110 ps at tt, and in lock the phase wanders within
about one bin. The model bench prints the TDC's and the reference's jitter
at its own corner, worst over N, with no row.

The spectra at tt are shown in doc/plots/phase_noise.png, which
doc/plots/plot_phase_noise.py draws from the tt run's folder. The bench's
CPU in the table was printed on a machine with a load of 4 to 7 on its 8
cores. At tt it is within the plan's 5 minutes a corner, and the model's
lock and record take about 12 s of it. At ss and ff the kicked transient
alone takes about 200 s, and the bench is 28 to 36 s over the 5 minutes,
of which the model takes about 15 s. Sign-off runs the bench at tt alone.

8.7 Crossings
-------------

make crossings runs the shortest bench of each block outside CI at every
process of the corners at both ends of temperature (-40 C and 125 C) and
supply (1.14 V and 1.26 V), and the fine line's bench with the passives set
against the process (scripts/crossings.py). The slow and fast processes keep
their corners' passives, and sign-off moves the temperature and supply. Two
crossings repeat the corners themselves, ss at 125 C and 1.14 V and ff at
-40 C and 1.26 V. The reads bench runs at the twelve temperature and supply
crossings from a copy of signoff/startup.toml, the other benches from copies
of signoff/rumflo.toml. The figures below come from make crossings on the
trees of commits be74b21 to 7d8c802, run in passes with make crossings'
resume, whose circuits differ only in the fall of the counter's hop copies,
and the counter bench at the four crossings at -40 C of typical and slow
process on commit 7d8c802 (design failures, section 6.20). The fine line
and the DCO in the reads bench are their extracted layouts, and the other
blocks are schematics with estimated wire loads. The 74 runs took 15,112
CPU-seconds, three to six ngspice runs at a time. Every row was met at every
crossing except split_skew at the four crossings of slow and typical
process at -40 C, and tdc_reads_slowest at three crossings of slow process.

The following table gives the dco bench's rows.

================== ============ ============ ============ ============= ===========
Crossing           range_low    range_high   band         split_skew    split_fall
                   (GHz)        (GHz)        overlap (%)  (% of T/6)    _lead (ps)
================== ============ ============ ============ ============= ===========
Limit              at most 0.4  at least 0.6 at least 10  at most 1.5   at least 0
tt, -40 C, 1.14 V  0.2701       0.9444       22.95        1.74, misses  22.3
tt, -40 C, 1.26 V  0.3161       1.1441       23.18        1.63, misses  20.2
tt, 125 C, 1.14 V  0.2041       0.7470       23.40        0.57          27.6
tt, 125 C, 1.26 V  0.2327       0.8757       23.51        1.20          25.7
ss, -40 C, 1.14 V  0.2447       0.8028       19.14        3.06, misses  25.2
ss, -40 C, 1.26 V  0.2904       0.9904       20.00        2.31, misses  21.1
ss, 125 C, 1.14 V  0.1859       0.6395       20.12        1.27          30.7
ss, 125 C, 1.26 V  0.2148       0.7623       20.65        1.08          27.1
ff, -40 C, 1.14 V  0.2965       1.1046       26.57        1.40          19.6
ff, -40 C, 1.26 V  0.3416       1.3124       26.34        1.26          18.9
ff, 125 C, 1.14 V  0.2215       0.8628       26.58        0.94          24.4
ff, 125 C, 1.26 V  0.2493       0.9953       26.33        0.74          23.1
================== ============ ============ ============ ============= ===========

The following table gives the counter, mux and receiver rows, with the
receiver's delay and its output edges from 10 to 90% of the supply, which
no row holds.

================== ========= ======== ========= ====== =========== ======== ==========
Crossing           counter   counter  mux_pulse mux    ref_rx      Receiver Receiver
                   _capture  _div16   (%)       _reset _hysteresis delay    rise, fall
                                                       (mV)        (ps)     (ps)
================== ========= ======== ========= ====== =========== ======== ==========
Limit              0         1        at least  1      at least
                                      40               60
tt, -40 C, 1.14 V  0         1        49.57     1      182.7       350.65   37.5, 35.3
tt, -40 C, 1.26 V  0         1        49.54     1      162.9       288.70   31.5, 29.1
tt, 125 C, 1.14 V  0         1        49.70     1      95.5        312.20   42.9, 40.9
tt, 125 C, 1.26 V  0         1        49.72     1      89.7        265.84   37.5, 35.5
ss, -40 C, 1.14 V  0         1        49.41     1      246.6       416.36   43.5, 41.4
ss, -40 C, 1.26 V  0         1        49.51     1      214.4       340.33   35.7, 33.5
ss, 125 C, 1.14 V  0         1        49.65     1      132.2       380.27   50.4, 47.4
ss, 125 C, 1.26 V  0         1        49.65     1      119.9       319.24   43.1, 40.3
ff, -40 C, 1.14 V  0         1        49.78     1      138.2       289.84   31.5, 30.0
ff, -40 C, 1.26 V  0         1        49.85     1      125.1       240.96   27.1, 25.6
ff, 125 C, 1.14 V  0         1        49.72     1      72.7        257.85   36.2, 35.3
ff, 125 C, 1.26 V  0         1        49.74     1      71.1        223.16   32.2, 31.4
================== ========= ======== ========= ====== =========== ======== ==========

The following table gives the fine line's rows, with the two runs of
passives against the process at the ss and ff corners' temperature and
supply.

================== =========== ============ ============
Crossing           fine_span   tdc_phase    tdc_phase
                   (ps)        _monotonic   _jump
================== =========== ============ ============
Limit              at least    1            at most 0.75
                   458
tt, -40 C, 1.14 V  722.4       1            0.300
tt, -40 C, 1.26 V  687.2       1            0.300
tt, 125 C, 1.14 V  1085.9      1            0.384
tt, 125 C, 1.26 V  1058.0      1            0.300
ss, -40 C, 1.14 V  918.1       1            0.345
ss, -40 C, 1.26 V  860.7       1            0.333
ss, 125 C, 1.14 V  1343.5      1            0.300
ss, 125 C, 1.26 V  1301.5      1            0.391
ff, -40 C, 1.14 V  555.7       1            0.216
ff, -40 C, 1.26 V  538.3       1            0.188
ff, 125 C, 1.14 V  858.9       1            0.300
ff, 125 C, 1.26 V  843.4       1            0.300
ss, bcs passives   906.7       1            0.329
ff, wcs passives   803.9       1            0.300
================== =========== ============ ============

The following table gives the reads bench at each crossing, the wrong reads
at band 4 and band 5, fine code 32 (tdc_reads), with the bound on q's
settling at band 4, and at band 0, fine code 0 (tdc_reads_slowest), with
the ring's frequency there and the bound. The controller reads at 5 ns, and
a bound above that marks a phase at which the read can come before the
capture, which the random phases of one transient need not hit.

================== ========= ========== ========= ========= ========= =========
Crossing           tdc_reads Bound,     Slowest   tdc_reads Bound,    Start
                             band 4     code      _slowest  slowest   code
                             (ns)       (GHz)               (ns)      (GHz)
================== ========= ========== ========= ========= ========= =========
Limit              0                              0
tt, -40 C, 1.14 V  0         3.48       0.2564    0         4.80      0.4060
tt, -40 C, 1.26 V  0         2.92       0.3012    0         3.88      0.4822
tt, 125 C, 1.14 V  0         3.96       0.1936    0         5.63      0.3099
tt, 125 C, 1.26 V  0         3.37       0.2215    0         4.85      0.3577
ss, -40 C, 1.14 V  0         4.23       0.2292    2, misses 5.62      0.3549
ss, -40 C, 1.26 V  0         3.32       0.2733    0         4.44      0.4285
ss, 125 C, 1.14 V  0         4.64       0.1741    4, misses 6.53      0.2727
ss, 125 C, 1.26 V  0         3.92       0.2020    2, misses 5.28      0.3196
ff, -40 C, 1.14 V  0         2.91       0.2849    0         4.08      0.4613
ff, -40 C, 1.26 V  0         2.39       0.3293    0         3.46      0.5381
ff, 125 C, 1.14 V  0         3.40       0.2127    0         4.99      0.3478
ff, 125 C, 1.26 V  0         3.07       0.2401    0         4.35      0.3956
================== ========= ========== ========= ========= ========= =========

Band search's first code reads right at every crossing, its bound at most
4.64 ns, at slow process, 125 C and 1.14 V. The ring's slowest code misses
at three crossings of slow process and is bounded at or beyond the read at
two more, typical and fast process at 125 C and 1.14 V (5.63 and 4.99 ns),
so the count reads hold over the ring's whole range at the other seven, and
from about 0.25 GHz at the worst of them. The counter reads no count wrong and div16 holds at
every crossing.

The splitter's skew misses the project's 1.5% at -40 C at slow and typical
process, by up to 1.56 points at slow process and 1.14 V, and holds the
plan's 5% for the coarse steps with room. At -40 C it moves with the
supply, 8.5 ps late at 0.60 GHz and 1.14 V and 9.6 ps early at 0.40 GHz
and 1.26 V at slow process, so no one offset holds both (design failures,
section 6.16). The splitters of the release before had read up to 5.33%
there. The row is kept with these cases in signoff/pending.

Three misses of earlier runs now hold. The counter bench's transient
had stopped on a time step too small at slow process, 125 C and 1.26 V, and
its step is now held within one source edge (design failures, section
6.17). The receiver's hysteresis had read 58.7 mV at fast process, 125 C
and 1.26 V, and its feedback pair is now wider (design failures, section
3.5). Its hysteresis at the corners now reads 137.7, 132.2 and 125.1 mV at
tt, ss and ff, against the 121, 117 and 108 mV of the CI run in section 8.1,
which came before the change (signoff sim of the ref_rx bench, commit
171df70, schematic). The fine line's latch strobe had fallen short of the
rail at slow process and -40 C, and its drivers are now four times wider
(design failures, section 10.11).

9. Open items
=============

Every row, bench, cell and fault of the specification that is not built or
not met stands in signoff/pending with its reason. CI prints that list on
every run.

In the clean-clone CI run of this release, signoff/rumflo.toml ends OPEN on
flow_flip_flops and logic_power alone, and catches its three planted
faults. The locked limits mark both rows out of reach after three attempts
each, and signoff/attempts/ holds the record of each attempt, with its
change, its commits, the run that measured it and the figure read. Both
rows stay printed as unmet with their best figures, 570 flip-flops and
2.364 mW (section 8.3). signoff/dco.toml ends OPEN on ring_high, and
signoff/startup.toml on tdc_reads_slowest, the reads at the ring's slowest
code at ss.
