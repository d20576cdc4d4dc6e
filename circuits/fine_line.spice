* ----------------------------------------------------------------------------
* fine_line.spice   tapped RC line with arbiters and held thermometer
* ----------------------------------------------------------------------------

.subckt fine_line start stop t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* ----------------------------------------------------------------------------
* Input stages
* ----------------------------------------------------------------------------
* start and stop enter through equal inverters, so the residue generator
* sees the same load on both paths.

XPi1  start_n    start      vdd        vdd        sg13_lv_pmos w=3.0u  l=0.13u $ drives the 20 um line driver
XNi1  start_n    start      vss        vss        sg13_lv_nmos w=1.5u  l=0.13u $ drives the 20 um line driver
XPi2  stop_n     stop       vdd        vdd        sg13_lv_pmos w=3.0u  l=0.13u $ same input load as start
XNi2  stop_n     stop       vss        vss        sg13_lv_nmos w=1.5u  l=0.13u $ same input load as start

* line driver
XPd   tap0       start_n    vdd        vdd        sg13_lv_pmos w=16.0u l=0.13u $ fast edge into 560 fF
XNd   tap0       start_n    vss        vss        sg13_lv_nmos w=4.0u  l=0.13u $ empties the line in 5 ns

* ----------------------------------------------------------------------------
* Tapered RC line
* ----------------------------------------------------------------------------
* Each segment resistance falls with the capacitance it still has to charge,
* so every segment adds the same delay. rsil width is the minimum and the
* taper is in the length.

XR1   tap0       tap1       vss        rsil         w=0.5u  l=21.1u      $ sees seven loads
XR2   tap1       tap2       vss        rsil         w=0.5u  l=14.6u      $ sees six loads
XR3   tap2       tap3       vss        rsil         w=0.5u  l=15.2u      $ sees five loads
XR4   tap3       tap4       vss        rsil         w=0.5u  l=18.1u      $ sees four loads
XR5   tap4       tap5       vss        rsil         w=0.5u  l=24.4u      $ sees three loads
XR6   tap5       tap6       vss        rsil         w=0.5u  l=38.5u      $ sees two loads
XR7   tap6       tap7       vss        rsil         w=0.5u  l=83.0u      $ sees the last load

XC1   tap1       vss                   cap_cmim     w=7.3u  l=7.3u       $ 80 fF swamps tap buffer and wire
XC2   tap2       vss                   cap_cmim     w=7.3u  l=7.3u       $ 80 fF swamps tap buffer and wire
XC3   tap3       vss                   cap_cmim     w=7.3u  l=7.3u       $ 80 fF swamps tap buffer and wire
XC4   tap4       vss                   cap_cmim     w=7.3u  l=7.3u       $ 80 fF swamps tap buffer and wire
XC5   tap5       vss                   cap_cmim     w=7.3u  l=7.3u       $ 80 fF swamps tap buffer and wire
XC6   tap6       vss                   cap_cmim     w=7.3u  l=7.3u       $ 80 fF swamps tap buffer and wire
XC7   tap7       vss                   cap_cmim     w=7.3u  l=7.3u       $ 80 fF swamps tap buffer and wire

* The far end is also discharged between measurements, because through the
* line alone it still holds 3% of the supply at the next start at ss.
XNr   tap7       start_n    vss        vss        sg13_lv_nmos w=1.0u  l=0.13u $ empties far end in 5 ns

* ----------------------------------------------------------------------------
* Stop tree
* ----------------------------------------------------------------------------

