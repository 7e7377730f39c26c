Design notes
============

These notes keep each failure met while the macro was designed, with its cause and the fix.
Figures name the bench and corner that produced them. Unless a note says otherwise, every run
here is a ``signoff sim`` run on the schematic with estimated wire loads.

Bias chain
----------

Operating point solved at zero supply
  The startup bench's final-value operating point first gave a dead bias (iref about 1e-23 A).
  The supply source was a PWL that starts at 0 V, so the operating point was solved at 0 V.
  The source now has a dc value of {vdd} beside its ramp. The transient still starts from
  zero because it runs with ``uic``.

Stop cascode at the edge of saturation
  After the line currents rose, the least VDS - VDS,sat over the bias and mirror devices, from
  the startup bench, was 58.7 mV at ss_n20C_1v71 (the plan asks for 50 mV there) but -4.8 mV at
  tt_027C_1v80, in the stop line's cascode xmcstop. The stop diode carries 58 uA at W=0.5, so
  vbn_stop sits high and leaves the cascode little room. A wider stop diode or a lower cascode
  gate would restore it. Neither was tried in this cut.

Low-voltage cascode bias too strong
  The PMOS cascode gate sat at 0.49 V and pushed the master cascode into triode
  (-218 mV of saturation margin at tt_027C_1v80). The W=0.42 L=4 bias diode was far too
  strong for its current. It is now W=2 L=2, and the mirror units are W=2 with a W=2 L=0.5
  cascode. Startup then printed +153 mV at tt_027C_1v80 and +126 mV at ss_n20C_1v71.

Master cascode in triode at the fast corner
  At ff_105C_1v89 the master cascode has -124 mV of saturation margin. The lvt threshold
  is near 0.17 V at 105 C, which leaves no window for a low-voltage cascode around a
  diode. The plan's 50 mV rule applies at ss_n20C_1v71, and the currents at ff still
  settle within 0.004 % in the startup bench. The copy error at ff has not been measured
  on its own.

Start-up pull-up drew current
  The start-up pull-up drew 1.1 uA with its gate on vss. Its gate now sits on the NMOS mirror
  gate, so it is fully on while the loop is dead and draws 0.17 uA once the loop runs.

Mirror ran 4 % high
  The NMOS copy that feeds the PMOS master sits 0.4 V above the input diode, which alone gave
  +2.2 %. The unit counts were trimmed from 40 and 77 to 39 and 74.

Start-up fault caught at two corners
  With the start-up pull-up's gate on vdd (the planted fault), the bias stays dead at
  tt_027C_1v80 and ss_n20C_1v71 (settle error 100 %). At ff_105C_1v89 junction leakage
  starts the loop without help (0.004 %). The fault entry relies on the first two corners.

Loop opened on a copy
  The first stability bench opened the loop on a hand copy of gm_bias, which would drift from
  the real one. The beta multiplier is now its own subcircuit with the mirror gate as a port.
  gm_bias ties that port to the loop inside, and the stability bench opens it there.

Delay stage
-----------

PMOS stack shared charge with the starved node
  With the reset stack ordered vdd, switching PMOS, starving PMOS, x, the node between the two
  PMOS fell from 1.8 V to about 1.15 V while x fell, and its charge slowed x (t1 of 542 ps
  against 351 ps in an early sizing). The starving PMOS now sits at vdd and the switching PMOS
  next to x, the PMOS twin of design review finding 5.

Line reset too slow
  The first reset took 560-900 ps a stage against a 150 ps set edge. A wider starving PMOS
  (W=12) and switching PMOS brought it to about 220 ps, with the reset still rippling from
  stage to stage.

Lines not reset before the next conversion
  The first whole-macro runs converted once and then failed. In the transfer bench at
  ss_n20C_1v71 done never rose after the first conversion and the codes stuck at 21-23, and in
  the droop bench at tt_027C_1v80 both lines stopped near stage 28-32 in every conversion after
  the quiet one. Probed in a scratch copy of the droop deck, stage 29 was still high 8 ns after
  the falling input edge, and the reset reached stage 28 only 13 ns after it. The reset rippled
  at about 430 ps a stage, because the high-skewed restoring inverter (W=6 PMOS, W=1 NMOS)
  pulls its tap down slowly and that slow edge then turns on the next stage's series PMOS late.
  63 stages need 27 ns against the 10 ns low half of the cycle. Stronger reset devices reached
  only 210-230 ps a stage and slowed the set edge.
  Each line is now precharged at once: the line's own input, buffered by line_reset_driver,
  gates every stage's precharge PMOS, so all 63 starved nodes rise together within about
  250 ps. The starving PMOS on vbp_reset stays in the precharge path and bounds the current of
  126 nodes charged at once. A first try deadlocked, because a stage whose input was still high
  kept its pull-down on (the NMOS helper bypasses the starving device) and the starved
  precharge could not lift x. An enable NMOS at the foot of the pull-down, gated by the same
  reset, now cuts it. It stays on through the conversion, so the set edge only sees its small
  series resistance (W=8 at first, W=4 after the power cut below).
  With the first driver (6/3 and 40/20 um) the reset lifted about 0.5 ns after the line input
  in a chain test, so the first stage of each line waits for it. Both lines wait alike, so the
  wait falls out of the interval and only moves the arrival of done.

