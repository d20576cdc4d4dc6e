.. ----------------------------------------------------------------------------
.. failures.rst   design failures met and how each was fixed
.. ----------------------------------------------------------------------------

=======================
Rumflo design failures
=======================

1. Scope
========

Each note below records a design that did not work when simulated, what
caused it, and the fix now in the design. Figures are from schematic
simulations at the corner named in the note.

2. Oscillator
=============

2.1 MOS capacitor with its gate on the ring node
------------------------------------------------

The first capacitor unit had its gate on the ring node and its source and
drain on the code line. It gave only 2.9 to 1 between on and off, because
the depletion charge under the gate keeps about a third of the capacitance
when the unit is off, and 3.4 to 1 of range would have cost far too much
power. The unit now has source and drain on the ring node and its gate on
the code line, which gives about 6 to 1 at 1 um length.

2.2 Enable inverter with its ports exchanged
--------------------------------------------

Stage 1's enable floated in the first netlist, so the three nodes ran with
unequal waveforms and the edge spacing was 16% off. The port order of the
enable inverter was corrected.

2.3 Equal NMOS and PMOS capacitor widths
----------------------------------------

Equal widths left the falling-output steps 4.5% long in the slow bands at
ss, and the fast end 3% short at tt. The NMOS half of each unit is now about
1.3 times as wide as the PMOS half, and the stage PMOS went from 24 to 28 um.
The worst step is 2.7% of T/6 at ss.

2.4 Band overlap lost over corners
----------------------------------

With the first band weights the overlap fell from 17.5% at tt to 13.5% at
ss, because minimum-width fine units move differently from the wide band
units over corners, and the ff low end had only 3% margin. The fine units
were lengthened and widened and the band unit enlarged by 10%, which gives
20 to 26% of overlap and a low end of 0.344 GHz at ff.

2.5 Runt pulse at start-up
--------------------------

Stage 1 was released two gate delays after the others, so in the slow bands
n2 swung through mid-rail and back before the ring ran, which is a runt on a
TDC input. Stage 1's enable now comes through a long-channel delay of 1 to
2 ns, so stages 2 and 3 settle first and the ring starts from one edge.

2.6 Tuning bench run time
-------------------------

The first tuning bench took 4.5 minutes a corner with 21 cycles a code. It
now estimates the period for the corner, records 11 cycles a code with one
retry, and sets rshunt to 1e12 ohm, which alone runs about 1.5 times faster
and moves frequencies by under a part in 1e8.

2.7 Tuning table loaded by an estimate
--------------------------------------

The DCO carried 5 fF on each node for the inputs of the coarse TDC, the
residue generator and the counter, while the analog top places the real
input stages there. The ring in the top therefore ran 1.1% (tt) to 3% (ss)
slower than the tuning table, and closed loops at tt settled 6.5 to 6.7 LSB
away from the code that the table gave. The real stages act as about 16 fF
a node at tt. The tuning deck now places the splitters of tdc_coarse and
residue_gen and the counter's clock input on every node, and the DCO keeps
only its wire estimate. The whole TDC and counter on the ring agreed with
the top within 0.02% but cost six times the CPU a code, so only the stages
that touch a ring node are placed.

2.8 Kicks placed on the tuning table's period
---------------------------------------------

The jitter bench places its charge kicks on the period that the tuning
table gives for its codes, which misses the kicked ring's own period by
about 0.1%, slow at ss and fast at tt. With 32 kicks into n0 a 1/32 cycle
apart, two cycles from kick to kick, each kick at ss landed about 0.0025 of
a cycle earlier in the ring's phase than the last. The 32 kicks then
covered 0.89 of the cycle and left 0.106 of a cycle unsampled, over the
bench's 2/32, so the bench stopped at ss (signoff sim at ss, outside CI,
where sign-off runs it at tt alone). The n0 kicks now step by 1/30 of a
cycle and cover 32/30 of it, which holds every gap within 2/32 for a miss
of up to 0.15% either way at no cost in CPU. The widest gap is then 0.037
(tt), 0.040 (ss) and 0.036 (ff) of a cycle.

2.9 Jitter bench over its CPU share with the noise budget
---------------------------------------------------------

With the model's noise budget added, the jitter bench printed 289 and 303 s
of CPU at tt on a machine loaded 6 to 8 on its 8 cores, against the plan's
5 minutes, and 274 s before it in CI. The model's lock, calibration and
record of 4096 codes take about 12 s. The bench's band pick ran the middle
code of all eight bands, 56 s at tt. It now bisects the band middles in
one-code runs, three or four of them, which pick the same band and cost
about 25 to 30 s. The bench then printed 266 s at tt with the same figures.

2.10 Tuning runs past their last read edge
-------------------------------------------

The dco bench printed 357 to 371 CPU-seconds a corner in the last
clean-clone CI run, against the plan's 300. Each of its ring runs, 40 table
codes, the supply run and three splitter codes, ran 11 estimated periods
after the ring's release, one for start-up, one for settling, eight that
are read and 10% to spare. A reset rebuilt the circuit before each code for
alterparam, at half a CPU-second a code. The eight read periods held 64% of
the table's time steps at ss. The first period after the start-up edge
differed from the mean of the next eight by 8 to 19 ppm in the median code
and 61 ppm at most at tt, ss and ff, while those eight spread by up to 124
to 152 ppm among themselves, so the settling period bought nothing.

Each run now reads the eight periods from its first n0 rise, and a
measurement of the ninth rise ends it there through ngspice's autostop. A ring slower than its
estimate still has the full length, and one that misses the ninth rise even
so is run again at twice the length, as before. The steps a ring period
(50, and 100 for the splitters), the 40 codes and the eight read periods
are unchanged, and 79% of the table's steps are now read. The codes are
set by altering their sources, with no reset, in every bench that runs the
tuning deck. Where the read periods are the same, frequencies then agree
with the reset's within 0.12 ppm (the table deck at ss run both ways). The early end and the reading from the
first rise belong to the dco and model benches alone.

The old and the new bench ran side by side at each corner on the
schematic, each on a core of its own (signoff sim dco), twice, first with
the machine loaded 12 to 17 and then 6 to 10. The second pair also kept
only the written nets in each deck, which gives the same records. Their
CPU is given in the following table. The same tree printed up to 30% more
or less from one pair to the next, so only a pair compares.

====== ============= ============= ============= =============
Corner First before  First after   Second before Second after
====== ============= ============= ============= =============
tt     369.7 s       291.4 s       303.6 s       249.6 s
ss     422.9 s       332.7 s       343.6 s       264.7 s
ff     362.6 s       287.0 s       263.7 s       209.0 s
====== ============= ============= ============= =============

The table's frequencies moved by 1.3 to 2.0 ppm in the median code and
17.7 ppm at most, of the order of the 12.5 ppm that reading the old runs
one period earlier moves them. The printed figures moved by at most 0.004
in overlap_pct, 0.0002 in supply_sens, 0.0011 in edge_step_pct, 0.05 ps in the splitter
skews and leads, and 0.0001 GHz in f_high_ghz at ff, where 1.31195 GHz
rounds either way. The bench takes 18 to 23% less CPU. It stays over
250 CPU-seconds, which would hold it within 300 at CI's load, at ss in both
pairs and at tt and ff in the first, because the eight read periods at 50
steps now take 79% of the table's steps, and the DCO's own enable delay and
the start-up to the first n0 rise most of the rest.
=======
2.11 Tuning runs sized for the corner at a crossing
---------------------------------------------------

The tuning runs are sized from the period at the corner's own supply and
temperature. At a crossing with fast process and 1.14 V or 125 C the ring
ran up to 42% slower than that, so every code ran short and ran again at
twice its length, and the dco bench took 846 and 936 s of CPU at fast
process with -40 C and 1.14 V and with 125 C and 1.26 V, three times its
share. The estimate now follows the crossing's supply and temperature from
the corner's, with 10% more, and is unchanged at the corners themselves.

3. Receiver and output path
===========================

3.1 Edge rate read as a glitch
------------------------------

The mux bench first measured pulse widths at 20, 50 and 80% of vdd to catch
runts. With finite edges a normal low pulse read 46.6% at the 20% level, so
the figure followed the edge rate rather than glitches. Widths are now taken
at vdd/2, and a runt that crosses 20% or 80% but never the middle counts as
a pulse of zero width.

3.2 Kit cells missing at other corners
--------------------------------------

The mux bench included the kit cell netlist only when sg13g2_inv_1 was
missing from the sign-off netlist. The sign-off netlist carries only the
cells that a schematic uses, so sg13g2_inv_4 was absent and ngspice stopped.
Both output benches now include the kit file unless every cell they
instantiate is already defined.

3.3 Switch phases off by the inverter delay
-------------------------------------------

The first schedule timed each select toggle from the ideal source edges,
but the kit inverters shift the clocks by about 30 ps, more than a quarter
of a phase bin at 0.6 GHz. The turn-off instant is now taken from the
simulated clock's own second falling edge after the toggle.

3.4 Slow reference receiver
---------------------------

The first receiver had 2 and 4 um input stacks and a delay of 335 ps,
because its Schmitt node followed the slow pad edge. The stacks were doubled
and the feedback pair scaled to keep 121 mV of hysteresis, which brought the
delay to 299 ps at tt.

3.5 Hysteresis short at fast process and 125 C
----------------------------------------------

The receiver's feedback pair was sized at the three corners, where the
least hysteresis was 108.1 mV at ff. The hysteresis falls by about half
from -40 C to 125 C at every process, and at fast process, 125 C and
1.26 V it read 58.7 mV against the project's 60 mV, 60.7 mV at 1.14 V. Three
widths of the pair's NMOS were run at that crossing, 0.7, 0.8 and 0.9 um
with the PMOS at twice each, which read 71.1, 83.5 and 95.8 mV and added
5.2, 10.3 and 15.2 ps of delay there. The pair is now 0.7 and 1.4 um, the
least of the three, which clears the row by 11.1 mV. The following table gives the bench's
figures before and after at the corners and at the crossings of least
hysteresis and longest delay (signoff sim of the ref_rx bench at each, on
commit 171df70 with the old pair put back for the first columns,
schematic). Over every corner and crossing the delay grew by 4.6 to 5.8 ps
and the output edges moved by 0.4 ps or less.

===================== ============ ============ ========== ========== ==========
Corner or crossing    Hysteresis   Hysteresis   Delay      Delay      Rise, fall
                      before (mV)  after (mV)   before     after      after (ps)
                                                (ps)       (ps)
===================== ============ ============ ========== ========== ==========
tt                    121.0        137.7        298.95     304.55     36.4, 33.7
ss                    116.5        132.2        375.06     380.27     50.4, 47.4
ff                    108.1        125.1        235.19     240.96     27.1, 25.6
ff, 125 C, 1.26 V     58.7         71.1         217.94     223.16     32.2, 31.4
ff, 125 C, 1.14 V     60.7         72.7         252.45     257.85     36.2, 35.3
ss, -40 C, 1.14 V     229.9        246.6        411.75     416.36     43.5, 41.4
===================== ============ ============ ========== ========== ==========

