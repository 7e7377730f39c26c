Selkie-Vernier datasheet
========================

Selkie-Vernier is a 6-bit vernier time-to-digital converter for a processor core's timing-slack
monitor on sky130A at 1.8 V. It measures the interval between the launch clock (start) and the
same clock after a replica critical path (stop), once every 20 ns, and returns a 63-bit
thermometer code with a done flag. The conversion control selkie_vernier_ctrl turns the code into
a 6-bit binary result with valid, underflow, overflow and late flags.

A slow start line and a fast stop line of 63 current-starved stages each set the LSB as the
difference of their stage delays (t1 - t2, about 24 ps). Both lines take their starving currents
from one constant-gm bias through a cascoded mirror with three trim bits on the start line. Each
of the 63 TSPC arbiters compares a start tap with the stop tap of the same column, so q_k is set
when the start edge is more than k LSB ahead of the stop edge. The two lines and their arbiters
are drawn as one array.

Pins
----

Macro (spice/selkie_vernier.spice):

============= ========= ===================================================================
Pin           Direction Function
============= ========= ===================================================================
start         in        launch clock, whose rising edge starts a conversion
stop          in        replica path output, whose rising edge ends the interval
arm           in        gates both inputs, and low keeps both lines idle and reset
trim0..trim2  in        static trim code of the start line current (code 4 is typical)
q1..q63       out       thermometer code, q_k set when the interval exceeds about k LSB
done          out       toggles once each time a stop edge has passed all 63 arbiters
vdd, vss      supply    1.71 to 1.89 V
============= ========= ===================================================================

Conversion control (rtl/selkie_vernier_ctrl.sv), clocked by the launch clock:

=================== ========= ==============================================================
Port                Direction Function
=================== ========= ==============================================================
clk                 in        launch clock, the same net as the macro's start
rst_n               in        asynchronous reset, active low
enable              in        conversions wanted, which arm follows after the hold-off
trim_in[2:0]        in        requested trim code, applied only while disarmed
q[62:0], done       in        the macro's outputs (q[0] is q1)
arm                 out       to the macro, changed on the falling clock edge
trim[2:0]           out       to the macro's trim pins
code[5:0]           out       corrected count of ones, held until the next valid result
valid               out       one cycle per completed conversion
underflow, overflow out       with valid, for code 0 and code 63
late                out       one cycle for a conversion whose stop edge was missing or late
=================== ========= ==============================================================

Parameters: HOLD_OFF (1024 cycles, 20.5 us, covers the bias start-up), TRIM_SETTLE (80 cycles,
1.6 us, covers the start bias settling after a trim step) and TRIM_RESET (4).

Timing
------

A conversion starts at a rising launch edge. The control registers q and done on the next rising
edge, 20 ns later, and presents the result one cycle after that, two edges after the launch.

===================================== ======================================================
Event                                 When
===================================== ======================================================
start line released                   by the start input's rising edge alone
stop line released                    by the stop input's rising edge alone
q and done settled                    at most 12.6 ns after the launch edge for intervals up
                                      to 2.6 ns (ss_n20C_1v71, extracted)
capture of q and done                 next rising launch edge
q held after the capture edge         until the next stop edge clocks arbiter 1, at the
                                      earliest 0.31 ns after the launch edge (ff_105C_1v89,
                                      T = -0.1 ns, commit 264b48f), which the flow's minimum
                                      input delay holds
start line reset                      once both inputs are low
stop line reset                       when the stop input falls
result (code, valid, flags)           one cycle after the capture edge
===================================== ======================================================

A conversion is complete when done differs between the edge that launched it and the edge that
captures it. The control then asserts valid with the code. Without a change it asserts late and
leaves valid low. A late stop edge can toggle done inside the next window, so the conversion after
one without its own done toggle is reported late as well. The first conversion after arm rises and
the conversion during which arm falls give neither valid nor late.

Input requirements
~~~~~~~~~~~~~~~~~~

- Each input carries one clean rising edge a cycle. Two stop edges in one cycle are outside the
  specification.
- The stop input must stay high until the stop edge has passed the last stage. At
  ss_n20C_1v71 the extracted stop line took 8.99 ns from the stop edge to its last tap (line_margin
  of 1.01 ns in a 10 ns high time, clean-clone run of commit 14dd28c), so the stop input must stay
  high for at least 9.5 ns, which keeps the 0.5 ns of row line_margin on a nominal die. Under
  mismatch the stop line reached 9.31 ns in one of the five samples at that corner.
- Intervals must stay below 10 ns (half the period). A stop edge that rises after the start input
  has fallen finds the start line reset and reads code 0. Between about 10 ns and 12 ns this is a
  valid underflow that the logic cannot tell apart (finding 23 of the design review), and later
  edges set late.
- arm changes only through the control, on the falling clock edge.

Results
-------

Every figure below comes from one ``bash .ci/run`` in a clean clone of commit 14dd28c
(``signoff run`` on both configurations). The transistor rows simulate the drawn array extracted
with capacitance only, with the conditioners, bias and mirror on their schematics with estimated
wire loads. The model rows come from the model characterised at the same corner and mismatch
sample. A row with samples shows the worst of its five fixed-seed mismatch samples, and
line_lsb_sigma their sigma. Every row of the specification is met except the droop row, which a
supply settled 90 mV low and recovering 1 ns after the launch edge misses at ss_n20C_1v71 (row
droop_recovery, 2.088 LSB against 2). Five of the project's own rows (stop_line, power_budget,
inl_budget, offset and droop_recovery) are unmet and stand in signoff/pending. Row droop_recovery
came after that run, and its figures (below, under supply droop) come from ``signoff sim`` runs of
its bench on the same circuits. The stretch row lsb_tempco is met and the stretch row dnl, which
gates nothing, is missed.

