.subckt gm_bias iref vdd vss
xcore iref ngate ngate vdd vss beta_multiplier
.ends gm_bias

* The mirror gate is a port of its own so that the stability bench can open the loop there.
.subckt beta_multiplier iref ngate mirror_gate vdd vss

* BETA MULTIPLIER
* Unit pfet W=4 L=1 runs near 0.2 V overdrive at 5 uA, long enough to match well
xmp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4 as four separate units, wells tied to their own source to avoid body effect
xmp2a ngate pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2b ngate pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2c ngate pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2d ngate pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 250 squares, about 30 kohm, sets 5 uA in each branch
xr1 vdd degen vss sky130_fd_pr__res_generic_nd w=0.5 l=125

* NMOS MIRROR
* L=2 keeps the mirror error from the unequal drain voltages small
xmn1 pgate mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT
* two copies of the unit give 10 uA
xmo1 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* weak pull-up, on hard while ngate is low and down to about 0.2 uA once the loop runs
xms1 kick ngate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* copy of the mirror diode, holds kick low once the loop runs
xms2 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* injects from pgate into ngate while kick is high
xms3 pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING
* about 0.2 pF each, also keeps both gates at their rails during the supply ramp
xcp vdd pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcn vss ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends beta_multiplier