4. Loop logic
=============

4.1 Two Icarus instances in one deck
------------------------------------

A second Icarus d_cosim instance in the behavioural loop aborted with a VPI
assertion, because the Icarus runtime keeps global state and cannot run two
simulations in one process. The behavioural ring model is built with
Verilator instead.

4.2 Icarus and Verilator instances with the same irreversible setting
---------------------------------------------------------------------

ngspice crashed while both d_cosim instances used the default
irreversible = 1. Each instance now has its own value (controller 1, ring
model 2).

4.3 Filter arithmetic in one cycle
----------------------------------

An estimate on the slow Liberty corner (Yosys, ABC and OpenSTA, no wires and
no derate) gave -0.86 ns for the filter with its products, window sums and
clamp in one cycle. The products and sums now come from the error one stage
early, and the code is formed before the clamp. The decode path from the
falling-edge capture then failed by 1.08 ns, so a rising-edge copy of the
captured codes was added, at one cycle of latency. The estimate is now
+1.38 ns. It is an estimate only, and the flow has not been run.

4.4 Ring model output delay under the time step
-----------------------------------------------

With a 1 ps d_cosim output delay, below the 40 ps time step, the ring
model's edges moved by up to 21 ps. The delay is now 100 ps, above the
largest step.

4.5 Reset held from time zero
-----------------------------

With rst_n low from time zero, Icarus saw no falling edge, and all twelve
outputs read unknown until the first clock. The reset bench now drives reset
from high to low after 1 ns, as a pad would.

4.6 First tap before zero in the logic bench's plants
-----------------------------------------------------

The logic bench's plants were written again from the model bench's block
runs at tt, ss and ff, on the extracted line and the redesigned splitters.
At tt the first tap decides 3.7 ps before start and at ff 0.5 ps before, as
in section 10.10, and 7 of the 20 scenarios stopped with no figure checked,
because the bench's checks took any tap at or below zero for a garbled
input. A residue is never below zero, so code 0 is then never read, and the
calibration writes 0 for it. The checks now cut each code's interval at
zero, give code 0 an entry of 0 and refuse a plant whose second tap is at or
below zero. The 20 scenarios then passed (logic bench, plants of this
release).

5. Fine line
============

5.1 Strobe pulse too short at ss
--------------------------------

With the pulse-width inverters at 0.3 um length, the strobe at ss peaked at
0.8 V, the latch was left half written, and tap 0 read 1 below its
threshold. The inverters now have 0.5 um length, which gives a strobe of
313 to 621 ps over the corners.

5.2 Taper from a hand estimate
------------------------------

Segment lengths from an Elmore estimate gave tap steps of 116 to 205 ps and
a span of 1224 ps at tt, because the early taps cross before the downstream
capacitors charge. The lengths were fitted again from simulated tap arrival
times, which gives steps of 113 to 118 ps.

5.3 Runs started without an operating point
-------------------------------------------

Runs started with uic left up to 34 mV on the line from the start-up
transient, so taps arrived up to 11 ps early and the span read 11 ps short.
Every run now starts from its operating point.

5.4 Far end not discharged
--------------------------

Tap 7 still held 29 mV at the next start at ss, which shifts the last tap by
about 6 ps in repeated operation. An NMOS on tap 7, gated by the inverted
start, now empties the far end to under 0.1 mV.

5.5 Comparison read as a redirection
------------------------------------

In the threshold search, the ngspice line `let b = v(t0) > vmid` wrote a
file named vmid instead of comparing, and the result was right only by
rounding. The search uses gt and lt throughout.

5.6 Tap search in one long transient
------------------------------------

A tap search with all its measurements in one transient, one every 10 ns,
took 146 s of CPU at tt against about 65 s for one short transient a
measurement, because the idle time between measurements runs at the 20 ps
step limit. With a 100 ps limit it took 95 s, but taps moved by up to 10 ps.
The search keeps one short transient a measurement, each from its own
operating point.

5.7 Tap outputs read before the latch wrote them
------------------------------------------------

To save CPU time the tap search read the outputs 1.0 ns after the later
input, against 0.86 ns of latch delay at ss. Two of the eight mismatch
samples at ss then read code 00100000 near tap 0's threshold, because their
latches wrote up to 1.1 ns after stop and every output starts high from
the operating point. The search reads 1.4 ns after the later input.

6. Coarse TDC, residue generator and counter
============================================

6.1 Residue clamped near a coarse boundary
------------------------------------------

The first delay lines in residue_gen, about 220 ps, were shorter than the
270 to 330 ps that next takes to settle after ref_ck at tt. Near every coarse
boundary the stop edge waited for next, so residues of 0 to 75 ps read as 75
to 80 ps. The lines now use long-channel stages of about 540 ps from node to
level.

6.2 Rising and falling ring edges skewed
----------------------------------------

Delaying each node before splitting it into true and complement sent rising
and falling ring edges through stages with unequal rise and fall times, 217
against 129 ps. Each node is now split first, and identical lines that all
carry a rising event follow. The skew is 3 ps or less at tt and ss.

6.3 Complement stage too fast
-----------------------------

A minimum-length single stage made the complement 20 to 45 ps early against
the two-stage true output on slow ring edges. A weak stage of 0.2 um length,
chosen by a sweep of node slew, matches within 4 ps.

6.4 Decision after the zero of the residue
------------------------------------------

With a fast reference buffer the arbiters decided 50 to 60 ps after the point
of zero residue, so the last readings before a boundary were negative and
read as code 0. The reference input stage of tdc_coarse is undersized on
purpose, which moves the decision ahead. Residues now start at 22 to 66 ps.

6.5 Counter captured too early
------------------------------

With ref_s half a cycle after an n0 rise, the 0.65 to 0.7 ns ripple of the
counter had not settled at 0.94 GHz, which gave one count error at tt. A
long-channel stage on the capture clock moves the capture into the middle of
the stable window.

6.6 Operating point of the TDC deck
-----------------------------------

After a sizing change the DC operating point of the fine_line bench failed
at tt, with gmin and source stepping both failing, because the deck holds
many latches and keepers. The bench starts from zero volts with uic and does
not read the first two reference cycles.

6.7 False failure of the phase check
------------------------------------

A strict test that the decoded phase never falls tripped on a 5 ps fall
across one coarse boundary, because with 112 ps taps and 41.5 ps sweep steps
the two sides of a boundary round through different taps. A fall of up to
one fine code is now allowed across a coarse boundary only. Any fall within
a coarse step still fails, which is the check that the fine term is
subtracted.

6.8 Phase sweep over its CPU share
----------------------------------

Stepping the reference over a whole ring cycle in 48 reference cycles of the
whole TDC took 808 s of CPU at tt, and 16 to 22 minutes a run in CI, against
5 minutes a corner. With 13 reads, the reference sliding 7/72 of a ring
cycle at each, a corner run still took 235 to 268 s on a loaded machine. The
reference now slides 7/60 of a ring cycle at each of 11 reads of one
transient, after one reference edge that is not read, so the reads fall at
ten offsets 40.5 ps apart from the coarse boundaries. A corner run takes 175
to 207 s, and a mismatch sample, which skips the sweep, 108 to 128 s.

6.9 Start edge faster than stop
-------------------------------

At tt the start edge out of residue_gen rose in 43.6 ps (20 to 80%) against
57.2 ps for stop, so in the loop the taps decided up to about 10 ps away from
the thresholds measured on the line alone. Three of the five stacks that
stop does not select have their level high, so their middle nodes load
stop_n, while the idle devices on start_n were single transistors. start_n
now carries five idle stacks, three with the upper gate on, and start rises
in 55.1 ps against 57.2 ps for stop.

6.10 Counter read at the first reference edge
---------------------------------------------

To save a reference cycle, the phase sweep read the first reference edge
after its start from zero volts. At tt and ss the reads held, but at ff with
the 7/60 slide the first captured count was 8 cycles off, and the first
phase step read 47.9 coarse steps, because the counter's dynamic stages had
not left their start-up state. The first reference edge is not read again.

6.11 Count captured after the next ring rise at ss
---------------------------------------------------

The loop bench's step run at ss found 6 of 63 count steps wrong, read
between rises of the counter's own capture clock. The capture came 646 to
750 ps after the n0 fall that ref_s is timed from, against half a ring cycle
of 830 to 970 ps at 0.52 to 0.585 GHz, and where the reference arrived near
the e3 fall the arbiters decided late and the capture landed in the next
rise's ripple. The long first capture stage had been sized against a counter
bench whose ref_s came 110 to 165 ps earlier than tdc_coarse's on ring
nodes. The stage is now a fanout-3 inverter with a stronger rsc driver, the
capture comes 550 to 575 ps after the fall at ss, and the counter bench's
emulation is timed like tdc_coarse. One capture in 62 at ss still lands
136 ps after the next rise, 1056 ps after the fall, after a late decision at
the e3 arbiter (loop bench at ss, extracted line), because the path from the
reference to the capture is longer than half a ring cycle at ss in a tie. The repair that bounds it times the capture from a later ring
edge, enabled by the decision, with the decoder's count offset by one.

6.12 Counter bench windows
--------------------------

With the slower ref_s emulation the counter bench's capture window, opened
a quarter cycle after the clock rise, let ref_s rise at its opening at ss
and 0.94 GHz. The window opens at 0.45 of a cycle. Its close at 1.4 cycles
then overlapped the next window for a one-cycle gap at 0.94 GHz, which a new
test caught, and it closes at 1.35 cycles.

6.13 Capture edge picked by the arbiter nearest the reference
-------------------------------------------------------------

The repair of 6.11 bounds the late decision instead of racing it. The
capture had been set on this cycle's n0 fall for a first edge at e1, e2 or
e3 and on the fall after the next n0 rise otherwise, so the e3 arbiter
picked the capture edge. In lock the reference lands at nearly the same
ring phase every cycle, and where that phase sits at e3 the arbiter meets a
near-tie every cycle and one of its long resolutions is bound to come. Now
only a first edge at e1 takes this cycle's fall. A first edge at e2 or e3
arms the capture through a latch set by n0 low after the reference, and the
decoder takes one from q for every coarse code but 0. A near-tie at e2 or
e3 then changes neither the capture nor the count, and a late e1 decision
has five sixths of a cycle before the next n0 rise. The loop bench's count
check now decodes q and p at each read as the controller does, so a capture
on the wrong fall is a miss as well as a capture inside the ripple. The step
run at ss read 60 count steps with none wrong, the latest capture 3.07 ns
after the reference rise (loop bench at ss, schematic line).

6.14 Complement stage sized on sharp edges
------------------------------------------

The complement of both splitters was one weak stage sized on the fine_line
bench, whose ring nodes are driven by kit inverters. On the ring's own slow
edges the odd edges reached the arbiters 31 to 44 ps after the even edges,
and the residue lines 12 to 25 ps after, because the stage's low trip point
starts it late on a falling node while the true path's first inverter
starts early on a rising one. The complement now has a pull-up ratio of 2.4
at 0.17 um, sized on the dco bench's ring with both splitters loaded as in
the top, and the skew is 3.9 ps or less at tt, ss and ff (dco bench, rows
split_skew and split_fall_lead).