Starving devices kick the bias lines
  With the starving NMOS next to x, the node b under it charges to about vbn - Vt during reset
  and is emptied at each set edge, so every stage takes about 3.6 fC from its vbn line as its
  channel forms. The 63 stages of a line do this within one conversion, faster than the mirror
  can restore the line. With 1.7 pF of decoupling, vbn_start sank by 117-133 mV along a
  conversion in an array transient, and the stages slowed along the line. The charge is
  returned during the reset wave, so only the size of the line's decoupling sets the droop. Each
  vbn line now has about 20 pF of MOS capacitance, for about 12 mV by the same estimate.
  A stage-level cancellation (a second device on vbn whose channel closes as the starving
  device's opens) was not tried.

Stage twice as slow as planned
  The plan's t1 of 80 ps and t2 of 56 ps could not be reached. A chain of eight columns with tap
  loads showed a fixed part of about 80 ps in every stage whatever the starving current: the tap
  edge (about 17 fF of next stage, arbiter input, dummy load and wire) rises in about 90 ps, the
  switching NMOS empties b only as that edge rises, and the restoring inverter follows the
  starved node's slope. The textbook order (switching NMOS next to x, starving NMOS at vss) was
  no faster (t1 of 96 ps for a 10 ps LSB) and shares charge with x, so it was not taken. The
  restoring PMOS went from 3 to 6 um, the switching NMOS from 2 to 3 um and the switching PMOS
  from 1.5 to 1 um.

Supply sensitivity measured with the bias moving
  The first stage bench gave each supply slice its own bias chain, so at vdd - 45 mV the bias
  currents fell with the supply and cancelled most of the change in swing. It printed a supply
  sensitivity S of -0.05 at tt_027C_1v80, while the droop bench, whose vbn lines hold their
  currents through a fast droop, saw the stop line slow by 1.9 ps a stage and the start line by
  0.2 ps a stage (a shift of 2.4 LSB at mid-scale, about S = 1.4). The three slices of the stage
  bench now share one bias chain at the nominal supply, which is the droop case. In a chain of
  columns with the bias held fixed, S stayed between 0.82 and 0.89 whether the restoring NMOS was
  W=1 or a long W=0.42 device, because the faster stop line keeps more of its delay in parts that
  follow the supply like a gate.

Droop shift over 2 LSB
  With both vbn lines decoupled to vss only, the droop bench printed shifts of 2.22 LSB at
  tt_027C_1v80, 1.85 LSB at ss_n20C_1v71 and 2.40 LSB at ff_105C_1v89, every one toward a higher
  code, and the largest with the droop complete before the start edge. The LSB shrinks with the
  supply while the vbn lines hold the starving currents. About a sixth of each line's
  decoupling now goes to vdd (a pfet_01v8_lvt capacitor of 4 x 100 um2 beside 20 of the NMOS
  ones), so a fast droop lowers vbn by about 15 mV and the starving currents by about 4 %. That
  lengthens the start line's starved delay more than the stop line's and cancels most of the
  loss. The diodes still set vbn at DC, so slow supply changes see the bias as before. The droop
  bench then printed 1.03 LSB at tt_027C_1v80, 1.01 LSB at ss_n20C_1v71 and 1.17 LSB at
  ff_105C_1v89.

Power over the limit
  With the line-wide reset, a two-conversion transfer run at tt_027C_1v80 printed 1.63 mW against
  the specification's 1.5 mW. Each line's reset net then carried 0.78 pF (64 enable gates of
  W=8 and the precharge switches), switched every cycle, about 0.25 mW for both lines, and the
  charge that fills node b through the starving device costs about 0.1 mW. The enable NMOS went
  from W=8 to W=4, the reset driver from 40/20 um to 24/12 um, and the precharge bias from
  20 uA to 10 uA. The line currents rose by about 7 % to keep the LSB.

Stage figures
  The stage bench (``make stage``), on the real bias at trim code 4 with the three slices on one
  bias, printed:

  ============== ======= ======= ======== =====================
  corner         t1 (ps) t2 (ps) LSB (ps) supply sensitivity S
  ============== ======= ======= ======== =====================
  ss_n20C_1v71   149.2   122.2   27.0      0.76
  tt_027C_1v80   126.6   102.3   24.4      0.75
  ff_105C_1v89   109.5    89.2   20.3      0.85
  ============== ======= ======= ======== =====================

  These runs came before part of the vbn decoupling moved to vdd (below). That capacitor carries
  no current at DC, and the stage bench holds its bias at a fixed supply, so they were not
  repeated.

  The stop line needs 63 x 102 ps = 6.4 ns at tt_027C_1v80 and more at ss_n20C_1v71, which with
  the first stage's wait for its reset and a full-scale interval puts done close to the 10 ns
  limit there and over the plan's 8 ns budget.

Mirror diodes one eighth of the stage
  At the stage's currents a W=1 diode per line would have drawn 60 uA and 95 uA of static
  bias. The line diodes are now W=0.5 L=0.5, one eighth of the W=4 starving device, and carry
  about 35 uA and 58 uA at trim code 4.

Trim step
  The trim legs are 2, 4 and 8 mirror units, about 3 % of the start current a step. The trim
  bench printed an LSB from 31.3 ps at code 0 to 19.4 ps at code 7 at tt_027C_1v80, with code 4
  (24.0 ps) nearest 24 ps, which is the typical code. The start line takes 67 units and the
  stop line 124 units.

Arbiter
-------

Offset far from zero
  The first TSPC arbiter read 1 with d lagging ck by 60 ps or more, because n2 could not
  discharge before n1 fell and a keeper on n2 held it up. The keeper is gone, the evaluating
  NMOS is 1 um and the data NMOS is L=0.8. A block bench then put the offset at -7.7 ps at
  tt_027C_1v80, -34 ps at ss_n20C_1v71 and +10.7 ps at ff_105C_1v89. That bench biased its
  stages from ideal bench currents and is not kept. The offset is the same in every column, so
  it moves the code at zero interval (offset_code in the transfer bench) and not the LSB.

Edge conditioner
----------------

Delay over budget
  The first sizing gave 99 ps at typical (about 25 ps a stage). Every device was sized for both
  edges, so each stage drove a large input. Each stage is now sized for the edge that makes
  out rise, and the devices that only switch for the reset edge stay at 1 to 1.5 um. A falling
  delay of 0.32 ns is only seen by the line reset. Into the first two real columns on their
  bias, with the line's reset driver as part of its load, the conditioner bench printed:

  ============== ========== =========
  corner         delay (ps) edge (ps)
  ============== ========== =========
  ss_n20C_1v71   85.9       27.8
  tt_027C_1v80   69.5       23.1
  ff_105C_1v89   60.3       21.7
  ============== ========== =========

  The plan's budget at typical is 70 ps and 40 ps.

Supply sensitivity of the conditioner
  With the supply at 1.71 V and the input still at 1.8 V, the conditioner delay grows by
  4.9 ps at typical, about 0.2 LSB. This is the plan's allowance for a droop between the
  start and stop edges, used up in full.

Conversion window
-----------------

Stop edge reached the last arbiters after the capture
  As first built, q was captured on the falling clock edge, 9.9 ns after launch, and each line was
  reset from its own falling input edge. For a full-scale interval at ss_n20C_1v71 done came
  10.0 ns after launch, and for the 2.6 ns interval beyond full scale 10.7 ns after it, so the
  function row missed there (8 code errors). Beyond full scale the start line was also reset
  before the stop edge had passed every arbiter, so a long interval read a code below 63.
  The stop line's own delay from launch to the last tap is about 8.4 ns at ss_n20C_1v71
  (conditioner, the wait for the reset to lift and 63 x 126 ps), so a falling-edge capture with
  1.0 ns of margin would have needed t2 near 90 ps at ss with the 2.6 ns interval included, about
  a quarter faster than the stage can be made with its present loads. We kept the stage and moved
  the window instead:

  - The start line's reset driver takes both inputs (a NOR2 as its first gate), so the start line
    is released when either input rises and precharged only once both are low. Every start tap
    stays set until the stop input falls, whatever the interval.
  - The stop line is still reset from its own falling input. Its driver has the same NOR2 with
    the second input tied low, so both lines wait equally for their reset to lift.
  - q is captured on the next rising clock edge, the launch of the following conversion. The
    arbiters hold q until the next stop edge reaches them.
  - done is the output of a TSPC flip-flop that toggles on the buffered last stop tap. A level
    taken from the last tap would fall again with the stop line's reset, before the capture.

  The only timing that the window still sets is the stop line's own delay, which must end before
  its input falls. The transfer bench prints it as line_margin_ns (stop input falling minus the
  last stop tap, worst over the eight conversions). With this change the transfer bench on the
  schematic (commit 9ae6023, ``signoff sim ... transfer``) gave:

  ============== ===== ============== ============== ========= ========
  corner         code  done_margin_ns line_margin_ns done_ns   range_ns
                 errors
  ============== ===== ============== ============== ========= ========
  tt_027C_1v80   0     10.34          3.42           9.54      1.500
  ss_n20C_1v71   0     8.91           2.17           10.97     1.699
  ============== ===== ============== ============== ========= ========

  done_ns is the latest done toggle after launch, reached by the 2.6 ns interval.

Window on the extracted array
  On the drawn and extracted array, in the clean-clone sign-off run of commit 264b48f, the stop edge
  reached the last stage at least 2.85 ns (tt_027C_1v80), 1.24 ns (ss_n20C_1v71) and 3.84 ns
  (ff_105C_1v89) before the stop input fell, and every done toggle came at least 7.7 ns before the
  capture. Every code of the eight conversions was on the bench's line at every corner.

Start line released by the stop input
  The first version of the start driver was a plain NOR2, so its two pull-down devices released the
  start line faster when both inputs rose together, and the stop input released it alone when stop
  led. A review of the window found the start line 36-46 ps ahead at T = 0 (1.6-1.9 LSB), which bent
  the first codes by about 1.8 LSB of INL and missed the function row at ss_n20C_1v71 with 3 code
  errors (finding 21 of the design review). Now only the line's own input pulls line_b down. The
  hold input sits in the pull-up alone, and a weak keeper (W=0.42 L=1) holds line_b while the own
  input is low and hold is high. The stop driver has the same devices with hold tied low, and the
  start input carries a dummy of the hold gate that loads the stop input.

Capture timing for the control logic
  The control logic captures q and samples done on every rising launch edge. A conversion is
  complete when done differs between the edge that launched it and the edge that captures it.
  After the capture edge q holds until the next conversion's stop edge clocks arbiter 1. At
  ff_105C_1v89 that was 233 ps after the launch edge for T = -0.1 ns on the schematic and 308 ps on
  the extracted array (stop tap 1 at 408 ps after its stop edge, transfer in the sign-off run of
  commit 264b48f), before the arbiter's own clock-to-q, so the control's flow script must constrain
  q with a minimum input delay from that figure (finding 22).
  The stop input must stay high until the stop edge has passed the last stage, which line_margin_ns
  measures (finding 25). Intervals must stay well inside the period, because an interval of about
  12 ns or more gives a done toggle with a stale or empty code (finding 23). Arm changes on the
  falling clock edge, when the stop input is high for any positive interval, so the control must
  mask late for the conversion that is disarmed (finding 24).

Repairs before the drawing
--------------------------

Power at the limit before any wire
  The first landing drew 1.459 mW at tt_027C_1v80 on the schematic against the 1.5 mW row, and the
  first drawn array 1.93 mW. The levers were the switched gate area and the static bias:

  - the restoring inverter went from 6/1 um to 3.5/0.7 um, the switching NMOS from 3 to 2.5 um and
    the enable NMOS from 4 to 3 um, which lightens the tap, the starved node and the reset nets;
  - the compact layout (below) cut the tap wiring from 23 fF to about 5 fF.

  The schematic array bench at tt then printed 1.15 mW. With the wiring drawn the stages slowed by
  about a fifth, so the line currents were raised again (49 start and 85 stop units at trim code 0,
  against 40 and 72 before) to keep the LSB near 24 ps and the stop line inside the half cycle.
  The transfer bench on the extracted array then printed 1.448 mW at tt in the sign-off run of
  commit 264b48f, under the 1.5 mW row by 3.5 %. The plan's 1.2 mW on the schematic was not run
  again on the final circuit, because the schematic no longer carries the array's wiring.

Droop shift close to its limit at the slow corner
  With the final line currents and decoupling split, the droop bench on the extracted array printed
  0.71 LSB at tt, 1.998 LSB at ss_n20C_1v71 and 0.93 LSB at ff in the same run, the ss figure from
  a droop completed before the start edge. Before the line currents were raised (commit 6949357)
  the same bench gave 0.52, 0.97 and 1.10 LSB, so the rise is tied to the stronger currents or to
  the larger share of the start line's decoupling. It meets the row with almost no margin and was
  not tuned further.

Bias lines sagged along each conversion
  vbn_start and vbn_stop sank 37 and 47 mV during one conversion at tt (finding 19), because each
  stage's starving NMOS forms its channel at the set edge and draws that charge through its gate,
  and the tap-crossing transfer bowed 0.76 LSB. The starving NMOS is now L=0.25 instead of 0.5 at
  the same width, which halves that charge, and the line decoupling, now inside the array, gives
  the start line about 34 pF and the stop line about 18 pF, because the start stage keeps about
  twice the starved delay of the stop stage and so needs the quieter line. The schematic array bench
  at tt then showed 16 and 20 mV of sag and 0.26 LSB of tap INL, and the compact drawn array 10 and
  16 mV. A tenth of the start line's capacitance and a fifth of the stop line's go to vdd, which
  centres the droop shifts.

Cascodes out of saturation
  The line diodes ran at VGS of 1.2-1.4 V, which left the stop cascode -4.8 mV and, at
  ff_105C_1v89, the master cascode -124 mV of VDS - VDS,sat (finding 20). The shorter starving
  device lowers the diodes' VGS for the same stage current, and the mirror units became regular-Vt
  devices, because the master cascode sits between the unit's drain and its gate and needs VGS above
  two saturation voltages, which an lvt unit near 0.17 V of threshold at 105 C cannot give. Each
  leg has one wide lvt cascode. The startup bench now checks every mirror output device and cascode
  that carries current at the typical trim code, and rows headroom and headroom_fast hold the plan's
  50 mV and 0 mV.

Mismatch-ready mirror
  The mirror's legs were single instances with m=, which share one mismatch draw. Every unit of a
  leg is now its own instance, so a mismatch run draws each one. The line diodes stay single small
  devices (W=0.42 L=0.25, a tenth of a stage), because a larger diode at the same ratio would raise
  the static bias, so their mismatch still moves the whole LSB (see the mismatch run below).

Drawn array
-----------

First drawing far heavier than the wire estimates
  The first layout script stacked each block's devices in a vertical strip, ran its nets on met3
  tracks beside the strip and joined the 126 stages through met4 rows along the array (column
  pitch 18.7 um, 1223 x 71 um). It was DRC-clean and LVS-matched, but its extracted wiring was
  far above the schematic's estimates: 6.4 fF on each starved node x against 0.5 fF, 23 fF on
  each tap against 2 fF, 12.6 fF on each q against 1 fF. The array bench on that extraction at
  tt_027C_1v80 gave t1 of 230 ps and t2 of 188 ps (129 and 105 ps on the schematic), an LSB of
  41.6 ps against the 16-35 ps row, 1.93 mW, and a start line that did not reach its last stage in
  the half cycle. The script was rewritten into three rows (start stages, arbiters with their dummy
  loads, stop stages mirrored), with each stage a compact row cell of 6.86 um pitch, the tap a short
  met1 run to the next stage and a straight drop to the arbiter, and rails across the rows. The
  extracted wiring then became:

  ========================== ========== ==================
  net                        first (fF) three rows (fF)
  ========================== ========== ==================
  x (starved node)           6.4        2.3
  a / b / c                  4.9 / 6.1  1.2 / 1.7 / 1.7
                             / 3.7
  start tap / stop tap       23.8 /     5.2 / 5.6
                             22.5
  q                          12.6       4.8-5.0
  start_in / stop_in         14.5 /     13.3 / 13.3
                             21.6
  ========================== ========== ==================

  Much of what remains on x, b and c is the fringe between contacted li1 strips and the
  neighbouring gate poly, which a wider track spacing hardly moved (0.05 fF for twice the
  spacing). The two taps of a column differ by 0.38 fF, because the stop tap drives six gates in
  its half of the arbiter slice and the start tap four. A 2 um dead end on the start tap evened
  them but slowed t1 by about 2 %, and was removed.

DRC on the first drawings
  The body taps were first drawn in the wrong implant, so LVS saw floating bodies. Magic's
  licon.9 with psdm.5a needs 0.235 um from a gate contact to p-diffusion, so gate contacts sit
  0.25 um above the diffusion. Magic's latch-up rules need a tap within 15 um of every diffusion,
  so taps close each group at most 12 um apart. Pads and vias of one net that came close without
  touching failed m1.2 and via.1a_b, and are now filled or spaced. Crossings between the two halves
  of the arbiter slice run on met3, because the PMOS risers block met2.

Wire loads leave the schematic
  Once the array was drawn, the plain capacitors that stood for its wiring left
  spice/vernier_array.spice, delay_stage and tspc_arbiter, because LVS refuses ideal elements and
  the extracted netlist now carries the real ones. Every row bench simulates the extracted array.
  The block benches that build column slices from the schematic (stage, trim, conditioner) now run
  without wire loads, so their delays are lower bounds.

Resistance of the bias tracks and rails
  Extraction here is capacitance only, so the resistance of the long array tracks never reaches a
  bench. Each row's vbn track (0.14 um met1 on track 4 of the stage) met the bias only at the west
  connector, about 446 um from the last column, and so did the outer vdd and vss rails (0.48 um
  met1). The review estimated 12-15 uA drawn from a vbn track while the edges walk and about 86 uA
  into a stage row's vss rail, which gave 5-6 mV of vbn dip and about 10 mV of vss rise at the far
  columns, a 1-3 % LSB gradient along the array. The layout script now adds, in every column, a
  met2 strap (0.2 um) from each row's vbn track to that row's vbn line in its decoupling row, and
  a via stack from each of the four outer rails to a 1.2 um met3 strap along the rail. The stop
  row's vbn line, which ended over its last capacitor near x = 366 um, runs on to the last column.
  The vss straps join the connector's vss vertical. The vdd straps cannot cross it and reach their
  rails through the column ties. The middle vdd rail of the arbiter slices has no strap, because
  the slices' met3 crossings cover it. The outline stays 556.62 x 57.76 um.

  By hand, with the kit's sheet resistances (met1 and met2 125 mohm/sq, met3 47 mohm/sq, 4.5 ohm
  a via1 and 3.4 ohm a via2) and the review's currents:

  ============================= ==================== =====================
  Path to the last column       Before               After
  ============================= ==================== =====================
  vbn track                     398 ohm, 4.8-6.0 mV  below 25 ohm, 0.1-0.4 mV
  vss rail                      116 ohm, about 10 mV about 17 ohm, 1.5 mV
  outer vdd rail                116 ohm              about 23 ohm
  middle vdd rail               116 ohm              116 ohm
  ============================= ==================== =====================

  The stop row's last twelve columns lie past its last capacitor and reach it through the line
  and the track in parallel (about 18 ohm), so they dip most, about 0.35 mV at 15 uA. The LSB
  gradient scales with the vss rise, to roughly a sixth of the review's estimate.

  ``signoff sim signoff/vernier_array.toml array --corner tt_027C_1v80`` on the layout before and
  after the straps read t1 144.3 and 145.1 ps, t2 120.5 and 121.1 ps, LSB 23.87 and 24.01 ps, tap
  INL 0.184 and 0.192 LSB, and 1.4087 and 1.4163 mW. Each tap gains about 0.2 fF where it drops
  to its arbiter under the vss strap, which slows both lines by about 0.6 % and costs 7.6 uW. A
  0.5 um neck in each vss strap over the tap drops took that only to 0.18 fF, because most of it
  is fringe from the riser's sides, and was removed. DRC (the kit's KLayout deck and Magic's
  rules), LVS and extraction passed (``signoff run signoff/vernier_array.toml --only
  drc,lvs,pex``). Both layout faults were regenerated at the script's new line numbers with the
  same slips.

Mismatch and crossings
----------------------

First mismatch run
  ``signoff sim signoff/selkie_vernier.toml array --samples 5`` draws seeds 1 to 5 with the kit's
  mismatch models on (MC_MM_SWITCH=1), the same seed giving the same draw at every corner. The
  kit's mismatch moves Vth only. scripts/mismatch_spread.py reads the five run logs of one corner
  and prints the spreads. The first run was made on the schematic of commit 9101eee, before the
  repairs of the bias, mirror and stage and before the array was drawn, with the measured
  conversion at 800 ps:

  ============================================ ============= ============= =============
  figure                                       tt_027C_1v80  ss_n20C_1v71  ff_105C_1v89
  ============================================ ============= ============= =============
  t1 sigma over the samples (ps)               5.51          7.44          3.73
  t2 sigma over the samples (ps)               3.19          4.45          2.00
  line LSB mean / sigma (ps)                   20.45 / 2.62  22.37 / 3.38  16.83 / 1.92
  column LSB sigma about the line, columns     0.89          1.24          0.84
  2-63, rms (ps)
  column LSB sigma about the line, largest     1.62          2.12          1.41
  (ps)
  worst inl_taps_lsb over the samples          1.39          1.62          1.15
  worst dnl_taps_lsb over the samples          0.47          0.64          0.46
  ============================================ ============= ============= =============

  - The column-to-column spread, which the INL sees, is within the plan's 1.5 ps budget for each
    column's LSB. The largest single columns exceed it, but these are five-sample estimates.
  - The line LSB moves as a whole by 1.9-3.4 ps (sigma). Its main source is the two small line
    diodes of the mirror (one device each, W=0.5 L=0.5 at the time), whose Vth mismatch sets the
    ratio of the two line currents. This is a gain error that the trim absorbs, but without trim
    sample 3 reached 14.1 ps at ff_105C_1v89, under the lsb row's 16 ps. The repaired mirror keeps
    one small diode per line (W=0.42 L=0.25), so this spread remains and is not yet re-measured.
  - The INL estimate missed 1.5 LSB at ss_n20C_1v71 (1.59 and 1.62 LSB), of which 0.6-0.8 LSB was
    the systematic bow of finding 19, since repaired. The estimate leaves out the arbiters'
    offsets, which the taps cannot show.
  - The mean line LSB of the five samples at tt lay 3.6 ps below the run without mismatch. Five
    samples with the same seeds at every corner cannot tell whether that is a bias.
  - At the time column 1's LSB entered the INL. It holds the wait for each line's reset driver,
    which acts on every code alike, so the INL is now fitted through the first and last of the 63
    transitions.