XPs1  stop1      stop_n     vdd        vdd        sg13_lv_pmos w=2.0u  l=0.13u $ drives both branches and strobe
XNs1  stop1      stop_n     vss        vss        sg13_lv_nmos w=1.0u  l=0.13u $ drives both branches and strobe
XPs2a stop_mid_a stop1      vdd        vdd        sg13_lv_pmos w=1.0u  l=0.13u $ light load, equal branches
XNs2a stop_mid_a stop1      vss        vss        sg13_lv_nmos w=0.5u  l=0.13u $ light load, equal branches
XPs2b stop_mid_b stop1      vdd        vdd        sg13_lv_pmos w=1.0u  l=0.13u $ light load, equal branches
XNs2b stop_mid_b stop1      vss        vss        sg13_lv_nmos w=0.5u  l=0.13u $ light load, equal branches
XPs3a stop_a     stop_mid_a vdd        vdd        sg13_lv_pmos w=2.0u  l=0.13u $ four arbiter inputs and wire
XNs3a stop_a     stop_mid_a vss        vss        sg13_lv_nmos w=1.0u  l=0.13u $ four arbiter inputs and wire
XPs3b stop_b     stop_mid_b vdd        vdd        sg13_lv_pmos w=2.0u  l=0.13u $ four arbiter inputs and wire
XNs3b stop_b     stop_mid_b vss        vss        sg13_lv_nmos w=1.0u  l=0.13u $ four arbiter inputs and wire

* ----------------------------------------------------------------------------
* Latch strobe
* ----------------------------------------------------------------------------
* The strobe is stop delayed. An arbiter whose tap comes after stop has
* granted stop already, so every decision is final shortly after stop.

XPd1  delay1     stop1      vdd        vdd        sg13_lv_pmos w=0.5u  l=0.35u $ long channel for delay
XNd1  delay1     stop1      vss        vss        sg13_lv_nmos w=0.3u  l=0.35u $ long channel for delay
XPd2  delay2     delay1     vdd        vdd        sg13_lv_pmos w=0.5u  l=0.35u $ long channel for delay
XNd2  delay2     delay1     vss        vss        sg13_lv_nmos w=0.3u  l=0.35u $ long channel for delay
XPd3  early      delay2     vdd        vdd        sg13_lv_pmos w=0.5u  l=0.13u $ sharpens the slow edge
XNd3  early      delay2     vss        vss        sg13_lv_nmos w=0.3u  l=0.13u $ sharpens the slow edge

* pulse width
XPw1  width1     early      vdd        vdd        sg13_lv_pmos w=0.5u  l=0.5u $ sets pulse width
XNw1  width1     early      vss        vss        sg13_lv_nmos w=0.3u  l=0.5u $ sets pulse width
XPw2  width2     width1     vdd        vdd        sg13_lv_pmos w=0.5u  l=0.5u $ sets pulse width
XNw2  width2     width1     vss        vss        sg13_lv_nmos w=0.3u  l=0.5u $ sets pulse width
XPw3  late       width2     vdd        vdd        sg13_lv_pmos w=0.5u  l=0.5u $ sets pulse width
XNw3  late       width2     vss        vss        sg13_lv_nmos w=0.3u  l=0.5u $ sets pulse width

* pulse while early is low and late is not yet high
XPn1  pull_up    early      vdd        vdd        sg13_lv_pmos w=1.0u  l=0.13u $ series pull-up
XPn2  pulse      late       pull_up    vdd        sg13_lv_pmos w=1.0u  l=0.13u $ series pull-up
XNn1  pulse      early      vss        vss        sg13_lv_nmos w=0.3u  l=0.13u $ parallel pull-down
XNn2  pulse      late       vss        vss        sg13_lv_nmos w=0.3u  l=0.13u $ parallel pull-down

* strobe drivers
* Each driver carries eight latch clocks and 34 to 36 fF of drawn wire, and
* strobe_n has 14 fF of it coupled to start_n. They are sized to reach the
* rail well inside the pulse at ss, -40 C and 1.14 V, where the long-channel
* width chain gives only 0.54 ns.
XPe1  strobe_n   pulse      vdd        vdd        sg13_lv_pmos w=4.0u  l=0.13u $ full swing in a 0.54 ns pulse
XNe1  strobe_n   pulse      vss        vss        sg13_lv_nmos w=2.0u  l=0.13u $ full swing in a 0.54 ns pulse
XPe2  strobe     strobe_n   vdd        vdd        sg13_lv_pmos w=4.0u  l=0.13u $ full swing in a 0.54 ns pulse
XNe2  strobe     strobe_n   vss        vss        sg13_lv_nmos w=2.0u  l=0.13u $ full swing in a 0.54 ns pulse

* ----------------------------------------------------------------------------
* Taps
* ----------------------------------------------------------------------------

