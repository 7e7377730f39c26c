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
  The first reset took 560-900 ps a stage against a 150 ps set edge, which over 63 stages would
  have run into the next conversion. The starving PMOS is now W=12 and the switching PMOS sits
  next to x.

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
  from 1.5 to 1 um. The stage bench, on the real bias at trim code 4, then printed:

  ============== ======= ======= ======== =====================
  corner         t1 (ps) t2 (ps) LSB (ps) supply sensitivity S
  ============== ======= ======= ======== =====================
  ss_n20C_1v71   143.3   117.0   26.3     -0.20
  tt_027C_1v80   122.4    98.7   23.7     -0.05
  ff_105C_1v89   105.3    85.6   19.7      0.23
  ============== ======= ======= ======== =====================

  The stop line then needs 63 x 117 ps = 7.4 ns at ss_n20C_1v71, so done rises about 9.1 ns
  after launch at full scale there, inside the 10 ns limit but over the plan's 8 ns budget.

Mirror diodes one eighth of the stage
  At the stage's currents a W=1 diode per line would have drawn 60 uA and 95 uA of static
  bias. The line diodes are now W=0.5 L=0.5, one eighth of the W=4 starving device, and carry
  about 30 uA and 47 uA.

Trim step
  The trim legs are 2, 4 and 8 mirror units, about 3 % of the start current a step. The trim
  bench printed an LSB from 32.9 ps at code 0 to 18.2 ps at code 7 at tt_027C_1v80, with code 4
  (23.7 ps) nearest 24 ps, which stays the typical code.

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
  out rise, and the devices that only switch for the reset edge stay at 1 to 1.5 um. The
  conditioner bench then printed 66.1 ps and a 17.6 ps edge at tt_027C_1v80, with 3.9 ps of
  margin. A falling delay of 0.32 ns is only seen by the line reset.

Supply sensitivity of the conditioner
  With the supply at 1.71 V and the input still at 1.8 V, the conditioner delay grows by
  4.9 ps at typical, about 0.2 LSB. This is the plan's allowance for a droop between the
  start and stop edges, used up in full.

Bench mechanics
---------------

Thresholds inside control blocks
  ``meas ... val={vdd/2}`` cannot be evaluated inside a ``.control`` block. The decks take the
  threshold from the supply node with ``let`` and pass it as ``$&name``.

Measure names in loops
  A failed ``meas`` keeps the value of an earlier one of the same name. Every measure in a
  loop therefore gets its own name from one combined index (``qv$&index``), so a failure
  leaves an undefined vector and voids the run.