6.15 Complement falling after the true rise
-------------------------------------------

A ratio of 5.75 at 0.2 um matched the rising edges within 3.6 ps at every
corner, because its high trip point tracks the ring's slew, but its fall
came 50 to 71 ps after the true output's rise. tdc_coarse's capture reads
lvl3 and arm together, so lvl3 would still be high when arm rises at the n0
rise, and the count could be captured half a cycle early. The fine_line
bench passed with that design, because its ring edges are sharp. The dco
bench now prints the fall lead, and the chosen ratio keeps it 6.0 ps or
more ahead.

6.16 Splitter skew and complement fall at the crossings
--------------------------------------------------------

The splitters met their rows at the three corners alone. At the crossings
that make crossings first left out, the dco bench (signoff sim at each
crossing's temperature and supply, on the splitters of the release before)
read the following. At slow process, -40 C and 1.26 V the odd edges reached
the arbiters 20.0 ps and the residue lines 21.9 ps early at 0.40 GHz, 5.27%
of T/6, and at typical process, -40 C and 1.14 V 22.5 ps early, 5.33%,
beyond the project's 1.5% and the plan's 5% for the coarse steps. Typical
process at -40 C and 1.26 V read 3.33%, fast process at -40 C and 1.14 V
2.08%, and fast process at 125 C and 1.26 V 3.66% with the complement late.
At 125 C and 1.26 V the complement also fell after the true output rose, by
0.47 ps at slow process and 0.05 ps at fast, where the capture logic needs
it first.

The true output came through two inverters and the complement through one
ratioed stage, and the two matched at the corners only. The ring node moves
about 2 mV a picosecond through mid-supply at 0.4 GHz, so every millivolt
between a stage's threshold and mid-supply is about half a picosecond on
that edge. The true path's first inverter, 0.13 um long with a pull-up ratio
of 2, trips 12 to 34 mV above mid-supply over the crossings (a DC sweep of
the inverter alone), and the complement's one stage is timed mostly by the
node's slope, while the true path adds a gate delay that moves with
process, supply and temperature. The two drifted 36 ps apart over the
crossings.

Both outputs of each splitter now come through one input stage, 0.17 um
long with a pull-up ratio of 2.5, whose threshold stays within 10 mV of
mid-supply at every process, supply and temperature of the crossings. The
true output follows it through one inverter slowed by a gate load, and the
complement through two skewed inverters, sized so that it rises with the
true output and falls before it. The input stage puts the gate area of the
two old stages on the node, and the ring's range and overlap at the corners
moved by no more than the datasheet's last digit. The true path is 37 to 61 ps longer
than before, which would have moved the arbiters' decision past the
residue's zero, so tdc_coarse's reference tree now starts with a delay pair
of about 50 ps at tt, and the counter bench's capture emulation is 12 fF
heavier, to follow the later lvl3. At tt, ss and ff the skew is 0.52, 1.27
and 1.25% of T/6 and the fall lead 24.3, 30.7 and 18.9 ps (signoff sim of
the dco bench at each corner, outside CI), and the fine_line bench's
residues start 14.8, 20.7 and 47.7 ps after zero, against 14 to 50 ps
before.

About 13 ps of spread remains over the crossings, most of it at -40 C and
0.4 GHz, where the slow bands load the node, and it was there in every
sizing tried (25 sizings at four to six crossings). The stages are sized so
that the three corners hold the row with about 15% of it to spare, and the
crossings that miss it stand in the datasheet's crossing tables as rows
kept with their case.

6.17 Counter transient stopped at slow process, 125 C and 1.26 V
----------------------------------------------------------------

make crossings stopped the counter bench at slow process, 125 C and
1.26 V on its slower clock, 0.215 GHz. The log shows the time step grown to
the bench's largest, a fiftieth of a cycle or 93 ps, across a clock rise at
28.2 ns, and the next step cut down to 1.2e-22 s with node ck in trouble.
The source edges are 60 ps, so one step spanned more than a whole edge. The
print and largest step are now a fiftieth of a cycle or one source edge,
whichever is shorter, which changes the decks of the slower clock at tt and
ss and of the crossings below 0.33 GHz.

At the crossing the bench then ran to its end with no count error and div16
toggling every 8 rises, setup 525.1 ps and hold 350.9 ps (signoff sim of
the counter bench, commit 19e23e7, schematic). At tt, ss and ff the rows,
the setup and the hold did not move. The ripple delay moved from 665.9 to
648.2 ps at tt and from 950.7 to 872.9 ps at ss, where the slower clock's
step shrank from 76 and 108 ps to 60 ps, and the figure is read to about
one step. A run of the same ss deck at 15 ps steps reads 904.8 ps. At ff
the step was already within an edge and every figure is unchanged.

6.18 Count read before its capture below 0.31 GHz at ss
-------------------------------------------------------

On the drawn DCO at ss, 125 C and 1.14 V, band search starts at 0.273 GHz
(band 4, fine code 32). tdc_coarse captured the count on the n0 fall after
the next n0 rise unless the first edge after the reference was e1, up to
1 1/3 ring cycles after the reference, and q took another 0.96 ns through
the splitter, the capture stack and the counter's capture. Below about 0.31
GHz q settled at or after the controller's read at the reference's fall,
or the capture was reset with the reference before it fired, and the
controller read the count before. The reads bench read 4 of 22 steps wrong
at band 4, fine code 32, with captures 4.91 and 5.24 ns after the
reference rise, and the search bench 7 wrong steps through band search at
1.14 and 1.18 V. Both searches still kept a band that holds 0.4 GHz,
because the stale reads missed the two cycles that the first step sums, so
the kept band alone did not show the fault. No bench had read the real TDC
below 0.4 GHz, because the loop bench starts from presets and the counter
bench drives ref_s from an emulation.

The capture no longer waits for an n0 fall. With next at e1 it follows the
decision, and otherwise it follows the next n0 rise through arm, so it
comes at most five sixths of a cycle after the reference and 0.55 to 0.7 ns
after that rise at ss. A capture just after an n0 rise meets the counter's ripple, which
runs 0.9 ns at ss, so each count bit is now captured on its own clock, one
copy of a ripple hop after the bit below it. The e1 arbiter still picks
the branch and keeps its five sixths of a cycle for a late decision. A
boundary at e2 would have held the reads down to about 0.2 GHz, but in a
sweep of the reference across e2 at 0.64 GHz at ss, a deck outside the
benches, a tie within about 0.2 ps delayed the capture past the next n0
rise. The e1 boundary leaves a
late decision a sixth of a cycle more, and a sweep across e1 in 0.9 ps steps
there found no such read, so the boundary stays at e1. The reads bench now reads
every step right at band 4 and band 5, fine code 32, with q settled 4.34
and 3.72 ns after the rise and bounded at 4.70 and 4.30 ns at the worst
phase, and the search bench reads none wrong (CI's start-up benches at ss,
commit 7d8c802, with the hop copy of sections 6.19 and 6.20). Band 0,
fine code 0, at 0.174 GHz still reads 4 of 11 steps wrong there, where five
sixths of a cycle alone is 4.8 ns, and stands in signoff/pending.

6.19 Hop copy faster than the ripple
------------------------------------

The first copy of a ripple hop behind each capture clock held the gates of
a toggle stage's evaluation and output on. It took 68 to 72 ps at tt
against 124 to 141 ps for a real hop, about half at every corner, because
a real stage's own rising output pulls down the input node that its
evaluation stack reads, and the copy had no such node. Each bit was then
captured 55 to 95 ps early against the bit below it, and on the carry from
15 to 0 the counter bench read 8 at tt, bit 3 captured 12 ps before it
moved, with 3 and 6 ps to spare at ss and ff. The copy is now a toggle
stage with its input stage, whose output slows its evaluation as in the
counter, and whose clocked foot is held on so that it returns low with its
input. The counter bench reads no count wrong, with 177 to 204 ps of setup
for every bit at tt, 253 to 289 at ss and 131 to 154 at ff (signoff sim of
the counter bench at each corner, schematic).

6.20 First capture lost at -40 C
--------------------------------

make crossings stopped the counter bench at typical and slow process at
-40 C on its faster clock, 0.80 to 0.99 GHz, because bit 3's capture clock
rose once less than the others. The first capture after the operating point
took 0.23 and 0.32 ns for the first two copies of the hop against 0.15 and
0.19 ns at every later one, because each copy's stack node starts charged
there, and the deck's strobe, which falls with the splitter's output half a
cycle after the rise, had ended before the third copy rose. Each copy's
output also fell as soon as its input did, so the pulse narrowed down the
chain. On chip the strobe lasts to the reference's fall, 0.8 ns or more
after any capture, and the first reads after the ring's enable fall in the
start state, whose reads the controller does not use.

The held-on foot of each copy's output stage is now 0.3 um wide, which slows
only the fall, so the pulse keeps its width, and the steady hop is as before
(bit 3's clock 0.82 to 0.83 ns after ref_s at slow process, -40 C and
1.14 V). With one capture before the plan, the first judged capture there
still clocked bit 3 on a slow edge 1.05 ns after ref_s and read 3 for 11,
because the copies after the second had not yet run once. The bench now
takes two rise captures before its plan, at cycles 5 and 8, and judges the
captures after them. At that crossing it then read no count wrong, with
185 to 225 ps of setup for every bit at 0.80 GHz (the bench's deck, outside
sign-off).

7. Closed loop
==============

7.1 LUT entries beyond the controller's field at ss
---------------------------------------------------

At ss the fine line spans almost four coarse steps, so the ideal entries of
the highest codes came to 1067, beyond the controller's 10-bit LUT field,
and the loop bench stopped. A residue of one coarse step never reaches those
codes, so their entries are clamped to 1023. The loop then locked at ss.

7.2 Operating point of the whole loop deck at ff
------------------------------------------------

At ff the DC operating point of the whole transistor deck does not
converge, and gmin and source stepping both fail, so the loop bench stopped
before its transient. Every corner now starts from a supply ramp of 5 ns
from zero volts with uic, and the whole loop ran past its start at tt, ss
and ff in that form.

7.3 Whole loop over its time in CI
----------------------------------

The first loop bench ran 2 us at every corner after measuring both ends of
every band, 2746 s of CPU at tt alone on the machine. Stopped once settled,
it still needed about 1.1 us, and with the machine loaded the ring costs
1.8 to 2.2 CPU-seconds a nanosecond instead of 1.4. Sign-off stopped the runs
at ss and ff after 30 minutes, at 950 and 800 ns. CI's loop bench now runs the
specification's two shorter runs, the model's settling run on a plant
fitted to the corner and ten reference cycles on transistors, and the whole
loop is a make target. KLU takes 11% off the whole deck's CPU with equal
ring frequencies, and a larger time-step limit made it slower and 0.15% off.

7.4 Settling read from a two-code spread
----------------------------------------

The whole loop first stopped when its fine code had stayed within two codes
for 33 cycles with the lock flag up. At ss and ff that held on the code's
slow tail, about 1 LSB above lock, and one LSB there is 0.48% of frequency,
so the window read 5502 ppm at ss and 3026 ppm at ff. The run now stops when
the mean code of the last window differs from the window before by under
0.15 LSB.

7.5 Mean-code stop rule held back by the code dither
----------------------------------------------------

With the mean-code rule of 7.4 the whole loop settled in 422 to 462 ns from
enable at tt, ss and ff, but stopped only at 1.65 to 1.75 us, because the
locked code moves between two values (design review L6) and two windows of
32 cycles differed by more than 0.15 LSB until then. Each run took 2167 to
2567 s of CPU (make loop, three runs on the machine). The rule is kept,
because a looser one stopped on the slow tail, and the whole loop stays out
of CI.

7.6 Step comparison without the settled window
----------------------------------------------

The comparison of model and transistors needs only the settling into two
codes, which the whole loop reached in 422 to 462 ns from enable, but it
stood on the whole loop's 1.65 to 1.75 us. CI's transistor run now stops
once the code has stayed within two codes of the tuning table's locked code
for a few reference cycles, and both settling times are taken into that
band. At tt it first stopped at 796 ns with 2.5% agreement in 1221 s of CPU
(loop bench at tt, the machine otherwise idle). Its set-up first ran the
fine-line run after the DCO runs, 143 s of wall time, and the two now run
side by side.

7.7 CI over its 30 minutes
--------------------------

The first clean-clone CI run with the step run took 30 minutes 52 seconds,
and the next, with the extracted fine line, 32 minutes 8 seconds. sign-off
starts the loop bench's three runs only after nine runs of the dco,
dco_driver and model benches, because it takes runs in the order of the
specification's rows, about 4 minutes into its run, and with the machine
loaded the transistor run cost 1.8 to 1.9 s of CPU a nanosecond against
1.0 alone. The following changes took the time down.

* The bench writes the controller's registers on a fast configuration
  clock, so the ring starts 34 ns into the run rather than 184 ns.
* The step run takes 40 steps a locked cycle, at which the ring in the top
  agrees with the tuning table within 0.05% at its preset at every corner
  (loop bench), and holds the band for 8 cycles rather than 12.
* The tests run beside sign-off, and the fine line's configuration runs at
  a lower priority beside the main one.
* The model bench runs its DCO, supply and fine-line decks side by side,
  which halved its wall time (1 minute 45 seconds against 3 minutes
  41 seconds at tt, alone on the machine).

A clean-clone run then took 30 minutes 50 seconds. Its specification rows
took 1475 s, led by the loop bench at ff (1290 s of CPU), and its faults
363 s, because sign-off gives each fault's rerun two workers and the mux and
model reruns take two rounds of three corners. A mux rerun at 40 steps a
ring cycle cut only 8% of its CPU (mux bench at tt, 164 s against 179 s),
and was not kept. Section 7.9 gives the changes that followed.

7.8 Transient aborted at ff
---------------------------

With 32 steps a locked cycle the step run at ff stopped at 147 ns on a time
step too small, and the bench went on with the record written up to then,
because ngspice exits 0 after an aborted transient. It failed only later,
on a model run of the wrong length. The bench's log reader now fails any
run whose log reports a time step too small or an aborted simulation, and
the step run takes 40 steps a locked cycle, at which it ran at every corner.

7.9 Benches side by side starving the loop
------------------------------------------

The mux bench now runs its 32 switches as two transients side by side, the
model bench one co-simulation for each N, the driver bench's code search
and the loop set-up's DCO runs as decks side by side, and the fine line's
taps as two decks. The faults then took 151 s rather than 363 s, but the
whole run still took 29 minutes 16 seconds. The loop bench at ff, the
longest, started 14 s earlier, yet ran its first 100 ns at 2.7 CPU-seconds
a nanosecond against 2.3, because the other benches' extra decks took its
share of the cores, and its set-up took longer too. Every bench but the
loop now lowers its own priority by 10, so that the loop's runs keep their
cores. The loop bench at ff then ran at 1.7 CPU-seconds a nanosecond, and
the next clean-clone run took 24 minutes 4 seconds, with the same figures.

7.10 Lock run's stop check that never fired
--------------------------------------------

The lock run's first check tested the flag as v(lock)[last] inside the
compound condition of an if, and ngspice joined the words around it into
one unknown vector, samplege31, so the condition never held and the run
would have gone on to its 1.5 us limit. The flag and the enable are now
copied to plain vectors before the test, a deck of stepped sources checks
that the deck stops on the same sample as the bench's reading, and the
unit tests hold the check's text.

7.11 Loop bench over its time-out
---------------------------------

With the lock run beside the step run, the bench at tt had reached only
608 ns of the lock run after 22 minutes, at about 2.2 CPU-seconds a
nanosecond with the machine loaded by other runs, and sign-off stops a
bench after 30 minutes unless it names a longer time. The lock run needs
about 1 us, and with the stop rule of section 7.12 it still took 1,736 to
2,297 CPU-seconds at tt, ss and ff (1,973 to 2,566 with the set-up) against
the specification's 1,800, and the loop bench 51 to 67 CPU-minutes a
corner. Three corners of that beside the rest of CI cannot finish within
CI's 40 minutes, so CI's loop bench runs the step run and the model alone,
within its 30 minutes, and the lock run runs under make loop, the bench
with --lock and tripled time-outs. The lock rows stand in signoff/pending
with make loop's figures. The first stop rule (2,470 s at tt) and the
second are the two recorded attempts at the lock run's CPU time.

7.12 Lock run stopped late by the dither
----------------------------------------

The lock run first called its code settled once the mean of the last 16
samples differed from the mean of the 16 before by under 0.15 LSB. At tt
the code crept through 23 from 290 to 480 ns after enable, a window there
reading about 750 ppm, and then dithered between 22 and 23 in runs of about
13 and 7 cycles, so that two means of 16 differed by up to 0.3 LSB. The
rule held only at 762 ns, 210 ns after the dither started, and the run took
2470 s of CPU against the specification's 1800 (loop bench at tt, with
other runs on the machine). A drift rule alone also passes any code that
holds still, whatever its distance from the lock point. The code now counts
as settled once the last 12 samples hold the two adjacent codes of the
dither, each at least twice, and their mean is within 0.5 LSB of the 12
before. On the same record that holds at 552 ns from enable, and every
window of 32 cycles from 490 ns on reads within 420 ppm.

