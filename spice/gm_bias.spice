.subckt gm_bias iref vdd vss
xcore iref ngate ngate vdd vss beta_multiplier
.ends gm_bias

* The mirror gate is a port of its own so that the stability bench can open the loop there.
.subckt beta_multiplier iref ngate mirror_gate vdd vss

* BETA MULTIPLIER
* Unit pfet W=20 L=5 at 5 uA and 0.25 V overdrive. iref moves both lines and so the LSB, and W=4 L=1
* units let it spread by 9 % over mismatch.
xmp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* K = 4 as four separate units. Their wells sit on vdd. On degen, the large drains forward-biased
* into the wells from the zero start, and the start-up transient stopped at ss.
xmp2a ngate pgate degen vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2b ngate pgate degen vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2c ngate pgate degen vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2d ngate pgate degen vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 195 squares, about 23 kohm, sets 5 uA in each branch with the wells' body effect
xr1 vdd degen vss sky130_fd_pr__res_generic_nd w=0.5 l=97.5

* NMOS MIRROR
* W=6 L=6 for matching; the long channel also keeps the error from the unequal drains small
xmn1 pgate mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT
* two copies of the unit give 10 uA
xmo1 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo2 iref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* START-UP
* weak pull-up, on hard while ngate is low and down to about 0.2 uA once the loop runs
xms1 kick ngate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds kick low once the loop runs
xms2 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pulls pgate down while kick is high. The seven W=20 L=5 gates hold about 6 pF, and an injector
* from pgate into ngate was too weak to bring them below the threshold within the ramp.
xms3 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING
* about 0.2 pF each, also keeps both gates at their rails during the supply ramp
xcp vdd pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcn vss ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends beta_multiplier