Crossings
  ``make crossings`` runs the conditioner, stability, startup, stage and array benches one at a time
  at four crossings of the supply and temperature ranges, each process keeping its own resistor and
  capacitor corner: slow process hot at 1.89 V (slow_hot: ss, 105 C) and cold at 1.89 V (slow_high:
  ss, -20 C), fast process cold at 1.71 V (fast_cold: ff, -20 C) and hot at 1.71 V (fast_low: ff,
  105 C). ``--at vdd=1.89,temp=105`` is refused by signoff, so the target passes two --at options.
  The first run, on the schematic of commit 9101eee before the repairs, put the mirror cascodes out
  of saturation at three of four points (down to -114 mV). The run on the final circuit (commit
  8c564b8, array extracted, ``signoff sim -j 1`` of each bench by hand) gave:

  ============================== ============== ============== ============== ==============
  figure                         slow_hot       fast_cold      fast_low       slow_high
  ============================== ============== ============== ============== ==============
  least headroom (mV), device    33.3, xmcstop  158.6, xmpstop1 -49.0, xmcstop 119.6, xmpstop1
  startup settle (%)             0.0013         0.0029         0.0014         0.011 (Gear)
  loop gain peak (dB)            -5.66          -5.56          -5.55          -5.78
  conditioner delay / edge (ps)  83.4 / 39.0    68.4 / 33.6    76.7 / 37.4    80.4 / 36.5
  array LSB (ps), extracted      19.87          29.16          21.43          23.99
  array INL / DNL from taps      0.31 / 0.05    0.07 / 0.05    0.22 / 0.04    0.11 / 0.06
  (LSB)
  array power (mW)               1.60           1.20           1.42           1.42
  ============================== ============== ============== ============== ==============

  - The stop line's cascode (xmirror.xmcstop) leaves the headroom rule hot: 33.3 mV at slow_hot
    against 50 mV, and -49.0 mV at fast_low against 0 mV, where it is in triode. At 105 C lowering
    the supply from 1.89 V to 1.71 V costs it 131 mV, because the small stop diode sits at about
    1.47 V and sets the cascode's drain high. The array still converts there (code 63, LSB 21.4 ps).
    The cascode gates now sit on taps of a resistor string above their bias diode, and rows
    headroom_slow_crossings and headroom_fast_crossings hold the four crossings (section "Cascode
    headroom at the crossings").
  - The startup transient at slow_high stopped at 1.61 ns with "Timestep too small" at node
    xbias.xcore.degen, so start-up there was not measured; the operating point was sound (I_ref
    8.94 uA). Rerun on commit dd98430 with ``signoff sim -j 1``, the solver was found at fault,
    not the circuit. With the bias resistor (res_generic_nd) replaced by an ideal 30 kohm resistor
    the same transient ran through. With the resistor kept and a ramp that starts 1 ns late, it
    stopped at 32 ps with the same message at xbias.xcore.pgate while the supply was still at
    zero. The transient starts from zero state (uic), and the resistor's junction diodes to the
    substrate, at zero bias, made the trapezoidal rule ring until the step fell below its minimum.
    The startup bench now integrates with Gear's method (``.option method=gear``), which damps that.
    On the tree of commit bfa9527, at slow_high start-up then settles to 0.011 % (I_ref 8.94 uA), at
    slow_hot, fast_cold and fast_low to 0.0013, 0.0035 and 0.0032 %, and at the three corners the
    startup row reads 0.0023, 0.512 and 0.0013 % against 0.0023, 0.50 and 0.0013 % with the
    trapezoidal rule. The planted start-up fault still fails the row with Gear's method: 100 % at
    tt_027C_1v80 and ss_n20C_1v71 (0.0013 % at ff_105C_1v89, where leakage starts the loop).
  - The array drew 1.60 mW at slow_hot. The power row holds at typical only.
  - The stage bench's column slices carry no wire, so their LSBs (16.9 ps at slow_hot) are lower
    bounds. The extracted array gave 19.9 ps there.

Second mismatch run
  Five samples of the array bench at tt_027C_1v80 on the final circuit (commit 8c564b8,
  ``signoff sim -j 1 ... array --samples 5``, then scripts/mismatch_spread.py) gave a line LSB of
  24.66 ps with a sigma of 5.13 ps (20.72 to 32.45 ps untrimmed), t1 136.1 +- 9.38 ps and t2
  111.4 +- 5.04 ps. The column LSB about each sample's line spread by 1.62 ps rms over columns 2 to 63,
  above the plan's 1.5 ps budget, with the largest at 2.89 ps (column 38). The worst tap INL and DNL
  were 0.46 and 0.21 LSB, and every code was 63. The spread has roughly doubled since the first run,
  mostly from the two single line diodes, whose ratio the trim must absorb part by part. The inl row
  is judged on the model with the same five seeds.

Line bias over mismatch
-----------------------

One diode sets each line
  Each line copies the current of its own diode in starve_mirror, and xmnstart and xmnstop are
  single W=0.42 L=0.25 devices (0.105 um2). A threshold error in one of them moves its whole line.
  The LSB is the difference of two line delays about six times larger than itself, so an error of
  one line reaches the LSB six-fold, while an error common to both lines reaches it only in
  proportion. In the fifteen model characterisations of the clean-clone sign-off run of commit
  94567da the LSB from the taps (mean start stage less mean stop stage, stages 3 to 63) read 32.8,
  20.3, 21.4, 20.0 and 27.0 ps at tt_027C_1v80 (sigma 5.5 ps against 23.8 ps without mismatch),
  34.3, 19.5, 20.1, 18.7 and 27.6 ps at ss_n20C_1v71 (sigma 6.8 ps) and 28.5, 18.9, 20.3, 19.1
  and 24.1 ps at ff_105C_1v89 (sigma 4.1 ps). The model bench now prints this LSB (lsb_ps) and the
  stop line from its input to its last tap (stop_line_ns), and three rows hold them on its five
  samples at each corner: line_lsb (16 to 35 ps in every sample), line_lsb_sigma (at most 1.5 ps)
  and stop_line (at most 9.0 ns, 0.5 ns inside a 9.5 ns stop high time). Without mismatch the stop
  line is already about 9.3 ns at ss_n20C_1v71 (t2 of 147.6 ps over 63 stages), so stop_line needs
  a faster stop line at that corner, not only a tighter one.

  benches/line_bias.sp (bench ``line_bias``) solves the bias chain's operating point and prints
  vbn_start, vbn_stop, iref, the bias power and the mean current of eight separate W=4 L=0.25
  replicas of the starving device on each line. With ``--samples`` it shows each line's spread in
  seconds, where the model bench needs minutes. A sample's draw changes whenever a device is added
  to the bias, so a sample number does not name the same die from one netlist to the next.

  The attempts below were made on the working tree of commit 11b6725 with ``signoff sim
  signoff/selkie_vernier.toml model --corner C --samples 5`` on the extracted array, each in its
  own run folder, samples listed in order:

  1. Spread of the present bias (line_bias, 10 samples at tt_027C_1v80): vbn_start sigma 37.6 mV,
     vbn_stop sigma 49.9 mV, line currents 12.3 % and 11.4 % sigma, iref 9.97 uA with a sigma of
     0.89 uA (9 %). iref moves both lines together and sets part of the LSB's spread.
  2. Beta multiplier matching (line_bias, 20 to 30 samples at tt_027C_1v80): PMOS units W=12 L=3
     (were W=4 L=1) gave an iref sigma of 0.60 uA, the NMOS mirror at W=6 L=6 alone 0.91 uA, both
     0.34 uA, and W=20 L=5 PMOS units with that mirror 0.226 uA (2.2 %), with the resistor at 240
     squares for 10.2 uA. bias_loop read -5.13 to -4.95 dB at the three corners.
  3. Other diode geometries (line_bias, no mismatch): every geometry other than the W=0.42 L=0.25
     unit let the line current fall 13-23 % at ss_n20C_1v71 against tt_027C_1v80, because the
     kit's narrow short bin shifts against the stages' W=4 L=0.25 bin in the way that cancels
     iref's fall at the slow corner. The diodes were therefore built of separate W=0.42 L=0.25
     units in series strings, which keep that shift.
  4. Strings of 12 units, 10 start and 8 stop strings, master copy W=2.6 L=4 at 3.75 uA, beta
     multiplier of attempt 2: at ss_n20C_1v71 the LSB read 22.20, 21.06, 19.06, 20.50 and
     22.93 ps (sigma 1.508 ps), the stop line 8.62 to 8.85 ns, INL at most 1.30 LSB and droop
     1.992 LSB. The sigma missed by 0.008 ps and the droop sat at its limit.
  5. Strings of 17, 14 start and 11 stop strings, W=20 L=5 beta multiplier and a 180 um2 lvt
     capacitor from vbn_start to vdd for the droop: at ss_n20C_1v71 the LSB read 22.64, 22.07,
     20.73, 21.46 and 23.01 ps (sigma 0.915 ps), the stop line 8.59 to 8.75 ns and droop 1.74 LSB,
     but the INL of sample 1 read 1.838 LSB against the inl row's 1.5.
  6. 7 start strings beside one long W=1.8 L=4 start device, whose current follows iref so that
     the start line slows and the LSB grows at the slow corner, and 11 stop strings:

     ============== =================================== ======= ============================ =========
     Corner         LSB per sample (ps)                 Sigma   Stop line per sample (ns)    INL max
     ============== =================================== ======= ============================ =========
     tt_027C_1v80   27.04, 25.25, 25.00, 24.83, 26.85   1.06    7.06 to 7.22                 0.922
     ss_n20C_1v71   32.47, 29.89, 29.23, 28.85, 32.20   1.69    8.60 to 8.77                 1.031
     ff_105C_1v89   20.87, 19.72, 19.82, 19.53, 20.89   0.657   6.23 to 6.36                 1.031
     ============== =================================== ======= ============================ =========

     The transfer bench at tt_027C_1v80 read 1.433 mW, an LSB of 27.85 ps and a tap INL of
     0.109 LSB, and the droop bench 1.204 LSB at ss_n20C_1v71. The startup bench failed: the
     larger beta multiplier still had no current 12 us after the ramp at tt_027C_1v80 and
     ss_n20C_1v71 (settle error 82.2 % and 100 %). A start-up injector four times wider did not
     help, and the stop cascode's headroom fell to 45.4 mV at ss_n20C_1v71.
  7. Attempt 6's diodes with 12 stop strings and the present beta multiplier: start-up settled
     (4.37 % at ss_n20C_1v71), but at ss_n20C_1v71 the LSB read 31.31, 25.79 and 20.09 ps in the
     first three samples, since iref's own spread moves only the start line, which follows it.
  8. 14 start strings, no long device, 12 stop strings, present beta multiplier: at ss_n20C_1v71
     the LSB read 20.54, 18.57, 14.50, 15.50 and 19.60 ps (sigma 2.62 ps), so line_lsb failed in
     samples 3 and 4, where iref runs high.

  None of attempts 1 to 8 was kept. The clean-clone sign-off run of commit eb7d2fb, whose mirror
  had gained the cascode resistor string and its capacitor, drew another die for each sample, and
  its sample 4 read an LSB of 10.04 ps at ss_n20C_1v71. Row line_lsb failed there, and so did the
  locked row inl (1.774 LSB), because the INL in LSB grows as the LSB shrinks. The single diodes
  left every draw exposed.

  9. Kept. The beta multiplier of attempt 2 (W=20 L=5 PMOS units, W=6 L=6 NMOS mirror) with its
     resistor at 195 squares (iref 10.07 uA at tt_027C_1v80, as before, with a sigma of 2.1 % over
     40 samples of the line_bias bench there), and each line diode built of parallel strings of
     16 separate W=0.42 L=0.25 units, 19 strings on the start line and 17 on the stop line
     (scripts/gen_line_diodes.py writes them). With seven W=20 L=5 gates (about 6 pF) on pgate,
     pgate ended the supply ramp 0.44 V above vdd at ss_n20C_1v71, and the old injector, which
     moved charge from pgate into ngate, passed only 1-2 uA while kick stayed high. The loop came
     up at 13.5-14.5 us, after the startup row's 12 us. The start-up device now pulls pgate itself
     down while kick is high. The planted start-up fault now also fails at ff_105C_1v89, where
     leakage no longer starts the larger loop. The K units' wells
     went from degen to vdd, because their large drains forward-biased into the wells from the zero
     start and the start-up transient stopped at ss_n20C_1v71. In the clean-clone sign-off run of
     commit 914708d the model bench's five samples read:

     ============== =================================== ======= ==================== =========
     Corner         LSB per sample (ps)                 Sigma   Stop line (ns)       INL max
     ============== =================================== ======= ==================== =========
     tt_027C_1v80   23.69, 24.24, 22.65, 23.16, 23.70   0.61    7.49 to 7.68         0.739
     ss_n20C_1v71   22.50, 22.80, 21.50, 21.68, 22.67   0.60    9.11 to 9.35         0.934
     ff_105C_1v89   22.74, 23.07, 22.03, 22.11, 22.49   0.43    6.52 to 6.68         0.793
     ============== =================================== ======= ==================== =========

     Rows line_lsb, line_lsb_sigma, inl and inl_budget are met at every corner. The same run gave
     1.486 mW at tt_027C_1v80, droop shifts of 0.586, 0.449 and 0.691 LSB, start-up within
     0.0024 % and the planted start-up fault still caught. The 576 unit devices add about a quarter
     to the macro's device count, and with it to every whole-macro run's time.

  The stop line still reads 9.11 to 9.35 ns at ss_n20C_1v71, 9.29 ns without mismatch, so row
  stop_line stands in signoff/pending. The unit strings took its spread from about 0.3 ns to
  0.1 ns, but its mean needs a faster stop line at the slow corner. The attempts that met it
  (4 to 6, 8.6 to 8.9 ns) raised the stop current at ss. About a quarter more stop current at ss
  would be needed, and the same current then puts the stop cascode xmcstop out of saturation at
  the hot crossings (-117 and -51 mV with 12 stop strings at ff, 105 C, 1.71 V and ss, 105 C,
  1.89 V). A stop leg without its cascode kept at least 93 mV at every point and gave an 8.80 ns
  stop line at ss in the array bench, but it changes the mirror that the startup bench's
  headroom walk names, and it was not taken.

Arbiter offset over mismatch
----------------------------

The arbiters' offsets spread with a sigma of 3.6 to 4.3 ps at ss_n20C_1v71, which sets most of the
model's INL and DNL with mismatch, and their mean threshold of 23 to 53 ps puts the transfer's line
1.1 to 2.5 LSB low at zero interval (row offset). The offset is a race between n1, which d pulls
down through the data NMOS, and n2, which the clock footer empties. A resize was tried on a working
tree of its own, on the single-diode line bias of commit 7f4f5ef, and is not yet in the macro:

=========== ======================= =====================
Device      Macro (W/L, um)         Resized (W/L, um)
=========== ======================= =====================
xmndata     0.42/0.8                0.8/0.7
xmpclock2   0.84/0.15               0.42/0.15
xmneval     2/0.15                  1.5/0.15
xmnclock2   0.84/0.15               1.2/0.35
xmpout      0.84/0.15               0.42/0.15
xmnclock3   0.42/0.15               0.42/0.3
xmnout      0.6/0.15                0.8/0.4
tap loads   dummy clock and data    one PMOS of 1/0.15 on the start tap
=========== ======================= =====================

The data NMOS and the clock footer are both long, so that the two sides of the race keep pace over
the corners, and the devices whose mismatch moves the race have the area. The dummy loads on both
taps gave way to one PMOS on the start tap that balances the footer's load on the stop tap. The
model bench there printed the offsets' mean and sigma, and the working tree gave:

- offset sigma 0.86 to 0.92, 1.08 to 1.23 and 0.81 to 0.94 ps over five samples at tt_027C_1v80,
  ss_n20C_1v71 and ff_105C_1v89, against 1.5 ps;
- offset mean -0.5 to +0.2, -2.7 to -2.4 and +5.7 to +7.5 ps, and the transfer's offset_lsb
  +0.078, +0.429 and -0.338 LSB, so row offset is met at every corner;
- 1.471 mW at tt_027C_1v80 against 1.486 mW in the macro, and a stop line 0.2 ns faster at
  ss_n20C_1v71 without mismatch;
- the array's configuration passed DRC, LVS, extraction, its row and its fault on the redrawn
  array.

Its INL and DNL there still carry the single diodes' LSB spread (sample 4 at ss read an LSB of
10.7 ps), so they cannot be judged until the resize runs on the unit-string line bias. That run,
the redrawn layout and the model's new figures go in together.