7.13 Lock run's CPU, third attempt
----------------------------------

The third attempt looked for time in the lock run that the specification
does not ask for, and found little.

* The preset is already the nearest whole code at least 4 LSB from the
  table's locked code, 4.60, 4.55 and 4.54 LSB at tt, ss and ff. The next
  code towards the table lies 3.54 to 3.60 LSB off, under the plan's 4, and
  the controller takes whole codes only.
* Windows of 8 and 8 samples with the same dither test call the code
  settled at the same sample as 12 and 12 on the second attempt's records at
  every corner (55, 70 and 59 cycles from enable), because the dither's
  lower code shows for the second time only there. The rule is kept.
  Counting one lower code would call the code settled at sample 49 at tt,
  its first cycle on 22, but one cycle on the lower code is no dither, and
  the rule would be weaker.
* The code's first 7 or 8 cycles after enable are the controller's own
  start. Its start state lasts six cycles, so that two phases measured on
  the running ring reach the filter's first integration. The ring's enable
  comes 34 ns into the run, after the supply ramp and the register writes on
  the fast clock. Both belong to the start that the specification's closed
  loop asks for.
* The set-up measured the step run's preset before either run, a DCO deck
  that the lock run does not use. The step run now measures it just before
  its own start, so the lock run's set-up is the band, the near codes and
  the fine line's thresholds.
* make loop gives each corner its own copy of the configuration and its own
  run folder, so the corners can run side by side. With LOOP_OPTIONS set to
  --lock --serial the bench runs its decks and its two transistor runs one
  at a time, the lock run first, so that a corner holds one core.

The runs were make loop CORNER=tt, ss and ff with LOOP_OPTIONS set to
--lock --serial on commit 5c173ad, schematic blocks with the extracted fine
line, the three corners side by side. Other helpers' runs at a lower
priority held the machine's load at 18 to 21 through most of the lock runs,
and it fell to 6 to 14 near their ends and through the step runs. The
tuning table, the LUT and the lock run's whole record came out as in the
second attempt at every corner, so only the CPU differs. The following
table gives the figures, with the second attempt's CPU in brackets.

=============================== ============= ============= =============
Lock run                        tt            ss            ff
=============================== ============= ============= =============
settled error (ppm)             417.3         40.5          275.4
flag held                       1             1             1
flag rise after enable (ns)     410           580           410
settled, stop (ns)              552, 884      702, 1034     592, 924
code move (LSB), towards table  -4.78, yes    -4.47, yes    -4.69, yes
CPU, lock run (s)               1678 (1736)   1694 (1873)   2114 (2297)
CPU, step run (s)               1162 (1109)   1058 (1111)   1453 (1469)
CPU, set-up (s)                 206 (237)     231 (322)     188 (270)
CPU, lock run and set-up (s)    1884 (1973)   1925 (2195)   2302 (2566)
CPU a simulated ns, lock run    1.83 (1.89)   1.59 (1.75)   2.21 (2.40)
=============================== ============= ============= =============

The lock run with its set-up still takes 1,884 to 2,302 CPU-seconds against
the specification's 1,800, and the rules leave no shorter run. The code
holds for the controller's 7 or 8 start cycles. The loop's 1 MHz bandwidth
(model bench, 0.99 to 1.02 MHz at N = 5) gives a time constant of 159 ns,
16 reference cycles, and on the tt record the code crosses each half code
from 26.5 down to 22.5 at 15 to 19 cycles for each factor of e. At tt the
integrator took 42 cycles from its first move to come within 0.3 LSB of the
loop's lock point, where the dither's lower code first shows, and the
dither test found that code a second time 6 cycles later. At ff this took
47 and 4 cycles. At ss, whose lock point of 14.53 lies near the middle of
two codes, it took 61 and 1, the code holding 15 for 36 cycles. The
32-cycle window and the check's cycle add 33 cycles. At tt the least run is
thus 34 ns + (7 + 42 + 6 + 33) x 10 ns, 914 ns, against the run's 918. A
start 4.0 LSB from the table's code rather than 4.6 would save about
16 ln(4.78 / 4.18), 2 cycles.

To fit 1,800 s with its set-up the lock run must cost at most 1.74, 1.47 and
1.68 CPU-seconds a simulated nanosecond at tt, ss and ff. The deck costs
1.0 alone on the machine and 1.1 to 1.4 with three runs (design plan,
section 6), 1.59 to 2.21 in this attempt and 1.75 to 2.40 in the second,
and the loop bench ran at 1.7 to 2.7 under CI's whole load (sections 7.3
and 7.9). The plan's 50 steps a cycle set the deck's work, and every other
term is set by the loop or by the rules, so at CI's load the lock run's CPU
is out of reach, 5 to 28% over. At the plan's 1.0 to 1.4, figures from tt, the same
runs would cost 1,120 to 1,730 s with their set-up. ff costs about a fifth
more a nanosecond than tt at the same load, and no run of this attempt was
made on a quiet machine. This is the third recorded attempt.

