.. ----------------------------------------------------------------------------
.. design_review.rst   findings of the plan reviews and their fixes
.. ----------------------------------------------------------------------------

=====================
Rumflo design review
=====================

1. Scope
========

The plan was reviewed twice before design work, by reading and hand
arithmetic, against the specification and the locked limits. The reviewers
worked concrete cases through the plan and reported only faults that they
could show with a failing case. No simulation was part of either review.
Each fault was then fixed in the plan, and the fix is carried into the
circuits, the logic and the benches listed below.

Severity is high where the fault stops the loop from locking or holding lock
in normal use, and medium where it costs a limit or hides a fault from a bench.

2. First review
===============

The following table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Three sign-only band-search steps can keep a band that cannot reach
       N times the reference (tt, N = 5 ends in band 2, fine code railed).
     - High
     - A fourth step measures the neighbouring band and keeps the one whose
       ratio is nearer N.
     - The logic bench's band_between scenario and lock at N = 4, 5 and 6,
       loop_tb's band search at each N, and lock_time on the model bench
       at every corner.
   * - R2
     - A fine line of 458 to 900 ps cannot be built over the RC spread of
       rsil and cap_cmim (2.67 to 1), and a 3% droop threshold is only two
       codes at ss.
     - High
     - The 900 ps ceiling is dropped, the line spans 458 ps at ff and about
       1.25 ns at ss, and the threshold is 5% of N.
     - fine_span on the fine_line bench at every corner, and line_span of
       the drawn block alone, both on the extracted layout. The 5%
       threshold is in the PI filter and its Icarus bench.
   * - R3
     - A LUT calibrated before band search is scaled to the wrong coarse step.
     - Medium
     - Calibrate after lock at the requested N and band, again on every
       write of N.
     - The logic bench's calibration_n4_ff and calibration_n6_ss scenarios
       and its write_n scenario, and loop_tb's calibrations at N = 5 and 6.
   * - R4
     - A 3 to 1 tuning range leaves no room for wire loads, so ss tops out
       near 0.5 GHz.
     - High
     - Plan 0.28 to 0.94 GHz at tt on the wire-loaded schematic, with wire
       loads on the ring before the band weights are fixed.
     - range_low and range_high on the dco bench at every corner.
   * - R5
     - Equal capacitance steps make the slow bands narrowest, and Kdco
       spreads 4 to 1 over corners and N.
     - Medium
     - Band step at most 0.85 of the fine span at every pair, sized at the
       slow pairs, and Ki set from the measured Kdco.
     - band_overlap on the dco bench. The controller measures Kdco after
       band search and sets Ki for 1 MHz at the lock point, checked by
       loop_tb and by the model bench's bandwidth rows at every N.
   * - R6
     - Coarse code, stop edge and count taken by three separate decisions
       disagree near a boundary by a coarse step or a whole cycle.
     - High
     - The six arbiters are the only decision. They name the stop edge, and
       the counter's capture strobe comes from the same decisions. Only the
       e1 arbiter picks the capture edge, so a near-tie at e2 or e3 leaves
       the capture and the count alone.
     - The fine_line bench steps the reference over a whole ring cycle and
       prints the largest jump of the decoded phase. The loop bench's
       loop_count decodes q and p at every read of the step run on
       transistors and compares each step with the ring's own.
   * - R7
     - TDC outputs are not held across the controller's sampling edge.
     - High
     - p, q and t are held until the next measurement and read on the
       falling edge of ref_ck.
     - The loop bench, whose controller reads on the falling edge. The flow's
       hold rows are not built yet, because the flow is not.
   * - R8
     - Holdover starts one reference edge late and always resumes at
       acquisition.
     - High
     - The loss flag has an asynchronous set, and band search restarts
       unless the loss came in acquisition, lock or frozen.
     - The logic bench's ref_lost_lock and ref_lost_search scenarios, and
       loop_tb's losses in lock and in band search.
   * - R9
     - At N = 4 the watchdog clock is locked to the reference, so sampling a
       reference toggle reads a constant.
     - Medium
     - The watchdog samples a Gray count of reference edges.
     - The logic bench's lock_n4_ff scenario and loop_tb's 400 cycles in
       lock at N = 4, with the watchdog clocked from the plant's ring.
   * - R10
     - The planted logic fault (compare without absolute value) is never
       exercised by a droop, whose error is always positive.
     - Medium
     - A supply step up must freeze too.
     - The PI filter's Icarus bench steps the error both ways, the logic
       bench's step_up scenario reads the per-cycle rule's status bit, and
       the fault droop_abs fails it.
   * - R11
     - An 8 LSB step at ss is set by quantisation, so model and transistors
       cannot be compared on it.
     - Medium
     - A 32 LSB step towards the band's middle, settling into two codes,
       over 2 us.
     - model_agreement at every corner. CI's loop bench times the 32 LSB
       step on transistors into two codes of the locked code and compares
       it with the model's from the same start. The whole loop (make loop)
       does the same to its settled end.
   * - Band tracking
     - The fourth search step leaves only about 3 LSB of headroom, about
       10 C of drift.
     - Medium
     - In lock, a fine code within 4 LSB of an end for 16 cycles steps the
       band and shifts the code by the measured band step.
     - The logic bench's temperature_ramp (ff) and supply_ramp (ss)
       scenarios, and loop_tb's slow ramp both ways.

