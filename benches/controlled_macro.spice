* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* LAUNCH CLOCK
* 50 ohm driver with 50 ps edges; it also clocks the control logic
vstart start_source 0 pulse(0 {vdd} {launch0} {edge} {edge} {half-edge} {period})
rstart start_source start 50

* CONTROL LOGIC INPUTS
* The reset is a pulse, because a register reset only by a level that holds from time zero sees no
* negedge in Icarus and stays unknown.
vreset reset_source 0 pwl(0 {vdd} 200p {vdd} {200p+edge} 0 {reset_release} 0 {reset_release+edge} {vdd})
venable enable_source 0 {vdd}
vtrim_in0 trim_in0 0 {trim_bit0*vdd}
vtrim_in1 trim_in1 0 {trim_bit1*vdd}
vtrim_in2 trim_in2 0 {trim_bit2*vdd}

* CONTROL LOGIC
* selkie_vernier_ctrl runs in Icarus (model controller, given by the deck) with a short hold-off. Its
* bridges switch at vdd/2 with 1 ps of delay, because XSPICE bridges otherwise add 1 ns.
asense [start reset_source enable_source trim_in2 trim_in1 trim_in0 q63 q62 q61 q60 q59 q58 q57 q56
+ q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7
+ q6 q5 q4 q3 q2 q1 done]
+ [logic_clk logic_rst_n logic_enable logic_trim_in2 logic_trim_in1 logic_trim_in0 logic_q63
+ logic_q62 logic_q61 logic_q60 logic_q59 logic_q58 logic_q57 logic_q56 logic_q55 logic_q54
+ logic_q53 logic_q52 logic_q51 logic_q50 logic_q49 logic_q48 logic_q47 logic_q46 logic_q45
+ logic_q44 logic_q43 logic_q42 logic_q41 logic_q40 logic_q39 logic_q38 logic_q37 logic_q36
+ logic_q35 logic_q34 logic_q33 logic_q32 logic_q31 logic_q30 logic_q29 logic_q28 logic_q27
+ logic_q26 logic_q25 logic_q24 logic_q23 logic_q22 logic_q21 logic_q20 logic_q19 logic_q18
+ logic_q17 logic_q16 logic_q15 logic_q14 logic_q13 logic_q12 logic_q11 logic_q10 logic_q9 logic_q8
+ logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_done] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acontrol [logic_clk logic_rst_n logic_enable logic_trim_in2 logic_trim_in1 logic_trim_in0 logic_q63
+ logic_q62 logic_q61 logic_q60 logic_q59 logic_q58 logic_q57 logic_q56 logic_q55 logic_q54
+ logic_q53 logic_q52 logic_q51 logic_q50 logic_q49 logic_q48 logic_q47 logic_q46 logic_q45
+ logic_q44 logic_q43 logic_q42 logic_q41 logic_q40 logic_q39 logic_q38 logic_q37 logic_q36
+ logic_q35 logic_q34 logic_q33 logic_q32 logic_q31 logic_q30 logic_q29 logic_q28 logic_q27
+ logic_q26 logic_q25 logic_q24 logic_q23 logic_q22 logic_q21 logic_q20 logic_q19 logic_q18
+ logic_q17 logic_q16 logic_q15 logic_q14 logic_q13 logic_q12 logic_q11 logic_q10 logic_q9 logic_q8
+ logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_done]
+ [logic_arm logic_trim2 logic_trim1 logic_trim0 logic_code5 logic_code4 logic_code3 logic_code2
+ logic_code1 logic_code0 logic_valid logic_underflow logic_overflow logic_late] controller

* ARM DRIVER
adrive [logic_arm] [arm_source] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}
rarm arm_source arm 1k

* TRIM
* The trim pins hold the typical code from static sources, the code that the logic's trim register
* takes at reset. Driven from the logic, they would sit at code 0 in the operating point, before the
* reset, and the start bias would still be settling at the last conversion, long after the one-cycle
* hold-off.
vtrim0 trim0_source 0 {trim_bit0*vdd}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {trim_bit1*vdd}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {trim_bit2*vdd}
rtrim2 trim2_source trim2 1k

* CONTROL LOGIC OUTPUTS
* read by the bench only, as 0 and 1 V levels
aobserve [logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_valid
+ logic_underflow logic_overflow logic_late logic_trim2 logic_trim1 logic_trim0] [code5 code4 code3
+ code2 code1 code0 valid underflow overflow late trim_logic2 trim_logic1 trim_logic0] observation
.model observation dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

* MACRO AND ITS CAPTURE REGISTERS
xdut start stop arm trim0 trim1 trim2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41
+ q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 done
+ vdd 0 selkie_vernier
xloads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25
+ q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49
+ q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 vdd 0 capture_loads
cw_done done 0 2f   $ route to the control logic, estimated
