* BIAS CHAIN AT THE TYPICAL TRIM CODE
.subckt bias_chain vbn_start vbn_stop vbp_reset supply vss
xbias iref supply vss gm_bias
xmirror iref trim0 trim1 trim2 vbn_start vbn_stop vbp_reset supply vss starve_mirror
xdecoupling vbn_start vbn_stop vbp_reset supply vss line_decoupling
etrim0 trim0_source vss supply vss {trim_bit0}
rtrim0 trim0_source trim0 1k
etrim1 trim1_source vss supply vss {trim_bit1}
rtrim1 trim1_source trim1 1k
etrim2 trim2_source vss supply vss {trim_bit2}
rtrim2 trim2_source trim2 1k
.ends bias_chain

* FIVE COLUMNS
* The stage delays are read between taps 2 and 4, where the edges have the shape they have along
* the array; column 5 is the load of tap 4.
.subckt column_slice supply vss vbn_start vbn_stop vbp_reset params: level=1.8

vstart start_source vss pulse(0 {level} 0.2n 50p 50p 4.95n 10n)
rstart start_source start_drive 300
vstop stop_source vss pulse(0 {level} 0.5n 50p 50p 4.95n 10n)
rstop stop_source stop_drive 300

xstartreset start_drive stop_drive start_reset supply vss line_reset_driver
xstopreset stop_drive vss stop_reset supply vss line_reset_driver
xholdload start_drive supply vss reset_hold_load
* the reset gates of the array's other 59 stages of each line
creststart start_reset vss 0.33p
creststop stop_reset vss 0.33p

xcolumn1 start_drive stop_drive s1 p1 q1 start_reset stop_reset vbn_start vbn_stop vbp_reset supply vss
+ vernier_column
xcolumn2 s1 p1 s2 p2 q2 start_reset stop_reset vbn_start vbn_stop vbp_reset supply vss vernier_column
xcolumn3 s2 p2 s3 p3 q3 start_reset stop_reset vbn_start vbn_stop vbp_reset supply vss vernier_column
xcolumn4 s3 p3 s4 p4 q4 start_reset stop_reset vbn_start vbn_stop vbp_reset supply vss vernier_column
xcolumn5 s4 p4 s5 p5 q5 start_reset stop_reset vbn_start vbn_stop vbp_reset supply vss vernier_column
.ends column_slice