3. Second review
================

A second reading of the plan found six more cases. Each is listed with what
the design now does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A lasting supply step of 9.5% freezes the filter for good, with the
       ring 7% off and the lock flag still high.
     - High
     - A freeze lasts at most 64 reference cycles, then the lock flag clears
       and the loop returns to acquisition.
     - The PI filter's Icarus bench, with a step that never returns in each
       direction.
   * - S2
     - The watchdog, clocked by the counter's captured top bit, stops with
       the reference and never flags the loss.
     - High
     - edge_counter has a buffered free-running divide-by-16 output, div16,
       for the watchdog.
     - The counter bench checks that div16 toggles with ref_s stopped. The
       watchdog runs on it in the logic bench's ref_lost scenarios.
   * - S3
     - A 6% droop stays under the 5% threshold, is integrated, and its
       recovery shortens periods to about 96.7%.
     - High
     - The filter also freezes when the mean error over four cycles exceeds
       1.5% of N, restoring the code from before those cycles.
     - The PI filter's Icarus bench, the logic bench's droop_under
       scenario, and the model's droop-depth sweep (row
       model_droop_depths).
   * - S4
     - Acquisition cannot leave its band, so a relock after a supply change
       in holdover, or a write of N, can hang.
     - High
     - Restart at band search on a write of N, or when the fine code stays
       at an end for 16 cycles in acquisition.
     - The logic bench's write_n scenario, and loop_tb's write of N and
       railed fine code.
   * - S5
     - Stopping the ring while selecting bypass leaves the output with no
       clock, and power-up can leave the DCO side enabled with the ring off.
     - High
     - clk_mux has an asynchronous reset that turns both sides off and
       exports the DCO side's state (dco_on).
     - The mux bench's reset case, and the logic bench's bypass scenario,
       in which the ring stops only after dco_on falls.
   * - S6
     - The fine term was added to the phase although the line measures the
       time left to the next edge, so within a step a fast ring reads slow.
     - High
     - coarse counts the edges passed since n0 rose, and the phase is
       count + (coarse + 1 - LUT(fine))/6.
     - The decoder's Icarus bench and the fine_line bench, which checks
       that the decoded phase rises steadily over a whole ring cycle.

4. Review of the first loop
===========================