Bias coupling under a supply droop
----------------------------------

Where the shift came from
  The droop row read 0.764, 1.611 and 0.986 LSB at tt_027C_1v80, ss_n20C_1v71 and ff_105C_1v89 on
  the tree of commit b7ed432 (``signoff sim signoff/selkie_vernier.toml droop --corner C``, the
  figures of the clean-clone run of commit f51726e), each from the droop that lands before the start
  edge. For these runs the deck also wrote vdd, vbn_start and vbn_stop to a raw file. The taps that
  it prints give each line's mean stage delay over stages 8 to 56:

  ============== ================= ================= ==================== ===============
  Corner         t1 quiet, droop   t2 quiet, droop   vbn_start, vbn_stop  Shift before,
                 (ps)              (ps)              fall (mV)            between (LSB)
  ============== ================= ================= ==================== ===============
  tt_027C_1v80   141.24, 148.71    117.75, 125.71    5.9, 9.1             +0.764, -0.218
  ss_n20C_1v71   155.64, 165.41    132.34, 143.26    3.1, 6.5             +1.611, +0.740
  ff_105C_1v89   122.73, 127.36    101.38, 106.69    7.8, 15.7            +0.986, -0.085
  ============== ================= ================= ==================== ===============

  - Both stages slow under the droop, and the stop stage slows by more picoseconds than the start
    stage, so the LSB shrinks and the code rises. Even with its bias lowered by 6.5 mV against
    3.1 mV on the start line, the stop stage lost 10.9 ps at ss_n20C_1v71 against 9.8 ps. We did
    not split the stage delay into its parts.
  - The decoupling split was sized for falls of about 8 and 20 mV, but vbn fell by 3.1 and 6.5 mV
    at ss_n20C_1v71. The capacitors to vdd are pfet_01v8_lvt devices with the bias line on the
    gate, and vdd - vbn is only 0.5 to 0.7 V. A small AC deck on the kit's models held one W=10
    L=10 device's source, drain and well at 1.8 V. It gave 0.24 pF with the gate at 1.15 V
    (vbn_start) and 0.20 pF at 1.30 V (vbn_stop) at ss_n20C_1v71, 0.52 and 0.31 pF at
    tt_027C_1v80, and 0.71 and 0.63 pF at ff_105C_1v89. The NMOS capacitors to vss gave 0.74 to
    0.80 pF. The coupling thus changed by
    about 2.5 times over the corners and nearly vanished at the slow corner, and the droop itself
    lowers the PMOS capacitance further.
  - A lower vbn_stop slows the stop line and raises the code, so the stop line's share to vdd
    worked against the correction.
  - A droop between the edges reads 0.9 to 1.1 LSB lower than one before the start edge at every
    corner. With the same bias fall, the start line's stages 1 to 56 took 629 ps more than quiet in
    that case and 539 ps more in the case before the start edge (ss_n20C_1v71). The start line is
    released before that droop and the stop line into it. A copy of the deck of attempt 1 below
    that saved column 40's starved nodes showed why. The release kicks each x about 120 mV above
    vdd, where it floats until its stage fires. One nanosecond after the start edge, the start
    stage's x sat 158 mV above the drooped vdd in the case between the edges and 121 mV in the
    case before. Two nanoseconds after it, the stop stage's x sat 118 mV above vdd in both. The
    start line's unfired stages keep part of the full supply's level and have more swing to lose.
    This gap belongs to the stage and only sets where the coupling must centre the two cases.

  Copies of the decks that ``signoff sim`` wrote on that tree were then run with ``ngspice -b``,
  each in a folder of its own, with the ten PMOS capacitors to vdd replaced by ideal capacitors and
  without the catch-up case:

  ============== ================ ============= ============= ============
  Corner         Ideal capacitor  Fall (mV),    Shift before  Shift
                 to vdd           start, stop   (LSB)         between
  ============== ================ ============= ============= ============
  ss_n20C_1v71   3.3 pF, start    9.2, 1.8      -1.397        -1.974
  ss_n20C_1v71   1.2 pF, start    4.0, 1.8      +0.479        -0.349
  tt_027C_1v80   1.2 pF, start    4.0, 1.9      +0.366        -0.543
  ============== ================ ============= ============= ============

  At ss_n20C_1v71 each mV of vbn_start fall moved the shift by about -0.34 LSB (0.25 ps a start
  stage) and each mV of vbn_stop fall by about +0.19 LSB (0.14 ps a stop stage). A fall of about
  4 mV on the start line alone, the same at every corner, centres the two cases.

Attempts
  Each attempt was run with ``signoff sim signoff/selkie_vernier.toml droop --corner C`` at the
  three corners and ``signoff sim signoff/vernier_array.toml array --corner ss_n20C_1v71``, on the
  extracted array, each in its own run folder. From commit 6a91635 the droop deck prints vbn_start
  and vbn_stop at each start edge. On the tree of commit b7ed432 the array bench read an
  LSB of 23.68 ps, a tap INL of 0.176 LSB and sags of 8.8 and 17.5 mV on vbn_start and vbn_stop at
  ss_n20C_1v71.

  1. Capacitors to vdd of a fixed value (commit 5461682). The four lvt PMOS capacitors on vbn_start
     gave way to five MiM squares (sky130_fd_pr__cap_mim_m3_1, W=L=10.3 um, about 1.1 pF at
     tt_027C_1v80, 1.24 pF at ss_n20C_1v71 and 0.95 pF at ff_105C_1v89) on a met3 plate over the
     east end of the start line's capacitor row, clear of the probe-strap fault's met4. Their met4
     top plate drops onto the start row's outer vdd strap. The six PMOS capacitors on vbn_stop
     became six more NMOS capacitors to vss (28 in all). The extraction found the five MiM devices
     from vdd to vbn_start, and the kit's KLayout deck found no violation. The droop row read
     0.512, 0.400 and 0.541 LSB at tt_027C_1v80, ss_n20C_1v71 and ff_105C_1v89, with vbn_start
     falling 3.6, 4.0 and 3.2 mV before the start edge. The array's LSB rose to 23.98 ps at
     ss_n20C_1v71 (tap INL 0.100 LSB, stop sag 15.0 mV), because the stop line now had more
     capacitance than before and sagged less along a conversion. The startup bench read 0.520 %
     and 109.9 mV of headroom at ss_n20C_1v71, against 0.51 % and 109.9 mV.
  2. Stop capacitance restored (commit f51af87). 24 NMOS capacitors on vbn_stop, about the 18.1
     and 18.9 pF that 22 NMOS and 6 lvt PMOS capacitors gave at ss_n20C_1v71 and tt_027C_1v80.
     The droop figures below barely moved from attempt 1, and the array bench at ss_n20C_1v71 read
     an LSB of 23.86 ps, a tap INL of 0.159 LSB and sags of 8.7 and 17.3 mV. The stop line's sag
     is back near its old value. The 0.18 ps left against commit b7ed432 comes with vbn_stop at the
     measured launch 1.5 mV above its old value, after the same discarded conversion and with the
     same operating point. It was not traced further. The startup bench read 0.0031, 0.518 and
     0.0030 % of settling error and 145.7, 109.9 and 82.4 mV of headroom at tt_027C_1v80,
     ss_n20C_1v71 and ff_105C_1v89, against 0.0023, 0.51 and 0.0013 % and the same headroom in
     the clean-clone run of commit f51726e.

  ============== ================ ================= ================= ========================
  Corner         Droop row (LSB), Before, between,  vbn_start fall    Quiet t1, t2 over
                 b7ed432 and 2    catch-up (LSB)    before (mV)       stages 8-56 (ps)
  ============== ================ ================= ================= ========================
  tt_027C_1v80   0.764, 0.510     +0.399, -0.510,   3.6               141.28, 117.76
                                  +0.165
  ss_n20C_1v71   1.611, 0.403     +0.403, -0.398,   4.0               155.64, 132.20
                                  +0.188
  ff_105C_1v89   0.986, 0.546     +0.541, -0.546,   3.2               122.80, 101.45
                                  +0.100
  ============== ================ ================= ================= ========================

  On the tree of commit f51af87, ``signoff run signoff/vernier_array.toml -j 1`` ended SIGNOFF
  PASS: DRC with the kit's KLayout deck and Magic's rules, LVS with the five MiM devices,
  extraction, the planted bias fault caught by LVS, and an array LSB of 24.03, 23.86 and 21.69 ps
  at tt_027C_1v80, ss_n20C_1v71 and ff_105C_1v89, against 24.01, 23.68 and 21.69 ps in the
  clean-clone run of commit f51726e. The array drew 1.416 mW at tt_027C_1v80, as before. The cell
  shrank from 32,148 to 29,565 um2, because the start line's capacitor row lost four devices.
  Commits e2d9802 and 441a691 change comments and the layout script's wording only and draw the
  same shapes. The transfer bench was not rerun.

  Attempt 2 is kept. With the cascode taps of "Cascode headroom at the crossings" below merged in
  (commit 1d9dde1), the droop bench read 0.647, 0.460 and 0.602 LSB at tt_027C_1v80, ss_n20C_1v71
  and ff_105C_1v89 (``signoff sim signoff/selkie_vernier.toml droop --corner C -j 1``), within row
  droop_budget's 1.0 LSB at every corner.

Supply that stays low
---------------------

