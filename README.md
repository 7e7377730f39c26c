# Selkie-Vernier

Selkie-Vernier is a 6-bit vernier time-to-digital converter on SKY130 (sky130A, 1.8 V) for a
processor core's timing-slack monitor. It measures the interval between the launch clock and the
same clock after a replica critical path, once every 20 ns, and returns a 63-bit thermometer code.
A slow start line and a fast stop line of 63 current-starved stages each set the LSB as the
difference of their stage delays, about 24 ps at typical, so the result does not rest on one
absolute gate delay. Both lines take their starving currents from one constant-gm bias and are
referenced to vss, so a droop on vdd moves the code little.

```
 start ──►[edge_conditioner]──► start line: 63 x delay_stage (t1)
 arm ────►   (two, matched)            │s1     │s2        │s63
 stop  ──►[edge_conditioner]──► stop line:  63 x delay_stage (t2) ──► done
                                       │p1     │p2        │p63
                                  [tspc_arbiter] x 63 ──► q1 ... q63
 [gm_bias] ──iref──► [starve_mirror] ──vbn_start, vbn_stop, vbp_reset──► both lines
                          ▲ trim0..trim2
```

| Block | File | Function |
|---|---|---|
| `edge_conditioner` | spice/edge_conditioner.spice | NAND2 with arm and three inverters (out = in AND arm); one for each line |
| `gm_bias` | spice/gm_bias.spice | PMOS-side beta multiplier (pfet_01v8_lvt, K = 4, n-diffusion resistor) with start-up |
| `starve_mirror` | spice/starve_mirror.spice | low-voltage cascoded mirror, one NMOS diode per line, three trim legs on the start line |
| `vernier_array` | spice/vernier_array.spice | 63 columns of start stage, stop stage and arbiter, with dummy loads |
| `delay_stage` | spice/delay_stage.spice | current-starved inverter and a high-skewed restoring inverter, with full-swing helpers |
| `tspc_arbiter` | spice/tspc_arbiter.spice | positive-edge TSPC flip-flop, d from the start tap and ck from the stop tap |
| `selkie_vernier` | spice/selkie_vernier.spice | top level, wiring only |

## Results

RESULTS_TABLE

## Use

`make` runs the transfer bench at tt_027C_1v80 and prints its figures. `make test` is the test
command: the unit tests of the measurement scripts, then `signoff run` on every configuration in
signoff/, then the list of open items in signoff/pending. The block benches that carry no row run
with `make stage`, `make trim` and `make conditioner`, and `make corners` runs every
row bench at the three corners one at a time.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
runs the benches at the specification's corners and holds each figure to the locked limits in
signoff/selkie_vernier.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands on the pending list. The project also needs
ngspice, the sky130A kit under $PDK_ROOT, Python 3 and pytest, which .ci/run installs.