The first loop, with every analog block on transistors, was read together
with its benches and CI run, and the changed plan was read again for faults
between the parts. The following table lists the findings, with what the
design now does and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1 (loop)
     - The closed transistor loop took 2746 s of CPU for 2 us plus 250 to
       306 s of set-up a corner, over the specification's 30 minutes.
     - High
     - The set-up measures only the band for N = 5 and a few codes near the
       locked code. The whole loop stops once its mean code has settled,
       and runs as make loop. It still needs over 30 CPU-minutes a corner
       with the machine loaded, so CI's loop bench runs the specification's
       two shorter runs: the model's settling run on the plant fitted to the
       corner's set-up, and the same 32 LSB step on transistors, which stops
       once the code has stayed within two codes of the locked code for 8
       reference cycles. The set-up's fine-line and DCO runs go side by
       side, the registers are written on a fast configuration clock, and
       every other bench runs at a lower priority, so that the loop keeps
       its cores.
     - cpu_s of the loop bench at every corner, model_agreement, and the
       project rows loop_count and loop_correction. The last clean-clone CI
       took 24 minutes 4 seconds.
   * - L1 (fine line)
     - The fine_line bench took 16 to 22 CPU-minutes for each of its eleven
       runs (three corners and eight mismatch samples at ss), about 209 of
       CI's 390 CPU-minutes. It stepped the reference over a whole ring
       cycle in 48 reference cycles of the whole TDC, and the samples
       printed no INL.
     - High
     - The reference slides 7/60 of a ring cycle at each of 11 reads in
       one transient, so the reads fall at ten offsets 40.5 ps apart from
       the coarse boundaries. A corner run finds the inner taps to 30 ps
       only. A mismatch sample measures its tap times on the line alone,
       runs the controller's own calibration on them through the model's
       harness at N = 4, 5 and 6, and skips the sweep.
     - cpu_s of the fine_line bench at every corner and sample.
   * - L2
     - The whole transistor deck has no operating point at ff.
     - High
     - Every corner starts from a 5 ns supply ramp with uic.
     - The loop bench at tt, ss and ff.
   * - L3
     - The ring's supply sensitivity (1.9%/% at tt) is over twice the plan's,
       so a slow supply move within 5% shifts the ring by up to 12%.
     - Medium
     - Band tracking carries slow supply moves as well as temperature.
     - The logic bench's ripple and supply_ramp scenarios, and the model's
       droop-depth sweep.
   * - L4
     - The DCO carried 5 fF a node for the TDC, counter and residue inputs,
       so the ring in the analog top ran 1.1% (tt) to 3% (ss) slower than
       the tuning table, and range_high at ss read high.
     - Medium
     - The tuning deck places the input stages of tdc_coarse, residue_gen
       and edge_counter on every ring node as the top connects them, and
       the DCO keeps only its wire estimate.
     - range_low, range_high and band_overlap on the dco bench at every
       corner. The table agrees with the ring in the top within 0.1% at
       tt, ss and ff.
   * - L5
     - The transistor loop takes its band, Ki and LUT from the bench, so
       band search, gain measurement and calibration never act in it.
     - Medium
     - The register block carries preset codes and gain and LUT overrides,
       the transistor loop starts through them, and the full path runs on
       the RTL in the logic benches.
     - The wrapper bench (cosim_tb) checks the register writes. The loop
       bench (loop_tb) runs band search, gain measurement and calibration
       from the reset registers, and the preset start with overrides.
   * - L6
     - The locked code moves between two values in a limit cycle, so the
       ring's period steps by one fine LSB (4.4 ps at 0.6 GHz) in a run
       with no device noise, as large as the random jitter limit, and no
       figure reports it.
     - Medium
     - The model bench records the fine code over 512 reference cycles
       of quiet lock at each N and prints its spread and the rms period
       deviation that it causes, apart from the random jitter estimate.
     - Rows model_dither (at most 1 LSB) and the printed dither_jitter_ps.
       The spread was 1 LSB at every corner and N, with 3.2 ps rms at tt,
       3.3 ps at ss and 2.4 ps at ff (worst N), so the dither alone takes
       most of the 4 ps random jitter limit if the two add.
   * - L7
     - Deck parts and measurements that two benches share were written
       twice, and one bench imported the library by a second path.
     - Low
     - Shared deck lines live in benches/lib, each helper is named for
       what it holds or measures, and every bench imports benches.lib.
     - The tests of wave.first_after and output_path, and a test that
       imports every bench and finds one wave module.
   * - L8
     - make loop ran for most of an hour in silence.
     - Low
     - The bench writes its set-up steps and simulated time to a progress
       file, which make loop shows as the run goes, and prints its CPU time.
     - Running make loop at each corner.
   * - R12
     - A band step estimated from the gain measurement's few samples is up
       to 10 LSB wrong, trips the four-cycle freeze and rails the code.
     - High
     - The band step is measured after calibration with 32 cycles at each
       of three settings near where tracking lands, the droop rules ignore
       the loop's own step for L + 1 cycles, and the filter restores
       band and fine code together.
     - loop_tb's band step (845 against 846 in 1/16 LSB) and its slow ramp
       of 12% each way, which steps the band up and back down with lock
       held and no freeze.
   * - R13
     - With the per-cycle compare's absolute value removed, the four-cycle
       rule still freezes a step up, so a scenario that only asks whether
       the loop froze passes.
     - High
     - The status register reports the per-cycle rule (droop_cycle) and
       the sign of its error (droop_fast) apart from the four-cycle rule
       (droop_mean).
     - loop_tb reads droop_cycle and droop_fast after a 6% step up and back
       down, and droop_mean alone after a 3% droop. The planted fault's
       entry is not written here.
   * - R14
     - The pipeline's delay is missing from the loop gain, so the first
       cut's Ki gives 1.48 MHz.
     - Medium
     - Ki is set from the measured gain, taken at the lock point, for
       1 MHz on the open loop with z^-(L+1), L = 4 and Kp = Ki / 2. L stays
       4, because a decoder in the half cycle after the falling edge (L = 3)
       missed the slow corner by 1.35 ns in a trial synthesis.
     - loop_tb checks ki against the plant's own gain within 4%. The
       model bench prints the bandwidth and peaking at each N from the
       Kdco of the locked code and the gains that the controller reads
       back, held to 0.7 to 1.4 MHz by rows model_bandwidth_n4 to n6. It
       read 0.90 to 1.16 MHz at tt, 0.79 to 1.37 MHz at ss and 0.92 to
       1.10 MHz at ff, with no peaking. The model's step-response test
       fits the closed form to the controller's own step response, and
       L = 4 fits best.
   * - R15
     - A restart after a bypass of a multiple of 160 ns reads the Gray
       count stored before it and flags a loss.
     - Medium
     - The watchdog's div16 side is cleared while the ring is disabled,
       and discards its first eight samples after the ring starts.
     - loop_tb's 1.6 us bypass with the ring stopped, and 400 cycles in lock
       at N = 4, with no holdover.
       The logic bench's bypass scenario, with 16 bypass lengths from 1.50
       to 1.65 us.
   * - R16
     - Three loop corners at 30 CPU-minutes, about twenty other bench
       corners at 10 and the faults' reruns add up to about 400 CPU-minutes.
     - Medium
     - The loop bench is listed first and measures only what the N = 5 run
       needs, and every other bench stays within 5 CPU-minutes a corner or
       sample. Benches run their decks side by side where that shortens
       them, at a lower priority than the loop.
     - cpu_s, which every bench prints, and the CPU table of the final CI
       run (datasheet section 8.4).