Xk0   tap0       stop_a     strobe     strobe_n   t0         vdd        vss        fine_line_tap
Xk1   tap1       stop_a     strobe     strobe_n   t1         vdd        vss        fine_line_tap
Xk2   tap2       stop_a     strobe     strobe_n   t2         vdd        vss        fine_line_tap
Xk3   tap3       stop_a     strobe     strobe_n   t3         vdd        vss        fine_line_tap
Xk4   tap4       stop_b     strobe     strobe_n   t4         vdd        vss        fine_line_tap
Xk5   tap5       stop_b     strobe     strobe_n   t5         vdd        vss        fine_line_tap
Xk6   tap6       stop_b     strobe     strobe_n   t6         vdd        vss        fine_line_tap
Xk7   tap7       stop_b     strobe     strobe_n   t7         vdd        vss        fine_line_tap

.ends fine_line

* ----------------------------------------------------------------------------
* fine_line_tap   tap buffer, MUTEX and latch
* ----------------------------------------------------------------------------
* The latch stores the filtered stop grant and drives its complement, so t
* is high when the line edge reached the arbiter before stop.

.subckt fine_line_tap tap stop strobe strobe_n t vdd vss

* tap buffer
XPb1  tap_n      tap        vdd        vdd        sg13_lv_pmos w=2.0u  l=0.13u $ mid-rail threshold, 3 fF on line
XNb1  tap_n      tap        vss        vss        sg13_lv_nmos w=1.0u  l=0.13u $ mid-rail threshold, 3 fF on line
XPb2  request    tap_n      vdd        vdd        sg13_lv_pmos w=1.0u  l=0.13u $ matches stop leaf edge
XNb2  request    tap_n      vss        vss        sg13_lv_nmos w=0.5u  l=0.13u $ matches stop leaf edge

* MUTEX
XPx1  x          request    vdd        vdd        sg13_lv_pmos w=0.6u  l=0.13u $ equal halves, no offset
XPx2  x          y          vdd        vdd        sg13_lv_pmos w=0.6u  l=0.13u $ equal halves, no offset
XNx1  x          request    stack_x    vss        sg13_lv_nmos w=0.6u  l=0.13u $ stack as strong as pull-up
XNx2  stack_x    y          vss        vss        sg13_lv_nmos w=0.6u  l=0.13u $ stack as strong as pull-up
XPy1  y          stop       vdd        vdd        sg13_lv_pmos w=0.6u  l=0.13u $ equal halves, no offset
XPy2  y          x          vdd        vdd        sg13_lv_pmos w=0.6u  l=0.13u $ equal halves, no offset
XNy1  y          stop       stack_y    vss        sg13_lv_nmos w=0.6u  l=0.13u $ stack as strong as pull-up
XNy2  stack_y    x          vss        vss        sg13_lv_nmos w=0.6u  l=0.13u $ stack as strong as pull-up

* metastability filter on the stop grant, powered from the other NAND output
XPg   grant      y          x          vdd        sg13_lv_pmos w=0.5u  l=0.13u $ passes only a clear decision
XNg   grant      y          vss        vss        sg13_lv_nmos w=0.3u  l=0.13u $ passes only a clear decision

* latch, open during the strobe pulse
XNl1  hold       strobe     grant      vss        sg13_lv_nmos w=0.5u  l=0.13u $ writes hold within the pulse
XPl1  hold       strobe_n   grant      vdd        sg13_lv_pmos w=0.5u  l=0.13u $ writes hold within the pulse
XPl2  t          hold       vdd        vdd        sg13_lv_pmos w=1.0u  l=0.13u $ drives the output wire
XNl2  t          hold       vss        vss        sg13_lv_nmos w=0.5u  l=0.13u $ drives the output wire
XPk1  keep_p     t          vdd        vdd        sg13_lv_pmos w=0.3u  l=0.13u $ minimum, only holds
XPk2  hold       strobe     keep_p     vdd        sg13_lv_pmos w=0.3u  l=0.13u $ keeper off while open
XNk2  hold       strobe_n   keep_n     vss        sg13_lv_nmos w=0.3u  l=0.13u $ keeper off while open
XNk1  keep_n     t          vss        vss        sg13_lv_nmos w=0.3u  l=0.13u $ minimum, only holds

.ends fine_line_tap