Code shift after a lasting droop
  The droop bench holds each droop for about 11 ns and releases it before the next launch, so the
  bias never settles on the low supply. A new bench, droop_lasting, starts its drooped run from an
  operating point 90 mV below the supply (1.80 to 1.71 V, or 1.89 to 1.80 V at 1.89 V), converts
  at 0.8 ns in the first operating conversion on that supply and recovers with a 1 ns edge from
  the launch edge of the next. Both are judged against the same conversion on the steady supply,
  at the three corners and at the ten other crossings of supply (1.71 and 1.89 V) and temperature
  (-20 and 105 C) with each process. On the circuits of commit 4703aec it read +2.456 LSB on the
  settled supply and +2.285 LSB across the recovery edge at ss_n20C_1v71 and 105 C
  (``signoff sim signoff/selkie_vernier.toml droop_lasting --corner ss_n20C_1v71 --at temp=105``).
  The MiM capacitors from vdd to vbn_start correct a fast edge only, and the line diodes restore
  vbn_start within a few hundred nanoseconds, so a droop that lasts carries the whole static loss
  of LSB into every conversion.

  The static part was measured with the array bench on the extracted array, its bias and mirror
  at 1.71, 1.80 and 1.89 V (``signoff sim ... array --corner C --at vdd=1.71,1.80,1.89 --at
  temp=-20,105``). The shift is the move of the point where the skew of the steady supply's code
  37 is met, from the taps of the two runs, with the arbiters' threshold held:

  =========== ================= =================== =================
  Process,    Shift 1.80 to     Shift 1.89 to       Shift 1.80 to
  temperature 1.71 V (LSB),     1.80 V (LSB),       1.71 V, 1.89 to
              commit 4703aec    commit 4703aec      1.80 V, attempt 1
  =========== ================= =================== =================
  tt, -20 C   +1.04             +0.67               -0.40, -0.79
  tt, 105 C   +1.49             +1.06               +0.10, +0.09
  ss, -20 C   +1.68             +1.05               -0.34, -0.23
  ss, 105 C   +2.35             +1.81               +0.98, +0.44
  ff, -20 C   +0.99             +0.38               -0.71, -0.85
  ff, 105 C   +1.16             +0.99               +0.15, -0.21
  =========== ================= =================== =================

  A small DC deck on the kit's models gave the start diode 6.0 and 7.4 kOhm at ss at -20 and 105 C
  and 5.4 and 6.6 kOhm at tt. A resistor R from vdd to vbn_start then lowers vbn_start by the
  supply step times the diode's resistance over R, and holds it at DC. Its current replaces mirror
  units one for one, so the line current and the supply power stay.

  1. 900 squares of res_generic_nd (W=0.5 L=450) and 41 start units, on a working tree: the table
     above. droop_lasting read 0.911 LSB at ss_n20C_1v71 and 105 C (settled supply +0.911,
     recovery edge +0.582). The array's LSB at tt_027C_1v80 rose from 24.74 to 25.15 ps.
  2. 900 squares and 42 start units: droop_lasting at all thirteen points read at most 1.089 LSB
     (ss, 105 C, 1.71 V, settled supply), then 0.921 (ss, 105 C, 1.89 V), 0.907 (ss, -20 C,
     1.89 V) and 0.891 (tt, 105 C, 1.89 V), those three across the recovery edge.
  3. 800 squares (W=0.5 L=400) and 41 start units, kept. droop_lasting at the thirteen points
     (``signoff sim -j 4 signoff/selkie_vernier.toml droop_lasting``), on the working tree of
     this change:

  ==================== ============= ============= =========
  Point                Settled       Recovery      Row
                       (LSB)         (LSB)         (LSB)
  ==================== ============= ============= =========
  tt_027C_1v80         -0.710        -0.191        0.710
  ss_n20C_1v71         -0.140        +0.527        0.527
  ff_105C_1v89         -0.141        +0.622        0.622
  tt, -20 C, 1.71 V    -0.612        +0.661        0.661
  tt, -20 C, 1.89 V    -0.544        +0.700        0.700
  tt, 105 C, 1.71 V    -0.166        +0.128        0.166
  tt, 105 C, 1.89 V    -0.002        +0.617        0.617
  ss, -20 C, 1.89 V    -0.713        +0.623        0.713
  ss, 105 C, 1.71 V    +0.875        +0.599        0.875
  ss, 105 C, 1.89 V    +0.302        +0.678        0.678
  ff, -20 C, 1.71 V    -0.667        +0.316        0.667
  ff, -20 C, 1.89 V    -0.817        +0.473        0.817
  ff, 105 C, 1.71 V    -0.149        +0.381        0.381
  ==================== ============= ============= =========

  The correction is the supply step over R times I_start, and I_start of the constant-gm bias
  grows as the mobility falls, so it is weakest where the loss is largest, at the slow process
  when hot, and strongest at the fast process when cold. Across the recovery edge the codes read
  0.3 to 1.3 LSB higher than on the settled supply at every point but ss at 105 C and 1.71 V: the
  stages' precharged nodes still sit at the low supply's level while the restoring inverters
  switch at the new one, the effect that parts the droop bench's cases before and between the
  edges. The resistor does not touch the stop line, so the droop bench still read 0.442, -0.448
  and -0.045 LSB at ss_n20C_1v71 before, between and at catch-up, and the startup bench 76.8, 63.5
  and 68.2 mV of headroom at the three corners, as before.

  The clean-clone run of commit 14dd28c printed the same thirteen figures. It also read the droop
  bench at 0.681, 0.448 and 0.680 LSB, an LSB of 24.03, 22.52 and 23.93 ps (24.88, 23.94 and 23.67
  ps on commit 914708d) and 1.488 mW at tt_027C_1v80 (1.486 mW). The stretch row lsb_tempco fell
  from 16.7 % to 2.4 %. The resistor carries about a quarter less at 105 C than at -20 C (its
  temperature coefficient and a higher vbn_start), which slows the start line when hot, where the
  LSB fell before. The transition error fell from 0.388 to 0.152 LSB; that change was not traced.

INL budget missed on a new mismatch draw
  The same run read the model's INL with mismatch at 1.101 and 1.219 LSB in samples 1 and 2 at
  ss_n20C_1v71, against 0.934 LSB at worst on commit 914708d and the 1.0 LSB of row inl_budget.
  The start leg lost eight mirror units, and every device after them in the netlist, the whole
  array among them, took a new mismatch draw for each seed, as with the mirror's added devices of
  commit eb7d2fb. The line LSB's sigma went from 0.60 to 0.96 ps at ss_n20C_1v71 with it. In
  sample 2 the arbiters' offsets spread over 27.6 to 49.8 ps, about one LSB, and its DNL reached
  1.031 LSB. The arbiter resize of "Arbiter offset over mismatch" targets exactly this spread but
  is not in the macro, so inl_budget stands in signoff/pending. Keeping 49 narrower start units
  would have kept the old draw. It was not done, because it chooses the samples rather than the
  circuit.

Recovery edge while the lines run
  The droop_lasting bench recovers at the launch edge, before the stop edge enters. A new bench,
  droop_recovery, converts continuously at 0.83 ns from an operating point 90 mV low and recovers
  with a 1 ns edge 1, 2 or 3 ns after the launch edge of the sixth conversion, while both lines run,
  against the same conversion on the steady supply. On the circuits of commit 9663cb8 at a 10 ps
  maximum step (``signoff sim signoff/selkie_vernier.toml droop_recovery --corner C``):

  ============== ============ ============ ============
  Corner         +1 ns (LSB)  +2 ns (LSB)  +3 ns (LSB)
  ============== ============ ============ ============
  tt_027C_1v80   -1.675       -1.519       -1.153
  ss_n20C_1v71   -2.088       -1.927       -1.533
  ff_105C_1v89   -0.941       -0.890       -0.579
  ============== ============ ============ ============

  The same bench at a 5 ps step (droop_recovery_fine, the deck of commit 5b3fa0e) read:

  ============== ============ ============ ============
  Corner         +1 ns (LSB)  +2 ns (LSB)  +3 ns (LSB)
  ============== ============ ============ ============
  tt_027C_1v80   -1.689       -1.513       -1.147
  ss_n20C_1v71   -2.105       -1.932       -1.528
  ff_105C_1v89   -0.950       -0.856       -0.576
  ============== ============ ============ ============

  The two steps differ by at most 0.034 LSB, so the miss at ss is not the step's error. The row
  stands in signoff/pending. Measured in the first operating conversion in place of the sixth, the
  drooped runs at ss read 0.16 to 0.17 LSB less (-1.914 and -1.765 LSB at +1 and +2 ns).

  The taps of a run at ss with the edge 2 ns after the launch of the first operating conversion show
  the cause. On the settled low supply the start stage is 7.4 % and the stop stage 8.6 % slower than
  on the steady supply, which keeps the LSB (the supply resistor sets that balance). After the edge
  both run within 1 % of the steady supply's stages. The start line turns the interval into a lead
  of stages at the speed it has while the stop edge enters, and both lines close that lead at the
  speed they have after the edge. The crossing therefore comes early by about the interval times the
  start line's slowdown, 0.83 ns times 7 %, or 2.5 LSB, for an edge just after the stop edge enters,
  and the error falls to the settled supply's figure as the edge moves toward the catch-up, about
  5.5 ns after the launch at ss. A short droop from the steady supply builds the lead at the steady
  speed and slows both lines alike after it, which changes nothing, so the droop bench never showed
  it. Holding the LSB on a settled low supply and holding the speed across a recovery cannot both
  come from shaping the two lines' shares. Only line speeds that move less with a settled supply
  serve both.

  The stage bench (fixed bias, the stages at vdd plus and minus 45 mV) gave the stage's own part:
  the start stage 6.7 % and the stop stage 8.5 % slower for 90 mV less at ss_n20C_1v71, 4.0 and 5.6
  % at tt_027C_1v80 and 2.3 and 3.6 % at ff_105C_1v89. A twice wider switch and enable moved it by
  less than 0.3 %, and a longer starving device raised it to 8.1 and 10.1 % (W=8 L=0.5) and 9.1 and
  11.4 % (W=16 L=1). Three attempts followed, each on a working tree of its own:

  1. Restoring PMOS W=7 in place of 3.5, the array drawn from it. The stage bench read 4.7 and 6.6 %
     at ss. On the extracted macro, with the edge 1 ns after the launch in the first operating
     conversion at ss (-1.914 LSB before), the shift read -1.343 LSB, but the LSB grew from 22.2 to
     30.7 ps, so the error in time fell only from 43 to 41 ps. Not kept.
  2. A supply compensation in the mirror: a resistor of 5,600 squares from vdd into an NMOS diode,
     whose copy a PMOS mirror turns into a current into pgate, so that the master carries less as
     vdd rises. xmnmaster was widened to W=2.6 to keep the line currents. A DC deck with the
     line_bias bench's replica starving devices read the stop line's current 2.2, 1.9 and 1.6 %
     higher for 90 mV less at ss, tt and ff than before, and the nominal currents 1.9, 1.6 and 1.1 %
     (start) and 2.4, 1.9 and 1.3 % (stop) lower. droop_recovery at ss read -1.697 LSB at +1 ns,
     inside the row, but droop_lasting at ss, 105 C and 1.71 V rose from 0.875 to 1.529 LSB, because
     a common gain speeds the start line by more picoseconds than the stop line and so moves the
     settled supply's LSB. It read 0.628 LSB at ff, -20 C and 1.71 V (0.667 before) and 1.082 LSB at
     tt, -20 C and 1.80 V, there on the edge at the launch, and the transfer bench read 1.492 mW at
     tt_027C_1v80 (1.488 before). The other ten droop_lasting points, the 5 ps step and the mismatch
     rows, whose samples every added device redraws, were not run on it, so it is not merged.
  3. Attempt 2 with the supply resistor at 680 squares and 40 start units, to restore that balance.
     droop_lasting read 1.269 LSB at ss, 105 C and 1.71 V and 0.752 LSB at tt, -20 C and 1.71 V
     (0.661 before), but droop_recovery at ss read -2.141 LSB at +1 ns, since the resistor gives the
     start line back its supply slope. Not kept.

  Attempt 2 comes nearest. A compensation that speeds the stop line about t1/t2 times as much as the
  start line on a low supply would also keep droop_lasting's margin. Its resistor branch and copies
  draw more current, and row power has about 8 uW left after attempt 2, so it needs power taken
  elsewhere first. That was not run.

Cascode headroom at the crossings
---------------------------------

Stop cascode in triode when hot
  On the tree of commit b7ed432 the startup bench still printed the figures of the crossings run
  above: -49.0 mV for xmirror.xmcstop at fast_low and 33.3 mV at slow_hot. An operating-point deck
  with the bench's kit files and ngspice settings, holding the bias chain, the mirror at the typical
  trim code and one replica starving device on each line, gave the line_bias bench's currents to the
  printed digits. At fast_low it split the 400 mV between vdd and vbn_stop into 322 mV across the
  stop unit xmpstop1, which needs 136 mV, and 78 mV across the cascode, which needs 126 mV. The leg
  has room for both, but the cascode gate sits too low for it.

  The stop unit's drain lies below vdd by the VSG of the cascode bias diode less that of the
  cascode, and that difference grows when hot (0.32 V at fast_low, 0.21 V at ss_n20C_1v71). The
  small stop diode raises vbn_stop when hot at the same time (1.31 V at fast_low, 1.19 V at
  fast_cold). At ss_n20C_1v71 the stop unit itself had only 110 mV, so the stop cascode's gate may
  rise by about 60 mV there and must rise by more than 50 mV at fast_low. The levers, weighed in the
  same deck:

  - A narrower stop cascode raises its VSG but leaves weak inversion, so its VDS,sat rises almost as
    fast. W=120 and W=60 (from 340) gave -34 and -25 mV at fast_low and cut the stop current by
    0.5-1.0 % and 1.2-3.0 % over the seven points.
  - Without the stop cascode the stop unit keeps at least 262 mV, but its drain sits 0.03-0.32 V
    from the master unit's, and the stop current rose by 0.45 % at fast_low to 1.65 % at slow_high
    (1.09 % at tt_027C_1v80). One unit fewer would centre it and leave a spread of 1.2 points over
    the crossings in the stop line.
  - A wider stop diode of separate W=0.42 L=0.25 units keeps vbn_stop only with its current: a
    second unit at about 70 uA adds about 130 uW at tt_027C_1v80 to a macro that draws 1.487 mW.
    At the same current it lowers vbn_stop and slows the stop line, which already misses stop_line.
  - A cascode gate above the bias diode's gate by a drop that grows when hot fits both ends. A
    resistor between the diode's drain and its gate gives that drop without added current, since
    the cascode bias current is a copy of iref, which rises when hot. A resistor of the beta
    multiplier's kind (res_generic_nd) makes the drop independent of the resistor corner.

  The attempts below are ``signoff sim signoff/selkie_vernier.toml BENCH -j 1`` runs, each in its
  own folder and each from a checkout of its commit, at the three corners and at the four crossings
  with the Makefile's --at options. The model bench ran at ss_n20C_1v71 with ``--samples 0``.

  1. Commit b2b1a83: the diode's gate at the foot of two res_generic_nd resistors (W=0.5, 300 and
     120 squares), the start, stop and trim cascodes at the tap between them and the master cascode
     at the top, so that the master unit's drain sits about as low as the output units'. The least
     headroom read 90.6 mV at tt_027C_1v80 (xmpmaster1), 64.4 mV at ss_n20C_1v71 (xmpstop1),
     88.2 mV at ff_105C_1v89 (xmpcascode), 81.9 mV at slow_hot, 98.2 mV at fast_cold, 31.2 mV at
     fast_low (xmcstop) and 69.5 mV at slow_high. Over the seven points of the operating-point deck
     the start line's replica current rose by 0.16-0.41 % and the stop line's by 0.04-0.37 %, as in
     line_bias at the three corners. The model bench read an LSB of 23.564 ps and a stop line of
     9.3758 ns, against 23.788 ps and 9.3688 ns on commit b7ed432. Not kept, because the stop line
     grew by 7 ps. The runs at ff_105C_1v89 and at the four crossings were made on the working tree
     before the commit, with the same netlist.
  2. Commit 5cc47f9: a third tap, the stop cascode 300 squares above the diode's gate, the start and
     trim cascodes 40 squares higher and the master cascode 145 squares higher still (0.13 V over
     the string at tt_027C_1v80). The start tap takes back the start line's lead over the stop line.
     Every headroom and start-up figure held (table below), and the model bench read 23.738 ps and
     9.3597 ns. The droop bench at ss_n20C_1v71, however, read 1.752 LSB against 1.611 LSB on commit
     b7ed432. In a transient of the bias alone with the array's line decoupling and a 90 mV, 1 ns
     droop, the stop replica's current fell 5.27 % 10 ns after the edge against 5.05 %: behind the
     string the cascode gates lag the supply. Ideal capacitors of 5 pF to vdd on the stop tap alone
     brought it to 5.06 %, on the master tap or the diode's gate only to 5.20 and 5.19 %. Not kept.
  3. Commit a098318: attempt 2 with an lvt MOS capacitor (W=80 L=10, about 3.7 pF at
     ss_n20C_1v71) from the stop tap to vdd, which in the same transient brought the stop replica's
     fall to 5.07 % at ss_n20C_1v71, and to 4.52 % and 3.92 % at tt_027C_1v80 and ff_105C_1v89
     against 4.55 % and 3.98 % on commit b7ed432. The droop bench read 1.721 LSB at ss_n20C_1v71,
     0.654 LSB at tt_027C_1v80 and 0.957 LSB at ff_105C_1v89. Kept.

  The figures of the kept attempt against the tree of commit b7ed432 (least headroom with its device,
  start-up settle error, bias power from the startup bench, replica currents from line_bias):

  ====================================== ========================= =========================
  Figure                                 Commit b7ed432            Commit a098318
  ====================================== ========================= =========================
  headroom tt_027C_1v80 (mV)             145.8, xmcstop            76.5, xmpmaster1
  headroom ss_n20C_1v71 (mV)             110.0, xmpstop1           64.6, xmpstop1
  headroom ff_105C_1v89 (mV)             82.4, xmcstop             62.7, xmpcascode
  headroom slow_hot (mV)                 33.3, xmcstop             66.0, xmpmaster1
  headroom slow_high (mV)                119.6, xmpstop1           60.3, xmpmaster2
  headroom fast_low (mV)                 -49.0, xmcstop            28.6, xmcstop
  headroom fast_cold (mV)                158.5, xmpstop1           85.9, xmpmaster1
  settle, largest of the seven (%)       0.512 (ss_n20C_1v71)      0.475 (ss_n20C_1v71)
  bias power tt_027C_1v80 (uW)           275.4                     276.4
  start / stop replica, tt (uA)          400.57 / 646.99           402.87 / 651.09
  start / stop replica, ss (uA)          389.71 / 612.34           390.75 / 614.36
  start / stop replica, ff (uA)          422.57 / 687.02           425.25 / 691.96
  bias_loop, ss_n20C_1v71 (dB)           -5.645                    -5.645
  model lsb_ps, ss_n20C_1v71             23.788                    23.802
  model stop_line_ns, ss_n20C_1v71       9.3688                    9.3558
  droop tt / ss / ff (LSB)               0.764 / 1.611 / 0.986     0.654 / 1.721 / 0.957
  planted start-up fault, tt (%)         100                       100
  ====================================== ========================= =========================

  - Every device of the startup bench now holds 50 mV at the three slow points and at
    tt_027C_1v80 and stays in saturation at the fast points, so case crossing_headroom can leave
    signoff/pending. The margins are now nearly even across the units and the stop cascode, with
    the least at fast_low (28.6 mV against 0) and at slow_high (60.3 mV against 50).
  - Both line currents run 0.27-0.72 % above their former values at every point, the stop line's a
    little more than the start line's, so the stop line is 13 ps shorter and the LSB moves by 0.06 %
    at ss_n20C_1v71. The bias draws 1.1 uW more at tt_027C_1v80, about 0.07 % of the macro.
  - The droop shift fell by 0.11 LSB at tt_027C_1v80 and by 0.03 LSB at ff_105C_1v89 but rose by
    0.11 LSB at ss_n20C_1v71, still under the row's 2 LSB. Part of the rise comes from the mid-scale
    code, which moved from 31 to 32 with the same interval, so the shift is read one stage further
    along the lines. The rest was not traced, and the transient of the bias alone no longer shows it.
  - A second copy of the run list shared the folders of attempt 3's first runs. The startup runs at
    tt_027C_1v80, ss_n20C_1v71, ff_105C_1v89 and fast_low, stability, line_bias and the droop bench
    at ss_n20C_1v71 were repeated alone and printed the same figures.