5. Review of the landed controller
==================================

The landed project was read and run again as a newcomer would, with its
controller through Yosys and the stock flow, and the changed plan was read
once more. The following table lists the findings on the controller, with
what the design now does and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L10
     - The routed controller has 1,601 flip-flops and 20,691 cells, draws
       20.3 mW at 100 MHz, has 0.037 ns of setup slack at the slow corner
       through the combinational read from bus_addr through the LUT to
       bus_rdata, and its flow takes 94 CPU-minutes.
     - High
     - No error history: the lock window is summed and dumped, and the
       four-cycle rule keeps three older errors held to 12 bits. One error
       window and one serial multiply and divide unit serve band search,
       gain measurement, the band step and the lock detector. The registers
       that hold are clocked through the kit's clock gate, and the read
       port registers a one-hot select of the address. The calibration's
       histogram shares the idle serial unit and window, and the serial
       unit takes its operands from its users. The flip-flop budget of 500
       is not met, with 570 at the third attempt and about 524 at best with
       every candidate left (design failures, sections 8.8 and 8.20). The
       flow's repair keeps 1 ns of setup margin (section 8.14).
     - The flow bench in CI (route violations, slack at both corners,
       flip-flop counts, cells, area, the gate-level run and logic_power,
       L15), and the logic bench on the new RTL.
   * - L13
     - The lock flag rises for one reference cycle at 1.20 us and falls for
       the first calibration, about 10 us, with the ring 0.84% fast.
     - Medium
     - A calibration that is owed when acquisition settles runs before the
       flag rises, and acquisition follows it again, so the flag rises once
       and then falls only for a freeze past its limit, a lost reference, a
       write of N, a write of cal_start or a disable. lock_time excludes the
       calibration by running with the LUT override.
     - The logic bench's first_lock scenario, from enable with no preset or
       override, which fails on a second rise or any fall in the 512 cycles
       after the first, and the calibration scenarios, which read cal_done
       on the flag's first cycle. loop_tb checks the same order at N = 4,
       5 and 6.
   * - R20
     - A control register behind a clock gate that closes after a write of
       N keeps n_written set, so band search restarts every cycle; a
       calibration start and a monitor clear stick the same way.
     - High
     - The one-cycle strobes (cal_start, monitor_clear and n_written) stay on
       the free-running clock. The sequence domain's gate stays open while
       any of its own one-cycle outputs is up.
     - The logic bench's write_n, calibration and monitor scenarios on the
       RTL, and the droop scenario on the routed netlist (make flow).
   * - R21
     - 150 free-running flip-flops at about 11 uW each draw 1.7 mW before any
       gate or logic, so the per-cycle state of lock must stay near its
       minimum.
     - Medium
     - The per-cycle path of lock is the only free-running state, and every
       other group is gated, the sequencer too, which in lock opens only on
       a cause that can move it. logic_power, at most 2 mW, is read from
       the routed netlist's own switching in lock, and stays open in
       signoff/pending after three recorded attempts.
     - The flow bench's free-running count and logic_power in CI, beside
       the analog power in the datasheet.

