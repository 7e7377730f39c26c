* FIVE COLUMNS ON THEIR OWN BIAS
* The stage delays are read between taps 2 and 4, where the edges have the shape they have along
* the array; column 5 is the load of tap 4.
.subckt column_slice supply vss params: level=1.8
xbias iref supply vss gm_bias
xmirror iref trim0 trim1 trim2 vbn_start vbn_stop vbp_reset supply vss starve_mirror
vtrim0 trim0_source vss {trim_bit0*level}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source vss {trim_bit1*level}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source vss {trim_bit2*level}
rtrim2 trim2_source trim2 1k

vstart start_source vss pulse(0 {level} 0.2n 50p 50p 4.95n 10n)
rstart start_source start_drive 300
vstop stop_source vss pulse(0 {level} 0.5n 50p 50p 4.95n 10n)
rstop stop_source stop_drive 300

xcolumn1 start_drive stop_drive s1 p1 q1 vbn_start vbn_stop vbp_reset supply vss vernier_column
xcolumn2 s1 p1 s2 p2 q2 vbn_start vbn_stop vbp_reset supply vss vernier_column
xcolumn3 s2 p2 s3 p3 q3 vbn_start vbn_stop vbp_reset supply vss vernier_column
xcolumn4 s3 p3 s4 p4 q4 vbn_start vbn_stop vbp_reset supply vss vernier_column
xcolumn5 s4 p4 s5 p5 q5 vbn_start vbn_stop vbp_reset supply vss vernier_column
.ends column_slice