Model
-----

Arbiter deck too slow
  The first arbiter deck searched the 63 offsets with alterparam and reset, and every run repeated
  the gmin stepping and the parse, 44 s a run and 7.5 minutes in all. It now writes the settled
  state once and alters the clock sources between runs that start from it (uic), about 7 s a run.

Offset outside the search
  With the planted probe strap on column 2, arbiter 2's offset moved beyond the first search range
  of +-60 ps and the bench stopped with an error, which is no catch. The search now spans +-160 ps,
  and an offset beyond it is taken at the bound with a printed note.

Records read as node names
  Log records named like the node done were picked up from the operating-point table. They now have
  names of their own.

Looser time step
  tran 50p with trtol=1 was no faster and moved the column LSBs by 0.83 ps rms, so the decks keep
  20 ps. A 200 ps step limit in the transfer deck (tran 20p 265n 0 200p) at tt_027C_1v80 took 32
  minutes against 41 with the 20 ps limit, both with the wider arbiters and sharing the machine,
  but it moved the LSB from 23.93 to 23.75 ps and the tap INL from 0.19 to 0.31 LSB, so the
  transfer deck keeps the 20 ps limit too.

Model sweep slow
  The model summed the start delays again at every arbiter decision, and a sweep took about 50 s.
  It now keeps the running sums, computed once after the parameter file is read.

INL with mismatch over its limit at the slow corner
  In the clean-clone sign-off run of commit 8da51a0 the model's INL with mismatch read 0.79 to
  1.05 LSB over the five samples at tt_027C_1v80, but 1.62, 2.74, 1.99, 0.91 and 1.98 LSB at
  ss_n20C_1v71, against 1.5. A first run of commit da62da5, stopped after its first sample at ss,
  had shown the same 1.62 LSB. This was the first recorded attempt at the inl row, which then stood
  in signoff/pending. At the cold, slow corner the same Vth mismatch is a larger share of each
  device's overdrive. The levers are the arbiters' offset spread (sigma about 6 ps at tt, from the
  minimum-size data devices of the TSPC input stage) and the column LSB spread (1.6 ps rms at tt),
  each to be brought under the plan's 1.5 ps at each corner's LSB.

Stop line held up by negative offsets
  The model's stop line waited at every arbiter with a negative offset until that arbiter had
  decided, so each such offset delayed every later stop tap. At ss_n20C_1v71 the offsets centre
  near zero and about half of them are negative, which shrank the model's full scale (sample 2
  gave 1.097 ns against 1.236 ns from its own stage delays) and bent its transfer curve. The
  arbiter now reads its start tap ahead of its stop tap by the offset, and the stop line keeps its
  own timing. The release that decides that read lies a whole start tap delay back, so it is known
  by then. Rerun on the parameter files of the clean-clone run of commit 8da51a0, the INLs at
  ss_n20C_1v71 became 1.219, 1.067, 1.558, 0.866 and 1.186 LSB, and those at tt_027C_1v80 and
  ff_105C_1v89 moved by at most 0.03 LSB. Sample 3 at the slow corner still missed the row.

Wider arbiter devices
  With the model corrected, sample 3 at ss_n20C_1v71 still read 1.558 LSB. There the arbiters'
  offsets spread by 6.6 to 9.6 ps sigma over the five samples, and alone they gave 0.89 to 1.24 LSB
  of INL. Three wider arbiters were drawn, each clean in DRC and LVS with its dummy loads resized
  to match, and run with ``signoff sim`` at ss_n20C_1v71 with five samples and at tt_027C_1v80
  for the transfer bench:

  - Every input and precharge device at twice its width gave an offset sigma of 3.3 to 3.8 ps and
    INLs of 0.62 to 1.13 LSB (the fifth sample was ended by the kernel for lack of memory), but
    1.553 mW against the power row's 1.5 mW, and the heavier stop taps took 0.6 ns off the
    stop-line margin at tt.
  - The same with the data NMOS at its old size gave INLs of 0.63 to 1.02 LSB, but 1.506 mW.
  - Only the precharge stage (xmpclock2, xmneval and xmnclock2) at twice its width gave an offset
    sigma of 3.6 to 4.3 ps, INLs of 0.78, 1.41, 0.98, 1.06 and 0.78 LSB, 1.479 mW and 2.65 ns of
    stop-line margin at tt. This arbiter is kept.

  The wider evaluation path discharges n2 sooner, so the data edge must lead by more and the mean
  offset at ss_n20C_1v71 rose from about 0 to +38.5 ps. That moves every transition alike and
  leaves the INL alone. The done toggle keeps the narrower flop (tspc_toggle), because the layout
  script found no routing for the wider one in the array's end slice.

DNL with mismatch
  The clean-clone sign-off run of commit 8da51a0 gave DNLs of 0.72 to 1.24 LSB at tt against the
  stretch row's 0.5 LSB. With the wider precharge stage, the clean-clone sign-off run of commit
  f9a6cf0 gave 0.27 to 0.69 LSB at tt_027C_1v80, 0.39 to 1.02 LSB at ss_n20C_1v71 and 0.25 to 0.58
  LSB at ff_105C_1v89, and INLs of 0.43 to 1.41 LSB over all fifteen samples. The spread of the
  arbiters' offsets still dominates. Wider data devices in the arbiter, the next lever, cost the
  power that row power cannot spare (the first two variants under "Wider arbiter devices").

LSB spread with mismatch
  Its tt samples gave a model LSB of 20.8 to 32.4 ps against 23.9 ps without mismatch, a gain error
  that moves with the ratio of the two line currents and that the trim must absorb part by part.
  The lsb row is judged without mismatch at the typical code, as the specification sets it.

LSB over temperature
  On the schematic array at tt the LSB was 20.2 ps at -20 C, 18.4 ps at 27 C and 16.9 ps at 105 C
  (``signoff sim ... tempco`` on the working tree before commit da62da5), a spread of 17.8 % against
  the stretch row's 15 %. The clean-clone sign-off run of commit f9a6cf0, with the wider arbiter
  precharge stage, gave 17.6 %. No fix was tried.

Transitions against the transistors
  The agreement bench now converts once more, beyond full scale (a9 at 2.6 ns, after the eight
  codes), and prints each line's tap crossings from its own pin. scripts/agreement_transitions.py
  adds the model's arbiter offsets to those crossings and sets the 63 levels, lowest first, against
  the transitions of the model's own sweep at the same corner (transition_error_lsb, row
  transition_error at most 0.3 LSB). The offsets enter both sides alike, so the figure shows the
  model's line delays and equations, not its arbiters. The characterisation that agreement starts
  beside its transistor run now writes its parameter file and sweep in its own folder, as the
  model bench does.

  On the working tree after commit b7ed432 (``signoff sim ... agreement --corner tt_027C_1v80``)
  the codes agreed at all eight intervals, but the model's transitions lay up to 0.432 LSB late
  (code 38), 0.03 LSB at code 1, 0.40 LSB near mid-scale and 0.28 LSB at code 61. The
  characterisation times its taps in the second conversion after arm, 22 ns into its transient,
  and the line delays are still settling there. The same tap deck, timed at later launches in one
  615 ns transient at tt_027C_1v80, gave:

  =========== ========== ========= ============ ============
  launch (ns) start (ps) stop (ps) skew 37 (ps) skew 63 (ps)
  =========== ========== ========= ============ ============
  22          9226.5     7714.5    890.2        1512.0
  62          9217.0     7708.0    889.9        1509.0
  102         9207.3     7703.6    885.8        1503.7
  202         9191.9     7698.3    879.4        1493.6
  302         9182.5     7694.2    876.6        1488.3
  402         9176.5     7692.9    875.0        1483.6
  602         9171.9     7692.1    872.2        1479.8
  =========== ========== ========= ============ ============

  Start and stop are each line from its pin to tap 63, and the skews are the start tap less the stop
  tap, each from its own pin.

  - Both lines speed up after arm, the start line by 0.6 % and the stop line by 0.3 %, with a time
    constant of about 210 ns, near the 220 ns that the trim settling shows on vbn_start. The full
    scale shrinks by 32 ps, 1.35 LSB, before it settles.
  - The agreement run's a9, 202 ns after its start, read 880.5 and 1504.1 ps, between the tap
    deck's figures at 22 and 202 ns. Its history differs, because the control logic arms one period
    later and its eight conversions had other intervals.
  - The same deck run to 302 ns with the bias nodes saved shows the cause. Just before each launch
    edge, vbn_start rose from 1132.2 mV (first conversion) to 1134.6 mV (280 ns), vbn_stop from
    1305.3 to 1311.1 mV, and vbp_reset fell from 1112.8 to 1099.3 mV, while pgate and pcascode
    moved by less than 0.4 mV. Each conversion leaves net charge on the bias lines through the
    63 stages' starving and precharge devices, and the diodes remove it only through their 1/gm
    (about 7 kohm on vbn_start) from the lines' decoupling (32 pF on vbn_start). The bias lines
    therefore settle to a shifted level with the time constant of that decoupling.
  - Every transistor bench, the characterisation included, times the macro within its first few
    hundred nanoseconds after arm, where its codes still drift. A tap deck in steady state would
    simulate about 600 ns instead of 35 ns, more than the two-core budget can carry at sixteen
    model runs. The fix belongs in the circuit, where the bias lines must settle within the
    conversion that the control logic discards. The levers are the charge that each stage leaves
    on its line, the diodes' gm against the power row, and the decoupling against the droop row.
    None was tried yet, so the row stands in signoff/pending. These runs were made on the tree of
    commit b7ed432, before the decoupling under "Bias coupling under a supply droop".

Control logic
-------------

Result after a late conversion
  The first control discarded the conversion after a late one, with valid and late both low, so
  that a late stop edge toggling done inside the next window could not pass as a result. A stop edge
  that stayed missing then gave late only every second cycle, and the transfer bench's two late
  cases in a row (no stop edge, then a stop edge 14 ns after launch) gave late and then nothing. The
  conversion after one without its own done toggle now reports late, so every counted conversion
  gives exactly one of valid and late, and a missing stop edge gives late every cycle.

Reset seen by Icarus inside ngspice
  In the transfer deck the control's registers stayed unknown, because rst_n was low from time zero
  and an asynchronous reset acts only on its falling edge in simulation. The decks now drive a reset
  pulse (high, low from 0.2 ns to 1 ns, high), as a power-on reset does.