6. Review of the lock rows and records
======================================

The same review read the loop bench's waveforms, the crossings and the
tree. The following table lists its findings on the lock rows and the
records, with what the design now does and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L9
     - The lock rows were printed from the model's settling run, and no
       transistor run in CI reached lock.
     - High
     - The loop bench's lock run on transistors, with the controller in
       d_cosim, gives settled_error_ppm, lock_flag_held and
       lock_move_right. The model's settling run prints under model\_
       names, and the 32 LSB step run keeps model_agreement, loop_count
       and loop_correction. CI's loop bench runs the lock run beside the
       step run at every corner (L14).
     - The lock rows from CI's loop bench at tt, ss and ff (datasheet,
       section 8.2).
   * - R17
     - A lock run preset at the table's code passes with a dead loop.
     - High
     - The preset is the nearest code at least 4 LSB from the table's code,
       towards the band's middle. The run prints the code's move and sign,
       the lock_move row needs the move towards the table's code, and the
       flag's hold fails on any freeze after its rise.
     - make loop at every corner (moves of 4.47 to 4.78 LSB towards the
       table's code), and tests/test_loop.py on a code that never moves and
       a freeze after the flag.
   * - R18
     - A window 32 cycles after the flag sits on the settling tail.
     - High
     - The run stops only once the flag is up and the last 12 samples hold
       the two codes of the lock dither, then records 32 more cycles. The
       reading refuses a window that starts before the settled sample, and
       the notes give the times of enable, flag, settled and stop.
     - make loop's notes at every corner, and tests/test_loop.py on
       settling-tail records, the tt transistor record among them.
   * - R19
     - Two transistor runs a corner side by side can exceed 30 CPU-minutes
       under CI's load.
     - High
     - Each transistor run prints its own CPU, beside the set-up and the
       bench's total. The CPU figures that kept the lock run out of CI came
       from a loaded machine (L14), and CI now runs both runs at every
       corner.
     - The CPU figures that CI's loop bench prints (datasheet, section
       8.4).
   * - L11
     - The crossings left out supply and temperature combinations, and at
       two of them the dco bench's split_skew missed the project's row.
     - Medium
     - make crossings runs every process of the corners at both
       temperatures and both supplies, with the passives against the
       process. The splitters of tdc_coarse and residue_gen now take each
       ring node through one mid-supply input stage (design failures,
       section 6.16), which took the worst crossing run so far from 5.33 to
       1.74%. The remaining misses are kept as a row with their cases in
       signoff/pending.
     - Runs of the dco bench at six crossings on the old splitters and at
       three on the redesign (datasheet, section 8.7), the redesign's runs
       of every bench that holds the TDC at tt, ss and ff, and
       tests/test_crossings.py on the crossing list. The whole make
       crossings run on the redesign was not finished.
   * - L12
     - Two files at the root held one machine's paths.
     - Low
     - m2_ff.txt and m2_ss.txt are removed, and the benches, the Makefile
       and .ci/run find the kit through PDK_ROOT alone and fail where it is
       unset.
     - tests/test_kit.py, and a search of the tree for absolute paths
       outside build/.

7. Review of the lock and the flow kept out of CI
=================================================