7.14 CPU figures taken under load
---------------------------------

The lock rows and the flow's five rows stood out of CI for two releases on
CPU figures that measured the machine's load rather than the runs. The
lock runs of sections 7.11 to 7.13 cost 1.6 to 2.2 CPU-seconds a simulated
nanosecond, and the stock flow 34 to 45 CPU-minutes (section 8.15), with
other runs at a lower priority holding the machine at a load of 6 to 21.
A nice value lowers a run's share of the cores but not its cost on a
shared core, because caches, memory bandwidth and the processor's clock
are shared too. A clean-clone CI ran the same transistor deck at 0.76 to
1.06 CPU-seconds a nanosecond, and the lock runs took 803 to 923
CPU-seconds at a load of 5 to 6.

The fix takes CPU figures from CI's own run, or from a machine that holds
nothing else, with the load stated, and treats a CPU figure as a budget to
report and work down, never as a reason to keep a row out of CI. CI's loop
bench runs the lock run beside the step run at every corner, and the flow
bench runs in CI. make loop CORNER=tt on the tree of commit eb29f0e, with
the lock run and the step run side by side beside two other runs at a
load of 4.6 to 5.7, took 723 CPU-seconds for the lock run (858 ns, 0.84
CPU-seconds a simulated nanosecond), 469 for the step run and 85 for the
set-up, 1,284 in all and 12.5 minutes of wall time. CI's figures are in the
datasheet, section 8.4.

8. Controller
=============

8.1 Loss flag with two asynchronous controls
--------------------------------------------

The first reference-loss flag had an asynchronous reset and an asynchronous
set from the watchdog on the same flip-flops. It simulated correctly in
Icarus, but Yosys with read_slang refused to elaborate it, so the
controller could not be synthesised. The loss is now the flip-flops' only
asynchronous control, reset reaches ref_lost through a gate, and the
flip-flops settle to zero on the reference edges in reset. The reset test
still reads no unknown output.

8.2 Band step extrapolated across the band
------------------------------------------

The first band step measurement took the slope of band B between fine codes
16 and 48 and divided the change of M from band B to B + 1 at code 16 by it.
On the model's plant at tt the tuning curves of a capacitor bank made that
read 53.2 LSB where the step that tracking needs is 49.6. In the logic
bench's temperature ramp the first tracking step then landed 3.6 LSB off,
the four-cycle rule froze for 64 cycles and the lock flag fell for 106
cycles. The step is now measured at the upper band's code 8 against the
lower band's codes 48 and 63, where tracking lands, and reads 49.3 LSB. The
same ramp then holds lock through two band steps.

8.3 Decoder in half a cycle
---------------------------

To shorten the pipeline from four edges to three, the decoder was first fed
from the falling-edge capture, leaving it the half cycle to the next rising
edge. A trial synthesis with Yosys and ABC on the slow Liberty, with
OpenROAD's repair and no wire loads, put that path 1.35 ns over its 5 ns.
The codes are copied on the rising edge again, as in the first cut, and L
is 4. The same trial found the filter's multipliers 0.11 ns from their limit
behind a chain of three adders in the frequency detector, so the detector
now registers N plus the older phase, with and without the wrap, and the
worst slack became 1.10 ns.

8.4 Errors of the old codes after calibration
---------------------------------------------

In the first whole-controller bench at N = 6, acquisition after calibration
integrated four errors left in the pipeline from the band step settings,
where the ring ran 10% fast. The code fell by 7 LSB, and those errors and
the recovery cancelled in the 16-cycle sum, so lock was flagged with the ring
1.6% slow. The four-cycle rule then froze the loop for 64 cycles. Acquisition
now neither integrates nor counts towards lock for L cycles after a load by
band search, gain measurement or calibration.

8.5 False reference loss as the ring starts
-------------------------------------------

In the closed transistor loop at tt the controller flagged ref_lost 48 ns
after the ring started, with the reference running, and held the codes for
34 cycles. The watchdog compared its fourth div16 sample, but four div16
edges cannot come that soon from a ring at 0.56 GHz, so the counter's
dynamic TSPC stages, which sat unclocked while the ring was stopped, must
have pulsed div16 while they settled. The watchdog now discards its first
eight samples after the ring starts and releases its clear through two
div16 flip-flops. loop_tb gives its ring four false div16 pulses at every
start, which set ref_lost before the change and no longer do.

8.6 Controller far over its power and CI time
---------------------------------------------

The first run of the stock flow (make flow) routed the controller with no
violation and positive slack at both corners, but drew 20.3 mW at 100 MHz
at the typical corner against the plan's 1 mW for the logic, and took 94
CPU-minutes. The controller holds 1,601 flip-flops, among them the fine LUT,
the frequency detector's 16-cycle history and the calibration's counters,
all clocked every reference cycle through a 453-buffer tree, which take
18 mW, and detailed routing of about 20,000 nets takes 70 of the 94
CPU-minutes. Gating the clocks of band search, gain measurement,
calibration and the divider would cut the power, but the platform lists its
gating cells as don't-use. A smaller controller is the fix for both, and the
flow's rows stay open until it is built.

8.7 Window sum over its cycle at global route
---------------------------------------------

The frequency detector's 16-term window sum, which starts from the new
error, stood at -0.359 ns after repair in the flow's two-corner session, and
its repair took 810 CPU-seconds. Judged one corner at a time after routing
it passes with 0.037 ns at the slow corner. Adding the fourteen oldest terms
a cycle ahead from the history alone gave -0.146 ns and 476 CPU-seconds at
the same stage on a copy, with the same cycle-exact results in the Icarus
benches, and is not built yet.

8.8 Rebuilt controller over its flip-flop budget
------------------------------------------------

The rebuilt controller drops the error history, shares one error window and
one serial multiply and divide unit among band search, gain measurement,
the band step and the lock detector, and keeps the LUT's histogram at ten
bits a code. Read through Yosys it holds 744 flip-flops against the plan's
500, 194 of them on the free-running reference clock against 200. The
per-cycle path of lock alone takes the 194: the falling-edge capture (18),
the phase now and before (32), the error (16) and its three older values
held to 12 bits (36), the two droop decisions (2), the two products (34),
the integrator and codes (25), the restore copies (18) and the
synchronisers, Gray count and strobes (13). The registers that hold add
550: the LUT (90), the histogram with its sample count and timer (113), the
serial unit (79), the window (48), the bus registers (37), the monitor
(25), the watchdog's div16 side (19) and the control of each part. The
budget of 500 cannot hold the LUT, its histogram and the per-cycle path
together with the other functions, unless the histogram is collected in the
LUT itself, which loses the LUT that a failed calibration must keep. This
is the first recorded attempt at the budget, and the row stays open. After
the timing changes of sections 8.11 and 8.12, the routed controller holds
739 flip-flops, 184 of them free-running (make flow).

The second attempt keeps the calibration's histogram (90), its sample count
(11), its timer (12) and its sum of the hits below the entry being written
(11) in the registers of the serial unit (76 of its 79) and the error
window (48), which sit idle from the calibration's start to its last LUT
write. The calibration also takes its sample of the fine code from the
frequency detector's register of it (4), takes the division's wait from its
own phase (1) and the sign of the band step's numerator from the window's
saved sum, which holds through the division (1). The read port's one-hot
select of section 8.14 takes 19 flip-flops where the address took 8. Yosys
0.69 (synth with the clock gate stubbed, the first column on the release
before this attempt, the second on this one and the third on the third
attempt) counts the parts as in the following table.

==================== ======= ======= =======
Part                 First   Second  Third
==================== ======= ======= =======
lut_calibration      169     39      29
register_block       48      59      59
frequency_detector   74      74      74
loop_filter          77      77      77
fine_lut             90      90      90
serial_arithmetic    79      79      52
error_window         48      48      47
rumflo_ctrl (top)    36      36      36
reference_watchdog   25      25      25
monitor              25      25      24
gain_measurement     24      24      18
band_search          12      12      9
sequencer            11      11      11
droop_detector       11      11      11
band_tracker         7       7       5
reset_sync           2       2       2
lock_detector        1       1       1
total                739     620     570
free-running         184     184     184
==================== ======= ======= =======

The logic bench's 20 scenarios print the same figures and write the same
traces on both (signoff sim logic at tt), and the Icarus benches pass with
the same counts. The budget of 500 still cannot hold the LUT (90), the
per-cycle path (184), the bus registers and read select (56), the serial
unit and window (127) and the monitor (25) with the control of the other
parts. Other flip-flops that copy state or could share idle registers are
left as they are. The sequencer's lock flag equals its state's lock code
(1), but comes from a flip-flop so that the port never glitches. The gain
measurement's wait equals the serial unit's busy state (1). Band search's
registers (12) are idle in calibration and could hold its start codes (9),
and the timer's field could hold the entry count (4) once collection ends,
each at the cost of a second meaning for a register. Yosys recodes the
phases of the gain measurement and the calibration one-hot, 6 flip-flops
each where binary codes would take 3. This is the second recorded attempt
at the budget, and the row stays open.

The third attempt takes 50 flip-flops that no output needs. The serial unit
keeps no copy of its multiplicand or divisor (26), because every user
offers it from the window's sums and N, which hold while the unit runs, and
the gain measurement's scale multiplies the constant 5713 by U rather than
U by 5713. The unit's upper word loses a carry bit that no operation sets
(1). The calibration's sample count is now the sum of the histogram, and
its sum of the hits below the entry takes the ten bits that the timer's
upper bits and the bank's two spare bits leave free in the writes (section
8.20), so it stores 104 bits where it stored 124, in the registers of the
serial unit, the window and band search, and the timer's low bits count the
entries in the writes (4). Band search keeps its result in its last trial
(3), which the calibration may then overwrite, because only the gain
measurement reads it, after a new search. The gain measurement's and the
calibration's phases are binary under ``(* fsm_encoding = "none" *)`` (3
each), the calibration's three band step settings are phases of their own
(2), both parts decode their one-cycle done from the phase or cal_done (1
each), and the gain measurement's wait is the serial unit's busy state (1).
kdco needs 15 bits for a D of 20 bits (1), and the window's sample count
needs 5, because the count of 32 at the last band step setting is never
read (1). The band tracker's two counts are one signed count, from -(L + 1)
through the ignored cycles and from zero at an end (2). The monitor marks a
record with no error by a largest error of -2048, which no held error
reaches (1). band_step already synthesised to 14 bits, so narrowing it
saves nothing.

