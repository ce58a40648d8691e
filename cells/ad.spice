* Solflip active diode: PMOS pass device, common-gate comparator, current-mode gate drive

.subckt ad in out vss ib hold cond
* pass device, body at out
* L = 0.18 rather than 0.15: off-leakage at ff 70 C and 1.8 V falls from 17 nA/um to 0.05 nA/um,
* and 80 um keeps 144 Ohm at ss 0 C with a 1.2 V gate.
xpass in gd out out sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=16 as=13 ad=13 ps=100 pd=100

* bias sink, 4 units of 5 nA
xmb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmb2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmb3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmb4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* out side, 10 nA
xms1 bg ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xms2 bg ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* in side, 30 nA
* The in side has twice the current density of the out side, which sets the
* turn-off offset at n UT ln 1.5, about 15 mV.
xmc1 c ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc2 c ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc3 c ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc4 c ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc5 c ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc6 c ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* common-gate pair, low Vt for headroom at 1.2 V, each in its own well
xm2 bg bg out out sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1a c bg in in sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1b c bg in in sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* excess current, mirrored 50 times onto the gate
xmn3 c c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmn4 gd c vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 nf=3 as=3.05 ad=3.05 ps=25 pd=25

* gate diode; the longer channel raises its threshold, so the pass device carries several hundred times its current
xmpd gd gd out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* 2 nA pull-up holds gd at out against the leakage of xmn4 while the comparator is off
xmpu gd bg out out sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26

* hold: gate to out, comparator output to vss
xmhi holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmhip holdb hold out out sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmhp gd holdb out out sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmhn c hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* conduction sense, 4 copies of the gate diode against 5 nA, 10 nA while cond is low
xmk1 k gd out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmk2 k gd out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmk3 k gd out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmk4 k gd out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmr1 k ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmr2 kh ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmrs k condb kh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* cond buffer
* k moves at nA, so the first inverter has long channels to limit its crossbar current.
xmi1n condb k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmi1p condb k out out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmi2n cond condb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* L = 0.2 because the idle output is low, and a 0.15 um PMOS leaks 22 nA/um at ff 70 C
xmi2p cond condb out out sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends ad