A further review read a clean-clone CI run, the loop bench's notes at
every corner, lock runs and the stock flow on copies, and the open items.
The following table lists its findings, with what the design now does and
the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L14
     - The lock rows stood out of CI on CPU figures of 1.6 to 2.2
       CPU-seconds a simulated nanosecond, taken at a machine load of 6 to
       21 beside other runs. A clean-clone CI ran the same deck at 0.76 to
       1.06, and lock runs at a load of 5 to 6 took 803 to 923 CPU-seconds.
     - High
     - CI's loop bench runs the lock run beside the 32 LSB step run at
       every corner, and the lock rows are met there from the lock run's
       own ring edges. Each run prints its CPU time. A CPU figure is a
       budget to report, taken from CI or from a machine that holds
       nothing else with its load stated, and never keeps a row out of CI.
     - lock_typical, lock_corners, lock_flag and lock_move in CI at tt, ss
       and ff, and CI's CPU table (datasheet, section 8.4).
   * - L15
     - The flow's five rows stood out of CI on 34 to 45 CPU-minutes taken
       at loads of 10 to 20. The same flow took 18 CPU-minutes and 10
       minutes on two threads at a load of about 6.
     - High
     - The flow bench runs in CI with no_corners, and its size, gate-level
       and power figures are project rows.
     - flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast
       and flow_hold_fast in CI, with the flow bench's project rows.
   * - L16
     - The routed controller had 34 ps of hold slack at the fast corner,
       under the flow's own 50 ps hold margin.
     - Medium
     - Hold slack of at least 50 ps at both corners is a project row of the
       flow bench. The flow's hold repair works to 0.15 ns, because its
       estimated parasitics lose up to 77 ps against the routed design
       (design failures, section 8.21).
     - The flow bench's hold rows in CI.
   * - L17
     - Two runs of make flow on the same RTL and flow settings gave 2.59 and
       2.349 mW for the controller in lock.
     - Low
     - The datasheet takes the controller's figures from CI's flow bench,
       which prints its activity window and the share of annotated pins.
     - The flow bench in CI (datasheet, section 8.3).
   * - L18
     - The model's record from each run's start began with the reset code
       32, one reference cycle before the transistors' record, so the lock
       transient showed the model one cycle late with a spike at enable.
     - Low
     - The model's record starts at the first reference cycle with the ring
       enabled, as the transistors' does, so both begin with the preset.
     - tests/test_model_loop.py on the record's first codes, the loop
       bench's notes at every corner, and the lock transient plot.

8. Review of the drawn DCO
==========================

A review of the plan for the drawn DCO read the ring's range against its
expected wire, the tuning measurement behind the loop's presets and the
drawn floorplan. The following table lists the findings that the drawn
DCO answers, with what the design now does and the run that covers each.
The others, on the range margins, the DCO's planted fault and the power
budgets, belong to the ring's redesign on its drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - Once the drawn DCO drops its wire estimate, wire placed only in the
       analog top would be missing from the tuning measurement behind the
       loop's presets, the step run's stop band and the model's plant. A
       fine LSB is about 2 fF, so 30 um of outer wire moves the lock point
       about 3 LSB from the table's code.
     - High
     - The ring's wire is one subcircuit, circuits/ring_wire.spice, which
       the analog top and every bench that loads the ring place on n0, n1
       and n2, from the tuning deck and the jitter and dco_driver benches
       to rumflo_core. It holds the wire from the cell's edge to the TDC
       and counter, and where a bench simulates the schematic also the
       wire inside the cell, so the whole IP keeps its 15 fF a node.
     - The loop bench's note of the tuning table against the ring in the
       top at every corner, in CI on the schematic; the dco bench at tt
       read every figure as before the move (signoff sim on commit
       5de878e); tests/test_dco.py on the subcircuit and its placement.
   * - R26
     - In a row of three stage columns one node crosses two column
       pitches, which would delay both its edges and spend part of the
       coarse steps' 5% of T/6.
     - Low
     - The columns run stage 1, stage 3, stage 2, and each ring node runs
       on its own Metal3 track of the same length to the cell's edge, so
       n0 and n2 carry one pitch of matched wire beside n1's two. The
       extracted nodes carry 60.10 to 60.55 fF of wiring.
     - The six coarse steps of the ring bench on the extracted DCO at
       every corner, in CI (signoff/dco.toml) and by make ring on the tree
       of commit 2b5b9aa, within 2.1% of T/6 with no pattern by node
       (datasheet, section 3.2).

9. Count reads at start-up
==========================

A later run read the coarse TDC at band search's first code on the drawn DCO
at ss. The following table gives its finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Below 0.31 GHz at ss the count was captured after the controller's
       read.
     - High
     - Capture at the e1 decision or the next n0 rise, bits staggered by a
       ripple hop.
     - The read and search rows of signoff/startup.toml.