The logic bench's 20 scenarios print the same figures and write the same
traces on the third attempt as on the second (signoff sim logic at tt). The
Icarus benches pass (make -C tests/rtl) with the same counts, but for the
five checks that section 8.19 added to loop_tb. The third attempt also ran
in lock step with the second, both controllers on the same inputs and
compared every half cycle on their outputs, bus_rdata, every register that
the bus reads, the error and its history and the parts' done pulses:
through loop_tb, 39,993 comparisons, and through three runs of 100,000
reference cycles with random bus writes, supply steps of up to 10%, garbled
TDC codes and reference stops, with no difference. The second controller
took section 8.19's fix for that run, the only place where the two may
differ. That lock-step bench is a scratch run and is not kept. Yosys counts
10,665 cells against 10,409, most of the difference in the calibration's
sums, and 10,623 after section 8.20. The serial unit's division now takes
its divisor, \|D\| N^2, from the window's sum in every step, the same cone
as the division's load, which section 8.14 read as the controller's worst
path at global routing (judged as section 8.17 describes). make flow on the
mend of section 8.20 (commit 57a32db) read 1.444 ns on it at the slow
corner, the controller's worst path there.

Of the 570, the per-cycle path holds 184 (the capture 18, the frequency
detector 74, the filter 77, the droop decisions 2, the watchdog's Gray
count and loss flag 6, the bus strobes 3 and the synchronisers 4), the LUT
90, the bus registers and read select 56, the serial unit and window with
band search's step and trials 107, kdco, band_step, the monitor and the
status bits 58, the watchdog's div16 side 19, and the control of the
sequence 56. The candidates left, with what each costs, are listed in the
following table. Together they come to 46, and 524 would still be over the
budget, so 500 cannot be met without dropping a function that the
specification asks for.

==================================== ===== ===============================
Candidate                            Saves Cost
==================================== ===== ===============================
products registered as one copy of   18    both multipliers in the
the error                                  integrator's cycle (section
                                           4.3 estimated -0.86 ns with
                                           the window sums there too), and
                                           a bus write of a gain acts one
                                           cycle earlier
read select as a binary address      14    undoes section 8.14, and lies
                                           in the bus registers
load requests decoded from the       7     a decode on the filter's load
parts' own registers                       path, with a 2-bit record of
                                           the requester for a holdover in
                                           the request's cycle
calibration's held band in the bank  2     the window's count back at 6
                                           bits (1), and a third meaning
                                           for band search's registers
two older errors held to 11 bits     2     the four-cycle rule changes for
                                           errors beyond 1023
error held to 15 bits                1     differs for a ring above 14.67
                                           cycles a reference cycle at N = 4
frozen from the freeze count         1     the frozen port from logic
lock flag from the state             1     the lock port from logic
==================================== ===== ===============================

This is the third recorded attempt at the budget, and the row stays open.

8.9 Unpacked array ports in Yosys
---------------------------------

The first rebuild passed the error history between modules as an unpacked
array port, which Icarus compiles and Yosys's own reader rejects with a
syntax error, so the stock flow could not read the RTL. The history is now
a packed array of three 12-bit errors, read with $signed where it is
summed.

8.10 Writes lost behind an unknown clock select
-----------------------------------------------

The d_cosim wrapper takes its register writes on a fast configuration clock
and then moves the controller to ref_ck through a select that resets on a
falling edge of rst_n. The transistor deck holds rst_n low from its start,
so no such edge comes, and the select stays unknown until ref_ck first
falls. The first controller counted the unknown clock's edges as edges, but
the kit's clock gate latches an unknown, and the wrapper bench found the
writes of ki and kp on the configuration clock lost, so the transistor loop
would have run on the reset gains. The select now starts at zero, and the
wrapper bench checks both writes with rst_n low from the start.

8.11 Signed constants read as unsigned by Yosys
-----------------------------------------------

The first rebuilt controller passed every logic scenario in Icarus, but its
netlist from Yosys railed the fine code at 63 on the first cycle of
acquisition and never locked. Swapping the RTL back in for one synthesised
module at a time found the loop filter. Its product clamp compared a signed
product with 27'(STEP_MAX), a size cast of an integer constant, which Yosys
read as unsigned, so every negative product compared high and was held at
the top. The filter's constants are now typed signed localparams, and the
Yosys netlist passes the droop, calibration, first-lock and monitor
scenarios with the same figures as the RTL.

8.12 Gate enable and half-cycle decode over their time
------------------------------------------------------

A trial of the stock flow on the first rebuild ended global routing at
-0.178 ns of setup slack at the slow corner. The worst path ran into the
sequencer's clock gate, whose enable compared every next value with its
register (-0.94 ns before repair), and the next into the phase registered
after the half-cycle decode, which formed the fraction after the LUT read.
The sequencer's gate now opens on a few registered causes, any state but
lock or a cause that can move it in lock, and the decode ends at the LUT
read, with the fraction formed in the error's cycle.

8.13 Stock flow far over its CPU share
--------------------------------------

The rebuilt controller went through the stock flow (make flow) with no
route violation, positive slack at both corners, and its droop scenario
passed on the routed netlist. But the flow took 73 CPU-minutes (39 minutes
on two threads) against the plan's 15, so it stays outside CI. Detailed
routing took 62 of them: its first pass left 3,450 violations on about
11,000 nets, and passes of 10 to 16 CPU-minutes each cleared them. Everything
before it took 9 CPU-minutes, once the sequencer's and the sequence domain's
gate enables came from registers; with the enables from the next state the
repairs after the clock tree and global routing alone took 8 CPU-minutes
more. This is the second recorded attempt at the flow's time, after 94
CPU-minutes for the first controller. Area-led mapping and a lower
utilisation (30%) took about a fifth off detailed routing, and a denser
floorplan (50%) made its first pass half again as long. The routed
controller drew 3.51 mW at the typical corner, 1.54 mW of it in a clock
tree built of sg13g2_buf_16 cells, against the plan's 2 mW. With the tree
built of sg13g2_buf_2 and sg13g2_buf_4 and the LUT read moved out of the
half-cycle decode, it draws 2.51 mW, 0.61 mW of it in the tree, has 0.938 ns
of setup slack at the slow corner, and the flow took 70 CPU-minutes.

8.14 Read path under the plan's setup margin
--------------------------------------------

The rebuilt controller routed with 0.938 ns of setup slack at the slow
corner against the plan's 1 ns (make flow). The worst path ran from the
registered read address, whose clock comes through its gate about 1.8 ns
after the reference edge, through the address compare, the LUT's part
select and the read multiplexer to bus_rdata, which the constraints give
3 ns outside. The read port now registers a one-hot decode of the address,
and bus_rdata is a flat AND-OR of that select and the registers. The stock
flow was run to global routing on the release before and on this one, and
each was judged at the slow corner alone with the committed constraints
and the global routes' parasitics. The worst path to bus_rdata went from
0.546 to 1.834 ns, and the path from the select itself has 2.049 ns. At
the same stage the worst path of the whole controller is the serial unit's
load at the start of a division, at 0.126 ns before and 0.057 ns after,
which the routed release before had above 0.938 ns. Its margin after
detailed routing waits for the next run of make flow.

The next run of make flow, on the RTL of section 8.8, read 0.631 ns at the
slow corner (section 8.15). Its worst path ran from bus_addr[6] through
eight hold-fix delay cells and the write decode to the gain registers
behind the configuration gate. The bus may change at the reference edge
(0 ns hold), and the gated registers take their clock about 1 ns after it,
so the flow's hold repair adds delay cells on the bus inputs, and some land
on nets that the write decode shares. The figures at global routing above
read some nets with no wire (section 8.17).

The second attempt is a setting of the flow. Its repair takes a setup
margin, and hold repair then keeps no delay cell that would take setup
slack below it, while setup repair works up to it. make flow on commit
a850a46, with a margin of 1 ns and the hold margin of 50 ps kept, gave the
figures in the following table beside the run on the RTL of section 8.8.

==================== ============ ============
Run                  Before       Setup margin
==================== ============ ============
setup slack slow     0.631        1.356
hold slack slow      0.215        0.189
setup slack fast     1.808        1.797
hold slack fast      0.060        0.047
route violations     0            0
flip-flops           620          620
free-running         184          184
cells                10,861       11,023
area (um2)           124,355      126,654
gate-level failures  0            0
logic power (mW)     2.60         2.62
flow CPU (min)       38           34
wall (min)           21           19
==================== ============ ============

The worst path at slow now runs from bus_addr[7] through five delay cells
and the write decode to the n_written strobe. The flow placed 86 delay
cells, against 85 before. Setup repair to the margin resized 126 cells and
added 102 buffers after the clock tree and after global routing. The
controller has 162 cells and 1.8% of its area more, and the flow spent
about 2.5 CPU-minutes more before detailed routing. Detailed routing took
22 CPU-minutes and needed no antenna repair, where the run before needed
one. Hold at the fast corner, 0.047 ns, is met
but under the flow's 50 ps hold margin. This second attempt meets the
plan's 1 ns with hold met at both corners, so the third, a write stage at
the bus port in the register block, was not built.

8.15 Detailed routing slowed by pin access on Metal2
----------------------------------------------------

The third attempt at the flow's time looked at where detailed routing
spent it. Rerun alone from the global routes of the release before, with
the detailed router's report after its first pass, every violation but a
few was a short or a spacing on Metal2, the layer that reaches the cells'
Metal1 pins, and pin access took 4.5 CPU-minutes. Two settings changed
that. A site of padding either side of every cell keeps neighbouring
cells' pins off adjacent Metal2 tracks, and took pin access to 0.5
CPU-minutes. Global routing that takes 70% rather than 30% of each layer's
tracks spreads the guides up to Metal4 and Metal5, and took the first
pass from 3,450 violations and 16 CPU-minutes to 2,170 and 10 (at 90%
global routing overflows). Together the passes took 20 CPU-minutes where
they took 49. The following table gives make flow's own runs on two
threads.

==================== ============ ============ ============
Run                  Before       Settings     Settings and
                                               8.8's RTL
==================== ============ ============ ============
flow CPU (min)       70           27           38
wall (min)           39           17           21
detailed routing     60           18           26
flip-flops           739          739          620
cells                11,151       11,251       10,861
setup slack slow     0.938        0.951        0.631
hold slack fast      0.059        0.031        0.060
logic power (mW)     2.51         2.57         2.60
==================== ============ ============ ============

The last run's detailed routing took 8 CPU-minutes more than the one
before it because two antenna violations after its passes made the flow
repair them and route the whole design again. That run's worst slow path
runs from bus_addr to the gain registers through eight hold-fix delay
cells, which the flow adds on the bus inputs for the fast corner, where
the gated registers' clock arrives late against an input that may change
at the edge. A denser floorplan (40% utilisation, placement density 0.55)
overflowed global routing with 70% of the tracks taken off. This is the
third recorded attempt at the flow's time, which stays over the plan's 15
CPU-minutes.

8.16 Line bench starved at a lower priority
-------------------------------------------

In a clean-clone CI run the fine line's configuration, which ran at nice 10
beside the main one, stopped its line bench at its 30-minute time-out at
every corner, where the bench needs about 2 CPU-minutes a corner. Other
runs at the same low priority held the machine at a load of 15 to 19. The
same had happened once before beside a run of make flow. The configurations
beside the main one now run at its own priority.

8.17 Global routes judged without their wires
---------------------------------------------

