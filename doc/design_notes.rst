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

Run time
--------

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
