Design review
=============

The plan was reviewed before any circuit was drawn. Findings 1 to 13 are cases that failed on the
plan as first written, worked through by hand. Finding 14 came from a second reading of the plan and
the benches, and finding 15 from the first whole-macro transient, which changed the line reset.
Findings 16 to 20 came from the review of the first landing, which probed its transients at
tt_027C_1v80 and ss_n20C_1v71. Findings 21 to 25 came from a review of the new conversion window
(finding 16's fix) by a reviewer who had no part in it, who worked cases through it by hand and with
``signoff sim`` on the schematic. Findings 26 to 30 came from a review of the specification's
landing, which reran its sign-off in a clean clone and read the fifteen model characterisations of
that run. Findings 31 and 32 came from the same review and concern the margins left on met rows.
Finding 33 came from a droop that lasts, run at the slow, hot crossing, and finding 34 from a
reading of the power figure against the code activity. The table keeps the case, its severity, what
changed and the run that covers it. "The sign-off run" is the ``signoff run`` of both configurations
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - done was taken from the start line, which fires every cycle. With no stop edge the arbiters
       keep the last code (code 32 after T = 8 ns) and it is reported as valid.
     - serious
     - done is the stop line's last tap, buffered. A conversion is valid only when done is low at
       the rising clock edge and high at the falling one. A missing or late stop sets late.
     - transfer prints done_ns from the stop line, and its conversions c9 (no stop edge) and c10
       (stop edge 14 ns after launch) must set late under the control logic, in the sign-off run.
       The logic bench covers a missing stop edge, 3 x full scale and 14 ns intervals (row
       logic_bench).
   * - 2
     - The start-up figure compared the bias current at 12 us with its own value at 20 us, so a bias
       that never starts read 0.02 %.
     - serious
     - The final currents come from a separate operating point with a nodeset, and both the 12 us and
       20 us values are held against it.
     - startup row, and the planted start-up fault, which must read about 100 %.
   * - 3
     - A long-channel pfet_01v8 has abs(Vt) near 1 V, so a PMOS diode over an NMOS diode or a stacked
       cascode mirror has no headroom at 1.71 V.
     - serious
     - Every bias and mirror PMOS is a pfet_01v8_lvt, each branch holds one gate-source drop and one
       saturation voltage, and the cascodes are low-voltage ones with their own bias.
     - startup bench prints headroom_mv at ss_n20C_1v71 (50 mV or more); startup and lsb rows at
       that corner.
   * - 4
     - With an NMOS beta multiplier the LSB spans 34-38 ps at ss_n20C_1v71 and 14.5-16.6 ps at
       ff_105C_1v89, outside the 16-35 ps window.
     - serious
     - The beta multiplier is built on the PMOS side with pfet_01v8_lvt, whose mobility moves less
       with temperature, and an n-diffusion resistor whose R squared tracks it.
     - stage bench at three corners (design notes); lsb and range rows at every corner.
   * - 5
     - The node between the switching and the starving NMOS shares its charge with the starved node,
       so the swing and the LSB follow the threshold (spread 2.5 times over corners).
     - serious
     - The starving NMOS sits next to the starved node and the switching NMOS next to vss, so the
       inner node is discharged by the switch and never by the starved node.
     - stage bench at three corners; lsb row.
   * - 6
     - A NAND2 with two inverters gives NOT(in AND arm), so the lines idle high and fire on the
       falling clock edge, the edge that captures q.
     - moderate
     - NAND2 and three inverters, so a disarmed line idles low.
     - transfer prints disarmed_line_v for a disarmed period with both inputs pulsing.
   * - 7
     - A stop tap drives the arbiter clock and a start tap only its data input. The stop stage gets
       4 ps of unstarved delay that follows the supply, and the static droop shift reaches 1.6 LSB.
     - moderate
     - Every start tap carries a dummy arbiter clock load and every stop tap a dummy data load.
     - droop row.
   * - 8
     - A trim change while armed passes through other codes (3 to 4 through 0 or 7), and the start
       bias takes up to 40 ns to settle, so several valid conversions are wrong.
     - moderate
     - The control logic owns the trim pins, applies a new code only while disarmed, and holds valid
       low for TRIM_SETTLE cycles, now 80 (finding 29).
     - row logic_bench (trim changed while converting, during settling and while disarmed).
   * - 9
     - A glitch gives two stop edges in one cycle, and the arbiters before and after the point where
       the low gap dies take different edges.
     - moderate
     - None in the circuit. The stop input is a clock through logic, so a clean edge is the
       integrator's to provide.
     - the datasheet's input requirements.
   * - 10
     - Once the array is extracted, a patch to its SPICE no longer moves the model, so an INL fault
       written that way cannot be caught.
     - moderate
     - The INL fault is a slip in a block that stays schematic, or a per-column slip in the layout
       script that only extraction sees.
     - the planted fault tests/faults/tap_probe_strap.patch (a strap on column 2's start tap, clean in
       DRC and LVS) fails row inl_typical in the sign-off run.
   * - 11
     - With 2 ps per stage and 3 ps per arbiter of mismatch, 1.5-2.6 % of seed sets exceed the
       1.5 LSB INL row at ff_105C_1v89.
     - moderate
     - Sigma of each stage's LSB and of each arbiter's offset at most 1.5 ps, budgeted at each
       corner's LSB.
     - row inl, five samples at each corner, in the sign-off run, where it is met at 1.406 LSB at
       worst (ss_n20C_1v71, sample 2) after the model's stop-line fix and the wider arbiter
       precharge stage. The arbiters' offset spread (sigma 3.6 to 4.3 ps at ss) still exceeds the
       1.5 ps budget (design notes, model), and the stretch row dnl, at 1.016 LSB, shows it.
   * - 12
     - The transistor benches counted ones in raw q, so capture, bubble correction and valid never saw
       transistor outputs, and a 1024-cycle hold-off would cost 20 us of transient.
     - moderate
     - The hold-off is a parameter, and the control runs in d_cosim inside transfer and agreement.
     - function rows (code, valid and late from the logic) and row agreement, in the sign-off run.
   * - 13
     - About 1,700 BSIM4 devices at 2-3 ps steps make an 8-conversion transient take 6-13 minutes, and
       the whole CI 135-225 CPU minutes.
     - moderate
     - One whole-macro conversion is timed at ss_n20C_1v71 and each bench's time limit is set from it.
     - the timing in the design notes.
   * - 14
     - The droop bench aimed its interval at code 32 and then drooped every conversion, so the quiet
       code at that interval was never measured. A real shift of 2.6 LSB from position 32.1 could
       read as two whole codes and pass.
     - serious
     - The droop bench converts once quietly and three times drooped at the same interval, and the
       shift is taken in fractions of an LSB from the interpolated tap crossings, at the arbiters'
       threshold skew estimated from the quiet code.
     - droop row; tests of the shift script.
   * - 15
     - Found in the first whole-macro transient, not by reading. The reset rippled through the
       stages at about 430 ps a stage, because the high-skewed restoring inverter pulls its tap
       down slowly. A line needed 27 ns to reset against the 10 ns low half of the cycle, so
       every conversion after the first stopped part-way along the lines.
     - serious
     - Each line is precharged at once by its own input, buffered (line_reset_driver), through
       the starving PMOS on vbp_reset. An enable NMOS at the foot of each pull-down cuts it
       while the line is reset.
     - transfer (eight back-to-back conversions at 50 MHz) and droop, at every corner.
   * - 16
     - The lines filled the 10 ns half cycle. At ss_n20C_1v71 done came 10.0 ns after launch for a
       full-scale interval and 10.7 ns for the 2.6 ns one, after the 9.9 ns capture, and the start
       line was reset before the stop edge had passed the last arbiters.
     - serious
     - The start line is held until both inputs are low, q is captured on the next launch edge, and
       done toggles once a conversion (design notes, conversion window). The stop line must still
       finish within the stop input's high time.
     - rows done_margin and line_margin (transfer, every corner, extracted array) and function at
       ss_n20C_1v71, in the sign-off run. The late flag of conversions c9 and c10 in transfer.
   * - 17
     - range_ns was 63 x LSB from the taps and counted codes that arrive after the capture.
     - serious
     - range_ns is the smaller of 63 x LSB and window_ns, the longest interval whose done toggle comes
       before the capture, both from the same transfer run.
     - range row; transfer_late case of the transfer script's tests.
   * - 18
     - 1.459 mW at tt_027C_1v80 on the schematic, 2.7 % under the 1.5 mW row before any wire was drawn.
       The first drawn array, with 23 fF of wire on each tap, drew 1.93 mW.
     - serious
     - Lighter stages (restoring inverter, switch and enable devices) and a compact layout with about
       5 fF of wire on each tap (design notes). The transfer bench printed 1.479 mW on the extracted
       array with the wider arbiter precharge stage, 1.4 % under the row.
     - power row on the extracted array in the sign-off run.
   * - 19
     - vbn_start and vbn_stop sank 37 and 47 mV along one conversion at tt, and the tap-crossing
       transfer bowed 0.76 LSB.
     - serious
     - A shorter starving device (L=0.25) draws half the channel charge from its line at each set edge,
       and the line decoupling moved into the array beside its rails (design notes).
     - row tap_inl (transfer's inl_taps_lsb, every corner, extracted array) in the sign-off run.
   * - 20
     - The stop cascode had -4.8 mV of VDS - VDS,sat at tt and the master cascode -124 mV at ff,
       because the line diodes ran at VGS of 1.2-1.4 V.
     - moderate
     - Regular-Vt mirror units with one wide lvt cascode per leg, and line diodes at lower VGS (design
       notes). The startup bench checks every mirror output device and cascode.
     - rows headroom (tt, ss, at least 50 mV) and headroom_fast (ff, at least 0 mV) in the sign-off
       run.
   * - 21
     - With the start driver a plain NOR2, both pull-down devices released the start line when the two
       edges came together, and the stop input released it alone when stop led. At T = 0 the start
       line was 36-46 ps ahead (1.6-1.9 LSB), which bent the first codes (about 1.8 LSB of INL) and
       missed the function row at ss_n20C_1v71 (3 code errors).
     - serious
     - Only the line's own input pulls line_b down. The hold input sits in the pull-up alone, and a weak
       keeper holds line_b while the own input is low and hold is high.
     - function row at every corner and the transfer's first codes, in the sign-off run.
   * - 22
     - Capturing q on the next launch edge races the next conversion. At ff with T = -0.1 ns stop tap 1
       rises 233 ps after the launch edge (schematic), so q1 may change about 0.33 ns after it.
     - moderate
     - The capture timing in the design notes gives the hold window, and the control's flow script
       must constrain q with a minimum input delay from it.
     - flow/constraint.sdc gives q and done a minimum input delay of 0.31 ns; row
       flow_hold_slack in the sign-off run.
   * - 23
     - An interval of 12 ns or more (tt) gives code 0 with a done toggle before the capture, a valid
       underflow, and an edge later than about 13 ns toggles done inside the next window.
     - moderate
     - None in the circuit. Intervals beyond the longest in the input requirements are outside the
       specification, as two stop edges are (finding 9). A flop clocked by stop tap 1 with the start
       input as data could mark them and is left to the control logic.
     - the datasheet's input requirements (intervals below 10 ns); transfer's conversion c10 at
       14 ns sets late.
   * - 24
     - Arm changes on the falling clock edge, but stop is then high for any T > 0, so disarming resets
       the stop line mid-conversion and flags late, and arming starts a stray stop edge.
     - minor
     - The control logic masks late for the conversion that is disarmed, and discards the first
       conversion after arm rises, as planned.
     - row logic_bench (enable toggled at odd times), and transfer's discarded first conversion.
   * - 25
     - The stop line's window is the stop input's high time. With 20 % of wiring on the schematic's
       8.1 ns traversal at ss, a stop pulse shorter than about 9.4 ns loses the last arbiters.
     - minor
     - The datasheet states the least stop high time, from line_margin_ns at ss_n20C_1v71.
     - row line_margin; the datasheet's least stop high time (9.6 ns, from the sign-off run of
       commit 8e9c364).
   * - 26
     - One minimum-area diode (W=0.42 L=0.25) sets each line's current, and the LSB is the
       difference of two line delays six times larger than itself. Over the model's five samples the
       LSB read 20.0-32.8 ps at tt (sigma 5.5 ps), 18.7-34.3 ps at ss (6.8 ps) and 18.9-28.5 ps at
       ff (4.1 ps), and the stop line reached 9.37 ns at ss against a 9.5 ns least stop high time.
     - serious
     - The model bench prints lsb_ps and stop_line_ns, and rows line_lsb, line_lsb_sigma and
       stop_line hold them on its samples. Each line diode is now built of parallel strings of 16
       separate W=0.42 L=0.25 units, and the beta multiplier of W=20 L=5 units with a start-up that
       pulls its PMOS gates down keeps iref's spread near 2 % (design notes, "Line bias over
       mismatch", attempt 9). The LSB's sigma is 0.87, 0.96 and 0.81 ps. The stop line still reads
       up to 9.31 ns at ss against 9.0 ns.
     - rows line_lsb, line_lsb_sigma, inl and stop_line on the model bench's samples in the sign-off
       run of commit 14dd28c; stop_line stands in signoff/pending.
   * - 27
     - The whole CI needs 258-298 CPU minutes, more than the 120 minutes that a two-core machine
       has for it.
     - serious
     - Not yet fixed. The bench runs follow the cores and memory, the arbiter search saves one of
       its eleven transients, and solver tolerances, step limits, a time-step pace over the
       conversions and device bypass were measured against 5 ps references, and the droop bench
       in one transient and an earlier arbiter read against the figures they replace (design
       notes, "Two-core budget"). None of them keeps the figures and saves more than a few per
       cent; bypass saved 15 % but moved the droop row and broke three of five mismatch samples.
       The CI still takes more than 150 CPU minutes.
     - the sign-off runs of commits 8e9c364, 8907b43, f51726e, 5bb6106, 914708d and 14dd28c, 184,
       163, 199, 218, 218 and 376 CPU minutes and 44.5, 39.8, 48.6, 52.6, 58.5 and 72.5 minutes on
       eight cores (the last with the droop_lasting bench), per bench in the design notes;
       ci_cpu_time in signoff/pending.
   * - 28
     - The vbn tracks (about 390 ohm) and the outer rails (about 115 ohm) were fed from the west
       end only, which capacitance-only extraction cannot show: by hand 5-6 mV of vbn dip and
       about 10 mV of vss rise at the far columns.
     - moderate
     - Every column straps both vbn tracks to their decoupling lines on met2 and the four outer
       rails to met3 straps. By hand the far columns now see 0.1-0.4 mV on vbn and about 1.5 mV
       on vss (design notes, "Resistance of the bias tracks and rails").
     - the array's DRC, LVS and extraction, and every extracted row, in the sign-off run of commit
       8e9c364.
   * - 29
     - A trim step of 4 to 0 settles with a 220 ns time constant, so 32 cycles leave 5.5 % of it
       and the first valid codes read 0.4-0.9 LSB off.
     - moderate
     - TRIM_SETTLE is 80 cycles, from the trim settling bench at ss_n20C_1v71 (tau 233-242 ns,
       64 cycles needed for 0.1 LSB at full scale).
     - the trim_settle block bench (not in CI, its runs in the design notes, "Trim settling") and
       row logic_bench, whose trim case follows the count.
   * - 30
     - The flow's latest q and done input delay was 12.2 ns, while done toggles 12.59 ns after
       launch at ss.
     - minor
     - The latest input delay is 13.5 ns, the measured 12.59 ns with 0.9 ns for a slower die.
     - rows flow_setup_slack and flow_hold_slack (2.19 and 0.13 ns) in the sign-off run of commit
       8e9c364.
   * - 31
     - Thin margins: power 1.479 mW against 1.5, agreement 1 LSB against 1, INL with mismatch
       1.406 LSB at ss_n20C_1v71 against 1.5, droop 1.659 LSB at ss_n20C_1v71 against 2, and the
       stretch rows dnl and lsb_tempco missed.
     - moderate
     - Own rows power_budget (1.30 mW), droop_budget (1.0 LSB), inl_budget (1.0 LSB) and
       transition_error (0.3 LSB), each recorded attempt by attempt in the design notes. The droop
       comes from the bias lines' coupling to vdd and is fixed there by MiM capacitors on
       vbn_start (design notes, "Bias coupling under a supply droop"). The transition error is met
       (0.152 LSB). Power and the INL with mismatch (1.219 LSB at ss on the mismatch draw since
       the supply resistor) stand in signoff/pending with their figures.
     - rows droop_budget, power_budget, inl_budget and transition_error in the sign-off run of
       commit 14dd28c; the README's table gives each row's margin.
   * - 32
     - The transfer bench reported offset_code = 0, a clipped code, while its own codes put the
       first transition 1.2 to 2.6 LSB after zero interval.
     - moderate
     - The transfer bench prints offset_lsb, the signed intercept of the line through the 63
       transitions from the tap crossings and the arbiters' threshold. Row offset holds it within
       half an LSB of zero at every corner, which bounds its spread to 1 LSB. It is not yet
       centred and stands in signoff/pending.
     - row offset in the sign-off run of commit 14dd28c.
   * - 33
     - After 90 mV of droop that lasts, the bias settles low and the mid-scale code moved 2.46 LSB
       at ss, 105 C, 1.71 V (extracted).
     - serious
     - A resistor from vdd to vbn_start holds the start line's supply correction at DC.
     - row droop_lasting and its crossing rows in the sign-off run of commit 14dd28c.
   * - 34
     - The power figure did not name its interval sequence, and codes that swing across the range
       every conversion draw more than 1.5 mW at tt_027C_1v80.
     - minor
     - The README and the datasheet name the transfer bench's sequence and that case.
     - documents only.
   * - 35
     - A supply settled 90 mV low that recovers 1 ns after the sixth launch edge moved the code
       2.09 LSB at ss.
     - serious
     - Open in signoff/pending. Line speed moves 7 % with a settled supply.
     - row droop_recovery (commit 962ccd9).
   * - 36
     - The README and the datasheet called every specification row met, though row droop_recovery,
       a case of the droop row, misses at ss.
     - moderate
     - Both name the droop row as missed at ss by row droop_recovery.
     - documents only.