A saved global route judged in a session of its own, with the guides read
back from the flow's guide file, reads no wire on some nets, because the
router estimates no parasitics from guides read from a file (it warns
GRT-0008). On the second attempt of section 8.14 the net of about 280 um
after bus_wdata[5]'s input buffer read no wire there against 51 fF from
placement, and the session put hold at -0.325 ns at the slow corner where
the flow's own session read +0.052 ns and the routed design +0.189 ns. The
figures at global routing in section 8.14 (0.546 and 1.834 ns on the read
path, 0.126 and 0.057 ns on the serial unit) were judged the same way.
Routing the saved design again in the session is no judge either. On the
release before it read -0.589 ns of setup at slow, where the routed design
has +0.631 ns. The flow's own log of its repair at global routing, and make
flow, are the judges that remain.

8.18 Negated size cast read as a size by Yosys
----------------------------------------------

The third attempt at the flip-flop budget first wrote kdco's negative as
-15'(kdco_size), which Icarus compiles and Yosys rejects as a static cast
of zero or negative size, reading the minus sign as part of the size. The
negation is now -(15'(kdco_size)). In the same change Icarus refused an
enum phase assigned from a conditional of two of its constants, so the
phase is set in an if.

8.19 Band search restarted on the calibration's bank
----------------------------------------------------

A write of N in calibration restarts band search on an edge on which the
calibration may still load its bank, and the error window took the bank
over band search's clear, so the restarted search's first step summed
from bits of the histogram. The logic bench and loop_tb never wrote N in
calibration. A lock-step run of the third attempt at the flip-flop budget
against the release before found it, once band search's own registers had
joined the bank and lost their start in the same way. A clear now takes
priority over the bank in the window, and a start in band search, and
loop_tb writes N on such an edge and checks that the search starts at
band 4 from a clear window, which the release before fails.

8.20 Histogram summed within a write
------------------------------------

The third attempt at the flip-flop budget (section 8.8) summed the hits
below the entry being written from the histogram in each write, over the
codes that the phase and the entry selected, and the same sum over every
code gave the sample count while collecting. make flow on commit d62592a
read -0.375 ns of setup slack at the slow corner, where the release before
read 1.356 ns. About 40 endpoints failed, the calibration's phase and
cal_fail and bits 5 to 8 of the LUT's entries. Their path ran from the
phase through the select, a chain of nine adders, the entry's arithmetic
and the LUT's write, about 9.6 ns of logic.

The sum below the entry now runs from write to write again, as before the
third attempt, in bank bits that the writes leave free. The check clears
the timer, whose upper eight bits and the bank's two spare bits then hold
the sum, and each write but the last adds its entry's hits to it. Ten bits
are enough, because the sum reaches 1024 only above the highest code hit,
where an entry's hits are zero, and held at 1023 it gives the same entry of
256. The sample count stays a sum of the histogram, over every code with no
select before its adders. No flip-flop is added, where a register for the
sum would take 11 and give each write and the check a cycle more, and the
calibration takes the same cycles as before.

The logic bench's 20 scenarios write the same traces and end at the same
times as on commit d62592a (signoff sim logic at tt), and the Icarus
benches pass with the same counts and figures (make -C tests/rtl). A
scratch bench ran the calibration of commit d62592a and the mended one on
the same random inputs and compared every output but the bank's next word
on every cycle. Over 600 calibrations, 329 passed with 2,965 writes, 755 of
them writing 256 from the held sum, and 232 failed, with no difference.
With the sum left to wrap at 1024, the same bench found 94 differences in
60 calibrations. That bench is a scratch run and is not kept.

make flow gave the figures in the following table on commit d62592a and on
the two commits of the mend, e36c132 with the sample count summed at 10
bits and 57a32db with it at 11.

==================== ============ ============ ============
Run                  d62592a      e36c132      57a32db
==================== ============ ============ ============
setup slack slow     -0.375       0.857        1.444
hold slack slow      0.186        0.179        0.147
setup slack fast     1.805        1.736        1.794
hold slack fast      0.040        0.029        0.034
route violations     0            0            0
flip-flops           570          570          570
free-running         184          184          184
cells                13,153       11,922       11,910
area (um2)           145,698      133,894      134,044
gate-level failures  0            0            0
logic power (mW)     2.63         2.59         2.59
flow CPU (min)       55           42           45
wall (min)           30           25           28
==================== ============ ============ ============

On e36c132 every calibration endpoint had more than 2.4 ns at the slow
corner, but the path from bus_addr[5] through five hold-fix delay cells and
the write decode to the n_written strobe read 0.857 ns. The decode's last
gate, an sg13g2_a22oi_1, drove 0.104 pF of routed wire to the strobe's
flip-flop 185 um away, and its slew of 1.37 ns took the flip-flop's setup
time to 0.554 ns. The same path had 2.085 ns on d62592a and 2.082 ns on
57a32db, whose netlist differs by one adder bit and placed the decode
afresh. The bus write decode behind its delay cells can thus fall under
the plan's 1 ns on a placement that stretches one of its nets, and a write
stage at the bus port (section 8.14) would take it off that margin.

On 57a32db the worst slow path runs from n_div through the division's
divisor, \|D\| N^2, to the serial unit's remainder, the cone that section 8.8
left to the next run of make flow, and has 1.444 ns. The calibration's
phase has 2.618 ns and the LUT's entries 2.391 ns. The figures for
endpoints other than each run's worst come from a session like the flow's
corner report, on the routed design with its extracted parasitics, the
committed constraints and the slow Liberty alone. Both runs of the mend ran
under a machine load of about 10 to 20, as the run on d62592a did. Hold at
the fast corner, 0.034 ns, is met but under the flow's 50 ps hold margin,
as on d62592a.

8.21 Hold at the fast corner lost after repair
----------------------------------------------

make flow on commit 17e7272, whose rtl/ and flow/ equal those of 57a32db,
read 0.034 ns of hold slack at the fast corner against the plan's 50 ps.
The worst path ran from frequency_detector.history[2], on the free-running
tree, through two gates to monitor.lowest[2], behind the monitor's clock
gate, and seven more paths into gated registers read 0.034 to 0.048 ns.
The flow repairs hold after the clock tree and after global routing, on
estimated parasitics, and never after detailed routing. Its last repair
ended with every path at 0.063 ns or more.

The estimates take the platform's layer values, whose capacitances are
1.48 times the extraction's on this controller (114.3 pF against 77.0 pF
of wire over all nets, from the stock flow's write_net_rc on the 0.1 ns run).
The extra wire delay falls more on the deep free-running tree and the data
path than on a gated register's clock. On the run with a margin of 0.1 ns
the estimates at global routing put monitor.lowest[9]'s launch clock at
0.727 ns and its capture clock at 0.885 ns, with 0.104 ns of hold. The
routed design has 0.614 and 0.814 ns, a data path 34 ps shorter, and
0.027 ns.

The repair's hold margin is now 0.15 ns, which covers the 77 ps of that
path and the 50 ps the routed design must keep. The setup margin of 1 ns
still limits every hold buffer, and the same estimates put the worst setup
slack at the slow corner 0.35 to 0.74 ns below the routed design's on the
three runs below (the flow's log at global routing against the bench), so
setup keeps its margin. Layer values fitted to the extraction were tried
in a session of their own on the global routes of the 0.1 ns run. They
came within 9 ps of the routed hold on the same path, but put the slow
corner's worst routed setup path 0.25 ns above its routed slack, so a
repair on them would leave less than the 1 ns setup margin. They are not
used.

The flow bench (python3 benches/flow.py, on commit 17e7272 with only the
margin changed) gave the figures in the following table at a machine
load of 3 to 6.

==================== ============ ============ ============
Hold margin (ns)     0.05         0.1          0.15
==================== ============ ============ ============
setup slack slow     1.444        1.036        1.339
hold slack slow      0.147        0.141        0.260
setup slack fast     1.794        1.793        1.792
hold slack fast      0.034        0.027        0.065
hold buffers         86           123          145
cells                11,910       11,973       11,969
area (um2)           134,044      134,781      135,010
logic power (mW)     2.349        2.368        2.364
flow CPU (s)         1,011        1,073        1,319
wall (s)             550          576          714
==================== ============ ============ ============

With the margin of 0.15 ns the worst hold check at the fast corner is the
removal of droop_detector.frozen's reset after the reset synchroniser, at
0.065 ns (0.074 ns with 0.05). The worst path into a gated register runs
from frequency_detector.history[10] to monitor.highest[10] and has
0.113 ns. The worst setup path at the slow corner runs from bus_addr[1]
to register_block.preset_fine[4]. The flow bench run by sign-off (signoff
sim signoff/rumflo.toml flow on commit 824c667) gave the same figures in
1,528 CPU-seconds and 815 s at a machine load of 2 to 4. Detailed routing
took 930 of them, and spent the last 17 of its 22 passes on one violation.

9. Loop model
=============

9.1 Closed form with the first cut's pipeline
---------------------------------------------

The closed form first carried the first cut's pipeline of four edges. When
the controller moved its decoder to the falling-edge capture and the
pipeline to three edges, the model's step-response test failed, because a
delay of three fitted the controller's step response best. The closed form
took L = 3 until the decoder went back to a whole cycle (section 8.3), and
now takes L = 4 again. The test keeps the two in step.

9.2 Code activity read through a freeze
---------------------------------------

The first code-dither record started 48 cycles after the lock flag rose.
At ss with N = 6 the loop came back from calibration with a kick of 9 LSB,
the four-cycle rule froze with the lock flag held, and the record took in
the freeze and the reacquisition, a spread of 4 LSB and 8.8 ps rms. The
record now starts after 48 cycles in a row with lock up and no freeze, and
reads 1 LSB and 4.3 ps rms in the same case. The kick itself came from the
controller (section 8.4).

9.3 Model bench stopped by an unstable closed form
--------------------------------------------------

In the first clean-clone CI run the planted fault with fine bits 4 and 5
exchanged made the model bench stop with an error at ss, because the
closed form at N = 5 was unstable with the Kdco of the locked code, so the
fault's lock_time item there had no value and the fault did not count as
caught. An unstable closed form is a result of the design, so the bench now
leaves out that N's bandwidth and peaking, which fails their rows, and
prints its other figures. On the patched copy at ss it then printed
lock_time 1.06 us, bandwidths of 2.76 and 2.99 MHz at N = 4 and 6, and a
shortest period of 92.3% over the droop depths.

9.4 Model bench over its CPU share
----------------------------------

The model bench printed 304 to 381 CPU-seconds a corner in the last
clean-clone CI run, and 405 s at ss alone with the machine loaded about 5.
Its tap search, two decks of about 33 runs each, started every run from
the line's operating point, which ngspice found only by gmin stepping, at
about a third of each run's CPU. Its ring runs were those of the dco bench
(section 2.10), 14 codes and two supply runs.

The search now finds the operating point once, in a run of its own, and
starts every run's from its node voltages as nodesets, which converge in
about four iterations. Every run of the search and the hold check gave the
same code as before, and the tap times are equal at tt, ss and ff. The ring
runs read the eight periods from the first n0 rise and end there, as the
dco bench's do. At tt with the machine loaded about 5, the tap decks took
63 and 65 CPU-seconds, the ring deck 108, the supply decks 9 and 10, the
operating point 2 and the three co-simulations 53.

The old and the new bench ran side by side at each corner, on the
schematic blocks and the extracted fine line, each on a core of its own
(signoff sim model), twice, first with the machine loaded 17 to 23 and
then 8 to 11, the second pair with only the written nets kept. Their CPU
is given in the following table. As for the dco bench, only a pair
compares.

====== ============= ============= ============= =============
Corner First before  First after   Second before Second after
====== ============= ============= ============= =============
tt     263.9 s       214.0 s       331.2 s       253.3 s
ss     321.7 s       231.5 s       437.5 s       316.5 s
ff     292.2 s       236.0 s       368.1 s       296.0 s
====== ============= ============= ============= =============

The bench takes 19 to 28% less CPU. It stays within 250 s at every corner
in the first pair and at none in the second. Of its CPU at tt, the tap
decks take 41%, the ring deck 34% and the co-simulations 17%. The ring deck
now reads 79% of its steps, and each tap run is one step of the bisection
to the 2 ps bracket from its own operating point.

The plant moved by at most 18 ppm in its periods at fine code 0, 31 ppm at
fine code 63, 9 ppm in its supply ratios and 1.2e-5 of a cycle in its edge
phases. Its bit weights moved by up to 815 ppm, 0.008 ps, because each is
the difference of two periods. The loop figures follow the bit weights
through the Kdco of the locked code, which is itself a difference of bit
weights, and through the LUT that the calibration writes, and moved by up
to 0.64 points in min_period_depths_pct, 1.7% in the bandwidths, 0.4% in
tdc_jitter_ps and 0.4% in dither_jitter_ps. The old runs' records read over
their first eight periods give the new figures exactly at every corner, so
the change comes from the periods that are read. At ss, where the old runs
held one period more, reading them one period earlier moved the figures as
much, min_period_depths_pct from 98.594 to 99.202 and the bandwidth at
N = 6 from 1.0500 to 1.0341 MHz, so the old figures carried the same
spread. lock_time_us and dither_lsb are unchanged.

10. Fine line layout
====================

10.1 Resistor guard ring
------------------------

The rsil generator's default guard ring broke the EXTBlock to pSD spacing
(EXTB.c), and its bar contacts broke CntB.h1. The resistors are drawn with
guard 0 and bar 0, and the substrate is tied along the vss rails instead.

10.2 Guard ring of a MOS with one gate contact left out
-------------------------------------------------------

A MOS generator with one of its gate contacts left out moved its guard ring
into a pSD violation (pSD.j). The stages dropped their guard rings and are
drawn in the tap cell's row style, with ties under the rails.

10.3 Generator vias on small devices
------------------------------------

On the 0.3 and 0.5 um devices the generator's gate and drain vias stood
closer than the Metal2 spacing (M2.b). The generator's vias are turned off,
and each gate is contacted beside its column.

10.4 Via pads under the minimum area
------------------------------------

Via pads of 0.3 um failed the minimum areas of Metal2 to Metal4 (M2.d, M3.d,
M4.d) and the end caps of Metal2 (M2.c1). The pads are 0.4 um.

10.5 Untied well
----------------

The pmos well of the input stages was not tied, which LVS reported as an
extra net and the deck as LU.a. A tie strip runs under the vdd rail.

10.6 Strobe after the line bench's read
---------------------------------------

The first extracted line failed the line bench at tt with a code that was
not a thermometer, because the strobe opened 1.56 ns after stop against
0.45 ns on the schematic. Its stages stood in columns 26 um tall, whose
wires loaded strobe and strobe_n. They now stand in two rows 7.5 um tall,
with the two latch clocks 6 um apart, and the strobe opens 1.24 ns after
stop at ss. The controller reads t about 5 ns after stop.

10.7 Nodes rising from zero in the fine_line sweep
--------------------------------------------------

With the extracted line in place, the fine_line bench stopped with "no
single stop edge near start", because start and stop rose from zero at the
run's start and counted as a measurement 11 ps apart. The sweep now leaves
out edges before half the first reference rise's time.

10.8 Magic in batch
-------------------

Magic's findlabel in a subcell kept the box in the parent's coordinates
unless the box was set first, which gave wrong pin positions and a layout
760 um wide. Magic's own array command hides Tcl's, so the script keeps its
tables in dicts.

10.9 Power bench at its CPU share
---------------------------------

With the extracted line in every bench, the power bench took 296 s of CPU
at tt, at the edge of its 5 minutes. It now averages over four reference
cycles, 96 ring cycles at 0.6 GHz, instead of six, and took 240 s with the
same 2.35 mW (power bench at tt, extracted line).

10.10 LUT entry below zero
--------------------------

On the extracted line the first tap decides 3.7 ps before start at tt, so
the loop bench's LUT entry for code 0 came out as -1 and the controller's
build refused it. Code 0 is never read there, and the entry is clamped to
zero as the entries above the field are clamped to its top.

10.11 Strobe short of the rail at slow and cold
-----------------------------------------------

At slow process, -40 C and 1.14 V (make crossings) the strobe peaked at
0.67 V. The width chain's pulse narrows to 0.54 ns there, and the 1 um and
0.5 um strobe drivers lagged it by about 600 ps into 33 fF of drawn wire
each. Latches holding t low were never written high, and every read of the
TDC showed one tap. The hold check wrote only code 6 then 2, the direction
that still worked, and every run of the threshold deck starts from the
operating point, so no row caught it. The hold check now writes 2, 6 and 2
in one run, and the drivers are four times wider (nmos 2 um, pmos 4 um, two
columns each), so the strobe reaches 1.18 V at that crossing and the line
bench passes there (taps 28.5 to 946.6 ps).


11. Drawn DCO
=============

11.1 Generator gate bar on the fine units
-----------------------------------------

On the 0.2 and 0.15 um fine units the generator's gate contacts stood
0.16 um from its dogbone source and drain contacts (M1.b), and each contact
pad was under the Metal1 area (M1.d). The units are drawn bare, their
fingers joined by a poly bar with one contact on the far side of the row.

11.2 Two devices in one generated cell
--------------------------------------

Magic names a generated cell by a hash of its parameters, and a 3 um,
2-finger PMOS and a 4 um, 6-finger PMOS of the line drivers got the same
name, so the second was drawn into the first one's cell. The script's check
of each device's first contact against its computed place stopped the run.
The shared device procedure now gives a colliding set again with its width
written with one more digit, which changes the name and nothing else.

11.3 Vias on narrow contacts
----------------------------

A via on the 0.3 um delay PMOS's drain contact had no Metal1 end caps (V1.c,
V1.c1), and a 0.4 um via pad beside a rail or a neighbouring strap broke
M1.b and M2.b. On devices under 0.5 um the via now sits off the contact on a
Metal1 pad, away from the gate, and vias on node bars and straps take their
end caps from the bar and the strap, with no pad.

11.4 Wide Metal1 at the minimum space
-------------------------------------

The band rows' node bars at 0.18 um from the rails broke M1.e, which asks
0.22 um where a line wider than 0.15 um runs along another for over 1 um.
Every height in the script is built with 0.22 um.

11.5 Fine rows paired about one node bar
----------------------------------------

With a node bar under each of the 16 fine rows of a column, each ring node
carried 68.8 to 69.2 fF of drawn wire (signoff extract signoff/dco.toml dco
on commit a985658, the extracted layout's capacitors on each node summed).
The rows now stand in pairs about one shared bar, gates outside, which gives
60.1 to 60.6 fF on commit 172b5e3 and a column 4 um lower. At first the
poly bars of neighbouring pairs stood 0.16 um apart (Gat.b), so pairs stand
2.4 um apart.

11.6 Driver finger width in integer arithmetic
----------------------------------------------

Splitting the 16 um driver NMOS into fingers divided two integers in Tcl,
which gave three fingers of 5 um, and LVS read 15 um against 16 um. Widths
are divided as reals, and a finger count is raised until each finger falls
on the 10 nm grid.

11.7 Line drivers against the rails
-----------------------------------

With all four devices of each line driver placed against the outer and
middle rails, the input strap began at the first NMOS's gate, above the
input lines of the wider drivers, and LVS found band1 and band2 open. Where
the column shrank, the upper PMOS of the widest driver overlapped the lower
one (Cnt.b, Cnt.f). The input strap now starts at the low rail's side, and
the drivers' widest finger follows from the height of the narrower half.

11.8 Drawn ring short of range_high at ss
-----------------------------------------

The schematic held 15 fF of wire estimate on each ring node, 9 fF of it
for the wire inside the cell. The drawn cell carries 60.1 to 60.6 fF of
wiring on each node, about 123 um of Metal1 bars inside the banks and
102 um of routed wire, with part of it coupled to the code lines. Wire adds
the same capacitance at every setting, so it slows the fastest band most,
to 0.76 to 0.81 of the schematic's, and the slowest band to 0.94 to 0.96.
The extracted DCO alone reaches 0.488 GHz at ss against 0.6 GHz, and 0.743
and 1.063 GHz at tt and ff (make ring on the tree of commit 2b5b9aa).
range_high stands in signoff/pending with its figure. The ring is
redesigned on its drawing next, the band bank first and then the stage.

11.9 CI past 40 minutes with the drawn DCO's bench
--------------------------------------------------

The first clean-clone CI with signoff/dco.toml took 44 minutes 19 seconds
on 8 cores (commit 59be6d2). Its ring bench ran at the others' low
priority beside the whole IP's configuration, for 1199 s, and 4 of its 16
codes at each corner ran twice, because the extracted ring's fast bands
outran the schematic's period guesses. Sign-off starts the flow bench
last, and it started 23.5 minutes in, against about 19 before, then ran
for 17 minutes at low priority, largely alone. A run that stops on its last
edge now gets twice the room at no cost, so no code of the extracted ring
runs twice, and the flow bench keeps its normal priority.
The next two clean-clone runs of commit c0dd2cc took 35 minutes 34
seconds and 30 minutes 0 seconds, with the ring bench at 169 to 226 CPU-s
a corner and the flow bench starting 17 to 23 minutes in.

12. Sign-off
============

12.1 Attempts given as sentences in the locked limits
-----------------------------------------------------

The locked limits first gave the three attempts at flow_flip_flops and
logic_power as sentences in their out_of_reach entries. Sign-off reads each
entry as the path of one attempt's record file, so its spec check stopped
at flow_flip_flops, after it had judged every row before it, with OSError
36 on the three entries too long for a file name. The three faults then
ended in error, because each needs the spec check to run without the
fault, and signoff/rumflo.toml ended SIGNOFF FAIL (clean-clone CI on commit
7d8c802). The stop and the faults then stood in signoff/pending under
reasons that began with 'tool:', and the configuration ended OPEN
(clean-clone CI on commit 3436430). The locked limits now name three record
files a row, and signoff/attempts/ holds them, each with the change, its
commits, the run and the figure it read.