.. include:: results_table.rst

Open items stand in signoff/pending. Over the five mismatch samples of the same run the line LSB
spreads from 22.6 to 24.9 ps at tt_027C_1v80 (sigma 0.87 ps), 20.7 to 23.2 ps at ss_n20C_1v71
(0.96 ps) and 22.2 to 24.3 ps at ff_105C_1v89 (0.81 ps) before trim, and the stop line reaches
9.31 ns at ss_n20C_1v71, past the 9.0 ns of row stop_line. The INL with mismatch reaches 1.219 LSB
in one sample at ss_n20C_1v71, inside row inl and past the 1.0 LSB of row inl_budget. The bias
starts up at every corner and crossing, and the mirror cascodes keep at least 26 mV of VDS -
VDS,sat at the crossings.

Supply droop: a short 90 mV droop with a 1 ns edge shifts the mid-scale code by at most 0.681 LSB
(row droop), whether it lands before the start edge, between the edges or at catch-up. A supply
that has sat 90 mV low until the bias settled shifts it by at most 0.875 LSB (row droop_lasting and
its crossing rows, worst at ss, 105 C and 1.71 V), in the first operating conversion on it and in
the one that carries its 1 ns recovery edge from the launch edge. The mirror's supply resistor
holds the start line's share of the supply at DC, and the MiM capacitors in the array hold it
through a fast edge.

A settled low supply that recovers while both lines run, 1, 2 or 3 ns after the launch edge, moves
the mid-scale code by at most 1.675 LSB at tt_027C_1v80 and 0.941 LSB at ff_105C_1v89, but by
2.088 LSB at ss_n20C_1v71, past the specification's 2 LSB (row droop_recovery, unmet). The code
reads low by about the interval times the lines' slowdown on the low supply, about 7 % at
ss_n20C_1v71, for an edge just after the stop edge enters, and by less as the edge comes later.

Offset before trim: the code at zero interval reads 0 at every corner, since no code lies below 0.
The line through the 63 transitions (each column's tap meeting point plus the arbiters' threshold,
which the transfer bench's codes bracket) reads -1.79, -1.17 and -2.66 LSB at zero interval at
tt_027C_1v80, ss_n20C_1v71 and ff_105C_1v89: the codes read low by that much, mostly from the
arbiters' threshold of 40.1, 22.7 and 58.7 ps. A user who needs the interval subtracts the offset;
the macro does not yet centre it.

Trim
----

The trim bits add mirror units to the start line (1, 2 and 4 units on 41 and a supply resistor that
carries about as much as eight), so a higher code speeds the start line and lowers the LSB. The
table gives the LSB of the extracted array at tt_027C_1v80 from the array bench (``signoff sim ...
array --at trim_code=N``, one conversion at 2.6 ns, circuits of commit ea2f21f).

==== ======== ====
Code LSB (ps) Note
==== ======== ====
0    29.49
1    28.11
2    26.62
3    25.22
4    23.87    typical code
5    22.58
6    21.32
7    20.12
==== ======== ====

One step moves the LSB by about 1.4 ps, so the trim spans about -3.8 ps and +5.6 ps around the
typical code. That covers the corners and the line LSB's spread over mismatch (sigma 0.8 to 1.0 ps
in the model's samples). The table was measured on the single line diodes of commit ea2f21f and is
not yet rerun on the unit strings or with the supply resistor. The control applies a new code only
while disarmed and holds valid low for 80 cycles after it, which leaves at most 0.03 LSB of the
settling error at full scale at ss_n20C_1v71 (design notes, "Trim settling").

Power
-----

At 50 MHz the macro draws 1.488 mW at tt_027C_1v80 (row power, at most 1.5 mW), 1.266 mW at
ss_n20C_1v71 and 1.964 mW at ff_105C_1v89, averaged over the eight conversions of the transfer
bench. The bias and mirror take 276 uW of it at tt (217 and 341 uW at ss and ff), from the
operating point of the line_bias block bench on commit 914708d, not rerun since the supply
resistor took over the current of eight start units. The rest is the switching of
the two lines, the arbiters and the line reset drivers. The control logic is not included.

The figure holds for the transfer bench's interval sequence (codes 0, 0, 8, 19, 29, 39, 50 and 63 at
tt_027C_1v80) and for a steady interval. Every q that changes state between conversions charges its
arbiter's output stage, buffer, keeper and route and adds to the power, so intervals that swing the
code across the range every conversion exceed the 1.5 mW of row power.

Plots
-----

The curves are drawn by ``make plots`` (scripts/plot_datasheet.py) from the same run.

.. image:: datasheet_transfer.png

Transfer curve: the model at tt_027C_1v80 (first mismatch sample) and the transistors' codes under
the control logic at the transfer bench's intervals at every corner.

.. image:: datasheet_linearity.png

INL and DNL of the model for every mismatch sample at every corner, with the specification's INL
limit and the stretch DNL limit.

.. image:: datasheet_lsb.png

LSB at the three corners on the extracted array, and over temperature on the schematic at tt.

.. image:: datasheet_droop.png

Shift of the mid-scale code under a 90 mV droop with a 1 ns edge: a short droop that lands before
the start edge, between the edges or at catch-up (droop bench), and a supply that has settled 90 mV
low, in a conversion on it and in the one that carries its recovery edge from the launch edge
(droop_lasting bench).

.. image:: vernier_array_layout.png

The drawn array (layout/vernier_array.py).