Time unit of the co-simulation
  Without a timescale in the RTL, Icarus ran the control in seconds inside ngspice and arm never
  rose. rtl/selkie_vernier_ctrl.sv now sets 1 ns / 1 ps. d_cosim also delays its outputs by 1 ns
  unless told otherwise, and the decks give 350 ps, about the clock-to-q of a sky130_fd_sc_hd
  flip-flop.

Vector ports in the co-simulation
  With the control's 63-bit q port on d_cosim the transfer deck read valid and late correctly but
  an unknown code, because the code became unknown as soon as some bits of q changed. A short deck
  with q bits driven from two sources showed the same. tb/selkie_vernier_ctrl_cosim.sv now wraps the
  control with one-bit ports only, in the order of the bridges.

Trim pins in the operating point
  With the trim pins driven by the logic, the operating point saw them low, before the logic's
  reset, and the start bias was still settling at the last conversion. The transfer deck read an
  LSB of 26.3 ps instead of 24.0 ps at tt_027C_1v80. The trim pins now hold the typical code from
  static sources in the transfer and agreement decks, the code that the logic's trim register takes
  at reset, and the logic's own trim output is observed only.

String parameter of the model
  Icarus 13 refused to pass a string parameter from a module that declares it as a string ("Unable
  to bind variable"), so the model's PARAMETERS and the agreement testbench's parameter file are
  untyped parameters.

Agreement at its limit
  Under the control logic at tt_027C_1v80 the transistors gave codes 5, 11, 17, 24, 32, 38, 45 and
  55 at the agreement bench's eight intervals and the model 4, 10, 17, 24, 31, 38, 45 and 54, a
  largest difference of 1 LSB against the limit of 1 (agreement bench in the clean-clone run of
  commit 8da51a0). The model's transitions lay about half an LSB late. Its arbiter offset comes from
  separate copies of the arbiter (+15.5 ps at tt), which was the first suspect. With the model's
  stop-line fix and the wider precharge stage, the clean-clone sign-off run of commit f9a6cf0 gave
  3, 9, 16, 23, 31, 37, 44 and 53 from the transistors and 3, 9, 16, 23, 30, 37, 44 and 53 from the
  model: seven codes agree, and the fifth differs by 1 LSB, still at the limit.

Trim settling
  The control applies a new trim code only while disarmed and then holds arm low for TRIM_SETTLE
  launch edges. The first valid conversion is launched TRIM_SETTLE + 2 periods after the trim
  register moves, because arm rises on the falling edge after the count and the next conversion
  is discarded. The trim legs feed only the start diode, so a step moves vbn_start alone, and
  vbn_start relaxes with one dominant time constant set by the line decoupling and the diode. With
  E0 the code error at full scale of the whole step, 63 (LSB_from - LSB_to) / LSB_to, the first
  valid conversion is left with E0 exp(-(N + 2) T / tau) at T = 20 ns, so N = (tau / T)
  ln(E0 / 0.1) - 2 leaves 0.1 LSB. The worst steps are 0 to 7 (largest E0) and 7 to 0 (slowest
  tail).

  benches/trim_settle.sp (bench ``trim_settle``, not in CI) steps the trim pins on the whole
  extracted array with its bias, waits N cycles with the lines idle, converts twice (the first
  conversion discarded) and compares the line lengths with a run held at the final code that has
  the same wait and conversions. The wait runs with steps of up to 1 ns, and a source that drives
  only its own resistor puts a time point every 20 ps over the conversions. From the stepped runs
  of ``signoff sim signoff/selkie_vernier.toml trim_settle --corner ss_n20C_1v71`` (N = 80,
  timed to tap 63) and a copy of the deck that ran only its held runs:

  ====================================== ============ ============
  Figure                                 0 to 7       7 to 0
  ====================================== ============ ============
  vbn_start step (mV)                    +34.83       -34.83
  tau, 320 ns to 1440 ns after (ns)      232.8        241.5
  LSB at the final code (ps)             20.16        29.68
  E0, whole step at full scale (LSB)     29.7         20.2
  N for 0.1 LSB                          64.3         62.1
  left after 32 cycles (LSB)             1.60         1.21
  left after 80 cycles (LSB)             0.026        0.023
  ====================================== ============ ============

  TRIM_SETTLE is now 80 cycles (1.6 us), and the counter grows from 6 to 7 bits. The count covers
  a tail up to about 24 % slower (288 ns) before the error reaches 0.1 LSB. At ff_105C_1v89 a 6 us
  idle run after the same step showed a tail near 200-220 ns and the held conversions an LSB of
  19.03 and 26.59 ps at codes 7 and 0, so about 58 cycles are needed there. No other bias node
  has a slow tail: vbn_stop, the mirror gate, the cascode gate, iref and vbp_reset moved by at
  most 26 uV in the 6 us run at ss_n20C_1v71. The final deck, timed to tap 62 as below, was run in
  full at no corner: one stepped run takes about 16 minutes at ss_n20C_1v71, and a copy with N = 2
  on the schematic at tt_027C_1v80 checked its figure lines. The logic bench scales its trim case
  with the count, and ``sh tb/run_logic.sh`` printed bench_failures = 0 and reset_failures = 0
  (1962 launches). The flow printed a setup slack of 2.19 ns, a hold slack of 0.13 ns and no
  violations with the wider counter (``signoff sim signoff/selkie_vernier.toml flow``).

Last stop tap follows the done toggle
  Timed to tap 63, the stepped runs differed from the held runs by -0.45 LSB (0 to 7) and
  +0.34 LSB (7 to 0) at N = 80, all of it in the stop line and none in the start line. The
  operating point leaves the done toggle high at trim code 0 and low at code 7 at ss_n20C_1v71,
  two conversions keep that parity, and the crossing of stop tap 63 moves by about 10 ps with the
  toggle's state. The bench now times both lines to tap 62 and takes the span as 62 LSB. In normal
  operation done toggles every conversion, so the last stop tap may alternate by about 10 ps
  (0.5 LSB at ss_n20C_1v71) between conversions and move the 62 to 63 transition. This was seen
  only in these runs and has not been looked for in the transfer bench.

Bias not at rest at the fast corner's operating point
  At ff_105C_1v89 a held run with no trim change saw vbn_start rise by 0.195 mV, vbn_stop by
  0.28 mV and the mirror gate by 1.57 mV within the first microsecond after the operating point,
  against less than 1 uV at ss_n20C_1v71. A conversion right after the operating point there sees
  a start bias about 0.2 mV low, roughly 0.15 LSB at full scale. The settling bench's held
  reference therefore shares the stepped run's history. The cause was not looked for.

Run time
--------

With the drawn array the whole macro holds the extracted array's devices and about 12,000 wiring
capacitors, and one ngspice run holds about 2.6 GB. A first clean-clone CI run with eight runs at
once ran out of memory and the kernel ended five of them, so ``make signoff`` now runs at most six
at once. With ``.option klu`` in every transient deck, the clean-clone run of commit 264b48f took
1,275-1,330 s for each transfer run, 861-936 s for each droop run and 110-190 s for each startup run,
with six runs sharing the machine. The bench limits (45, 30 and 10 minutes) come from these runs.
The macro's sign-off took 1,364 s for its rows and 199 s for the planted start-up fault.

With the control logic in d_cosim, two more conversions and the model in, the clean-clone run of
commit 8da51a0 took 1,771-1,884 s for each transfer run, 848-888 s for each droop run, 379-462 s
for each of the sixteen model runs, 528 s for the tempco run and 1,880 s for the agreement run,
again six at a time. The whole CI took 85 minutes against the 30 that the plan aims at. A
planted fault reruns every corner and sample of its row, so the INL fault is aimed at the one-run
row inl_typical rather than at row inl with its fifteen runs.

The agreement bench now characterises the model in a folder of its own while its transistor run
goes on, rather than after it. In the clean-clone run of commit f9a6cf0 (file times in the run
folders, six runs at a time) each transfer run took 1,440-1,505 s, each droop run 575-599 s, each
of the sixteen model runs 273-387 s, the tempco run 391 s and the agreement run 1,299 s. The
macro's sign-off took 3,123 s for its rows and 374 s for its three faults, and the whole CI 65
minutes of wall time and 258 CPU minutes. The clean-clone run of commit ba49d9e, with the same
figures, took 3,558 s for the rows and 73 minutes and 298 CPU minutes in all. At six runs at a time the CPU time alone sets about 43
minutes, so the plan's 30 minutes needs fewer or shorter transistor runs, not more parallel ones:
an extracted whole-array run holds about 2.7 GB (the characterisation's deck of 63 separate
arbiters alone held 1.5 GB in the same run), which caps the machine at six.

Two-core budget
  A machine of this kind is guaranteed two cores, where the whole CI must end inside 120 minutes,
  so it may use at most 150 CPU minutes. ``make signoff`` now runs as many benches at once as the
  machine has cores and 4 GB of memory for each (six here, two on a two-core machine), because an
  extracted whole-macro run holds about 2.8-3.1 GB (seen with ``ps`` in this round) and the
  agreement bench runs a model characterisation beside its transistor run. One run of each bench
  alone at tt_027C_1v80 (``signoff sim ... -j 1``, user time of ngspice, with eight or more other
  runs on the machine), on the working tree of commit 11b6725:

  =====================  ===============  ===========  ==================================
  Bench                  Runs in CI       CPU time     Note
  =====================  ===============  ===========  ==================================
  transfer               3                1,655 s      265 ns of whole macro
  droop                  3                704 s        22 ns and 102 ns
  model                  16 and 1 fault   322-329 s    taps 214-233 s, arbiters 71-82 s
  agreement              1                1,305 s      its model characterisation 257 s
  tempco                 1                394 s
  startup                3 and 3 fault    124 s
  array (vernier_array)  3                206 s
  flow                   1                145 s
  stability, logic       3, 1             1-3 s
  =====================  ===============  ===========  ==================================

  With about 5 minutes for the array's DRC, LVS and extraction, these single runs add up to about
  266 CPU minutes. Most of that is whole-macro transients (795 ns of transfer, 639 ns of tap decks
  in eighteen model characterisations, 372 ns of droop and 225 ns of agreement) at about 6 CPU
  seconds a nanosecond. ``rusage all`` on the model's tap deck gave 17.7 s of parse, 8.1 s of
  operating point and 221 s of transient, of which 159 s of device evaluation and 39 s of KLU. The
  deck accepted 1,850 points for 35.5 ns, so the 20 ps step limit sets the step everywhere, in the
  quiet parts of a period too. The attempts so far:

  1. Arbiter search. Every offset seen lies above zero (+58 to +81 ps at the three corners
     without mismatch, +43.7 to +78.0 ps in two ss_n20C_1v71 samples, +126 ps for column 2 with
     the planted probe strap), so the search's first run, at zero skew, always read 0. The search
     now starts from 0 to +160 ps and runs the old runs two to eleven with exactly their skews. A
     copy that reads 1 in all ten drops to -160 to 0 ps and goes on alone, up to twenty runs. Run
     on the same written copies, the old and new decks gave the same 63 brackets to the printed
     digit at the three corners, in two mismatch samples and with the probe strap, and the model
     bench printed the same lsb_ps, stop_line_ns, inl_lsb and dnl_lsb at tt_027C_1v80. It saves one
     2.05 ns transient a run, about 6 s, below the run-to-run spread of these timings. A window
     not on the old bisection's nodes moved brackets by up to 0.5 ps and the INL by one sweep step,
     and a first run spreading the copies to locate their offsets cost about five ordinary runs
     (667 time points, every ramp corner a breakpoint).
  2. Solver tolerances on the tap deck at tt_027C_1v80. Device bypass cut the transient from 221 s
     to 190 s but moved the LSB from 23.818 to 23.880 ps. abstol=1e-10 moved it to 23.703 ps with
     hardly fewer iterations, and vntol=1e-5 kept it but saved nothing. The control logic's XSPICE
     devices make ngspice lower trtol from 7 to 1 in the transfer and agreement decks. ``set
     xtrtol=3`` and ``=7`` there cut the points by only 4-5 % and moved the tap INL from 0.231 to
     0.158 and 0.252 LSB with the same codes. A shorter warm-up in the tap deck moved every stage,
     and a 14 ns first period left the start line unreset.
  3. Step limit against a finer reference. The same tap deck was run with a 5 ps limit as the
     reference (``ngspice -b`` on the deck that the model bench wrote, in a folder of its own):

     ================================  ==========  ===========  ==============  ================
     Setting                           CPU time    Line LSB     Stop line       Column LSB error
     ================================  ==========  ===========  ==============  ================
     5 ps limit (reference)            425 s       24.059 ps    7.516 ns        0
     20 ps limit (the decks' setting)  248 s       23.818 ps    7.589 ns        0.36 ps rms
     40 ps limit                       102 s       22.215 ps    7.804 ns        not computed
     100 ps limit, trtol=1             167 s       24.066 ps    7.577 ns        0.78 ps rms
     200 ps limit, trtol=1             161 s       24.063 ps    7.576 ns        0.79 ps rms
     ================================  ==========  ===========  ==============  ================

     The column LSB error is the spread over stages 3 to 63 of each stage's LSB against the
     reference, the mean taken out. With the default trtol a 40 ps limit loses 1.8 ps of LSB. With
     trtol=1 the mean LSB lands within 0.01 ps of the reference and the deck takes a third less
     time, but each column's LSB scatters twice as far as with the 20 ps limit, and that scatter
     goes straight into the model's INL and DNL. The transfer deck, already at trtol 1, saved only
     22 % with a 200 ps limit in an earlier run and its tap INL moved from 0.19 to 0.31 LSB
     ("Looser time step" above). The decks keep the 20 ps limit.

  The clean-clone run of commit 8e9c364 (``bash .ci/run`` with an empty HOME, six runs at once on
  eight cores, timed with ``/usr/bin/time``) took 44.5 minutes of wall time and 184 CPU minutes.
  From the file times of its run folders:

  =====================  =====  ===============  ===============
  Bench                  Runs   Each (s)         All (minutes)
  =====================  =====  ===============  ===============
  transfer               3      1,074-1,138      55.3
  model                  16     182-250          59.3
  droop                  3      453-513          23.8
  agreement              1      855              14.3
  array (vernier_array)  3      151-180          8.1
  tempco                 1      239              4.0
  startup                3      61-96            3.9
  flow                   1      101              1.7
  stability, logic       4      0-1              0.0
  =====================  =====  ===============  ===============

  The macro's rows took 2,192 s of wall time and its three faults 218 s, and the array's
  configuration 289 s with its fault. A second clean-clone run, of commit 8907b43 (documents and
  reasons only), printed the same values.csv in both configurations and took 39.8 minutes and
  163 CPU minutes, the macro's rows 1,933 s. Every run was a quarter to a third faster than the single
  runs in the table above, which shared the machine with eight or more other runs, so the CPU time
  of a bench follows the load on the memory as well as its own length. On a two-core machine the
  Makefile runs two at once, and the CPU time alone sets 82 to 92 minutes, inside the 120 minutes
  of CI, but the run still misses the budget of 150 CPU minutes and 40 minutes on eight cores,
  and stands in signoff/pending as ci_cpu_time. The transfer runs and the fifteen mismatch
  characterisations of rows inl and dnl take more than half of it.

  Five more attempts followed on the working tree of commit 63705ee, at tt_027C_1v80 unless said
  otherwise. Copies of the decks that ``signoff sim`` wrote were run with ``ngspice -b``, each in a
  folder of its own, with two to seven runs on the machine, and judged against the same decks with
  a 5 ps step limit where one was run:

  4. Time-step pace. A step limit of 1 ns, with the step held near 20 ps only over each conversion.
     A pulse source with a corner every 20 ps, as in the trim settling bench, gives about 4.5 time
     points every 20 ps in a small test deck, because ngspice cuts the first step after every
     breakpoint to a tenth of the breakpoint spacing and restarts at first order. Three 1 pF
     capacitors on sines 120 degrees apart, gated over the conversions, let the truncation error
     set steps of 17-24 ps instead (7 GHz at the default trtol, 2.4-2.9 GHz at trtol 1). The
     stretches between conversions then fell to one time point a nanosecond, but:

     - in the transfer deck a quarter of the paced points were rejected, and the run took 15,460
       attempted points and 1,070 s against 15,431 points and 1,057 s with the 20 ps limit;
     - in the tap deck the quiet stretch is only 5 of 35.5 ns (1,837 points against 1,860). A
       40 ps pace over the discarded conversion cut the transient by 15 % and gave an LSB of 24.012
       ps (24.160 ps at 5 ps, 23.970 ps at 20 ps), but with no pace there the LSB moved to
       24.501 ps: the state that the first conversion leaves on the bias moves the measured one,
       so that conversion needs the same step;
     - in the droop deck the run took 445 s against 505 s, and the shift before the start edge
       moved from 0.764 to 0.805 LSB (0.844 LSB at 5 ps).

  5. Device bypass (``.option bypass=1``), where a device whose terminal voltages moved less than
     the tolerances keeps its last evaluation. The tap deck's transient fell from 152 s to 129 s,
     and its LSB (24.033 ps) and column error (0.370 ps rms) came closer to the 5 ps reference;
     the transfer deck fell from 1,046 s to 893 s, with an LSB of 24.17 ps against 23.93 ps and
     code 49 for c7 against 50. But the droop shift moved from 0.764 to 0.984 LSB (0.844 LSB at
     5 ps), and in the model bench three of the five mismatch samples at tt_027C_1v80 ended with a
     start line no slower than the stop line (sample 1: LSB -1.42 ps against 32.9 ps without
     bypass). The bias rails settle through exactly such small moves, which bypass holds back.
  6. Step limit and trtol together on the tap deck: trtol=1 with a 40 ps or 60 ps limit took more
     points than the 20 ps limit (2,155 and 2,090 against 1,860) and doubled the column error
     (0.855 and 0.769 ps rms against 0.433); trtol=3 with 40 ps gave 2.911 ps rms; the default
     trtol with 25 ps cut the transient by 16 % but moved the LSB to 23.886 ps and the stop line to
     7.666 ns (7.630 ns at 20 ps, 7.559 ns at 5 ps).

  The droop deck at 5 ps gave shifts of +0.844, -0.190 and +0.059 LSB against +0.764, -0.218 and
  +0.085 LSB at 20 ps, so the 20 ps limit holds the droop row to 0.08 LSB. Two shorter decks
  followed:

  7. Droop bench in one transient. Its aiming run is 87 s of its 400 s of transient. The aiming
     conversion became the discarded first conversion of the main run: the transient stopped at
     21.92 ns, the stop source and the supply's droop edges were altered to the mid-scale interval
     (``alter`` on a stopped transient takes effect on ``resume``, checked on a small deck first),
     and it went on. Run with ``signoff sim`` at each corner, it took 384 s against 505 s at
     tt_027C_1v80, but the droop row read
     0.684, 1.644 and 1.174 LSB at tt_027C_1v80, ss_n20C_1v71 and ff_105C_1v89 against 0.764,
     1.611 and 0.986 LSB in the clean-clone run of commit 8e9c364. The 0.19 LSB at the fast corner
     is more than the step limit's own error at tt, and no reference was run there, so the bench
     keeps its two runs.
  8. Arbiter search read sooner. Reading q 0.7 or 0.9 ns after the ramps, instead of 1.5 ns, cut
     the arbiter deck's transient from 38 s to 17 s and 22 s at tt_027C_1v80, but moved the 63
     offsets by 2.49 and 0.70 ps on average: a copy near its offset is still resolving then. The
     deck keeps its read time.

  None of attempts 4 to 8 is adopted. In this round the load on the machine added little: the
  transfer deck took 1,046 s of transient with three runs on the machine, and 1,118 s of wall time
  under ``signoff sim`` with seven.

  The clean-clone run of commit f51726e (the row benches of commit 8907b43, with the startup bench
  on Gear's method and three more figures printed by the transfer bench's script) took 48.6 minutes
  of wall time and 199 CPU minutes, the macro's rows 2,385 s of wall time and its faults 237 s. Its
  results table (doc/results_table.rst, from its values.csv) differs from that of commit 8e9c364
  only in the startup row. From the file times of its run folders, transfer took 1,121-1,164 s a
  run, model 213-272 s, droop 436-492 s, agreement 1,016 s, tempco 312 s, startup 61-93 s and flow
  137 s: against the run of commit 8e9c364, model 9-17 %, agreement 19 % and tempco 31 % longer,
  transfer 2-4 % longer and droop 4 % shorter. A run of commit 5bb6106 (documents only after
  f51726e) printed the same values.csv in both configurations and took 52.6 minutes and 218 CPU
  minutes. The same work has now taken 163, 184, 199 and 218 CPU minutes in four clean-clone runs,
  a spread of a third from the machine alone, and a two-core machine would need 82 to 109 minutes
  for it.

  The clean-clone run of commit 914708d, the first with the unit-string line diodes (576 more
  devices in the mirror) and the larger beta multiplier, took 58.5 minutes of wall time and
  218 CPU minutes, with five runs at a time and two other workers' simulations on the machine.
  From the file times of its run folders, transfer took 1,436-1,474 s a run, model 208-272 s,
  droop 504-778 s, agreement about 995 s, tempco 282 s and startup 68-353 s. The macro's rows took
  2,952 s and its faults 284 s. A first run of the same commit on the shared machine lost its three
  transfer runs and one droop run to the kernel's out-of-memory killer and was stopped; the run
  above kept the CI's own simulations out of the killer's reach and ran to the end. The shared
  machine makes these times an upper bound, so the effect of the added devices is not yet measured
  on its own.

  The clean-clone run of commit 14dd28c added the droop_lasting bench at thirteen points and took
  72.5 minutes of wall time and 376 CPU minutes, five runs at a time on eight cores with nothing
  else on the machine. From the file times of its run folders, droop_lasting took 432-486 s a run
  (99 minutes in all), transfer 1,555-1,606 s, model 293-397 s, droop 683-726 s, agreement
  1,284 s, tempco 385 s and startup 80-133 s. Each droop_lasting run is a 34 ns reference and a
  54 ns drooped transient of the whole macro, each from its own operating point, and the bench
  cannot share the droop bench's reference, since benches share no results.

  The clean-clone run of commit 3532e5b added the droop_recovery bench at the three corners and
  took 116.8 minutes of wall time and 506 CPU minutes (30,003 s user and 334 s system), with
  nothing else on the machine. The macro's rows took 6,462 s of wall time and its faults 257 s. Its
  largest process held 3.28 GB. Its run folders were not kept. The clean-clone run of commit
  1304dfe (documents and reasons only after 3532e5b) printed the same five failures with the same
  figures and took 106.7 minutes of wall time and 452 CPU minutes (26,839 s user and 269 s system),
  the macro's rows 5,825 s and its faults 276 s. From the file times of its run folders (wall time
  of each run, six runs at a time on eight cores):

  ==============  =====  ===========  ===============
  Bench           Runs   Each (s)     All (minutes)
  ==============  =====  ===========  ===============
  droop_recovery  3      3,250-3,339  164.8
  droop_lasting   13     344-397      79.5
  model           16     188-253      62.4
  transfer        3      1,215-1,233  61.1
  droop           3      516-569      26.9
  agreement       1      1,014        16.9
  startup         7      64-97        9.1
  tempco          1      264          4.4
  flow            1      93           1.6
  stability       3      0            0.0
  logic           1      1            0.0
  ==============  =====  ===========  ===============

  droop_recovery alone now takes more than the whole budget of 150 CPU minutes. Its four 114 ns
  transients a corner are the longest whole-macro runs in CI.

  The runs start in the order of the rows. In the clean-clone run of commit 343cdc4, with the
  droop_recovery row last, its three runs started 49 minutes in and ended 115 minutes in, and the
  whole run took 123.3 minutes of wall time and 529 CPU minutes (31,439 s user and 322 s system).
  Commit 9814453 puts that row first among the own rows. Its clean-clone run started the three
  runs 28 to 30 minutes in and took 90.2 minutes of wall time and 457 CPU minutes (27,146 s user
  and 300 s system), with the same values.csv. The order saves wall time only; the CPU time stays
  three times the budget.

The notes below are from the first landing, on the schematic with the default solver.


The whole macro holds about 2,300 MOSFETs with the capture loads. One whole-macro conversion at
ss_n20C_1v71 (a 42 ns transient with the disarmed period and one conversion, 20 ps step limit),
run directly in ngspice outside signoff, took 365 s of wall time. About half of that is setup
and the operating point, which needs gmin stepping because of the arbiters' keepers. With six
runs sharing the machine, signoff sim took 1,460 s (tt_027C_1v80), 1,485 s (ss_n20C_1v71) and
1,893 s (ff_105C_1v89) for the transfer bench, 522-727 s for the droop bench and about 5 minutes
for the startup bench with the array as its load. The bench time limits (80, 60 and 10 minutes)
come from these runs. The whole CI run (``bash .ci/run`` in a clean clone, eight cores) took
33 minutes of wall time and 125 CPU minutes, against the plan's 17-28 minutes.

Step limit
  With a 5 ps step limit the first transfer run passed 30 minutes at tt_027C_1v80 and was cut
  off by its time limit. One-conversion runs of the first cut (before the line-wide reset) at
  tt_027C_1v80 gave t1 = 125.7 ps, t2 = 100.9 ps and code 33 at a 5 ps limit, t1 = 126.8 ps,
  t2 = 102.2 ps and code 33 at 20 ps, and t1 = 128.1 ps, t2 = 105.9 ps and code 34 at 50 ps. The
  LSB moved by 0.1 ps between 5 and 20 ps, so the transfer and droop benches use 20 ps.

Bench mechanics
---------------

Thresholds inside control blocks
  ``meas ... val={vdd/2}`` cannot be evaluated inside a ``.control`` block. The decks take the
  threshold from the supply node with ``let`` and pass it as ``$&name``.

Measure names in loops
  A failed ``meas`` keeps the value of an earlier one of the same name. Every measure in a
  loop therefore gets its own name from one combined index (``qv$&index``), so a failure
  leaves an undefined vector and voids the run.

Records garbled by measure output
  The first transfer deck printed each q bit with ``echo -n`` right after its ``meas``, and
  ngspice wrote each measure's result line between the bits. All 63 q values are now measured
  first and the record is printed afterwards.

Interval beyond full scale timed out done
  At ss_n20C_1v71 done rises about 10.7 ns after launch for the 2.6 ns interval, so a ``meas``
  window that closed at the falling edge failed and voided the whole run. done is now timed up
  to 19 ns after launch, and done_ns reports the worst conversion, the one beyond full scale
  included.

Records read as node names
  The array bench's first records were named ``done`` and ``line``, and the operating-point table
  that ngspice prints lists a node named done, which the record reader took for a short record and
  rejected. The records are now ``completion`` and ``release``, which name no node.

Taps cut off by the start line's reset
  With the drawn array the start edge reaches the last stage about 10 ns after launch at tt and
  later at ss, while a mid-scale interval releases the start line at about 11 ns. A tap that the
  reset reaches first never rises, and its failed measure voided the run. The transfer and array
  benches now time their taps in a conversion beyond full scale (2.6 ns), which holds the start line
  until its edge has passed every stage, and the droop bench, which must convert at mid-scale, times
  taps 0 to 56 only.

First conversion after arm is slow
  In the transfer runs the first conversion after arm rose took 0.2-0.4 ns longer to reach the last
  stop stage than the later ones (10.18 ns against at most 9.85 ns at ss_n20C_1v71 on the extracted
  array, commit 6949357), because the lines and their bias start from rest. The control logic
  discards that conversion, so the transfer and droop benches now convert once before the measured
  conversions and leave that conversion out.

Each reset kept another copy of the macro
  The first droop_recovery deck set each run's supply with ``alterparam`` and ``reset``. Every reset
  loaded another copy of the extracted macro and kept the old one, about 1.5 GB each, and the fourth
  run at a 5 ps step held 7.0 to 7.7 GB where the Makefile allows 4 GB a run. The deck now writes
  each run's wave into the supply with ``alter @vsupply[pwl]`` and reruns the transient on the one
  circuit. A short run of the new deck held 3.2 GB through all four transients.
