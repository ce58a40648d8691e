* Solflip peak detector: rise_p and rise_n are high while their piezo node rises

.subckt pkd p n vrec vss ib hold rise_p rise_n

* bias sink, 2 units of 2.25 nA from the 4.5 nA quarter unit
xmb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

xsp p n vrec vss ib hold rise_p pkd_side
xsn n p vrec vss ib hold rise_n pkd_side

.ends pkd

* One side: x is tracked onto h, y is the other piezo node
.subckt pkd_side x y vrec vss bn hold rise

* tail, one 2.25 nA unit
xmt s bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input pair
* The h side is low Vt and the x side regular at five times the current
* density, so the pair balances with h about 170 mV below x. That keeps
* the charger in saturation while x sits at vrec + 15 mV, and holds the
* pair off while x and h both rest near 0 V.
xm1 a h s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2 b x s vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* loads, low Vt and wide for 0.15 V of drain headroom at slow_cold
xm3 a a vrec vrec sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm4 c a vrec vrec sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm5 b b vrec vrec sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm6 o b vrec vrec sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* h side copy, sunk 1.5 times from o so that the leakage of xm6 at fast_hot never reaches the charger
xm7a c c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm7b c c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm8a o c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm8b o c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm8c o c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* excess of the x side, times 4 onto the charger's diode
xm9 o o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm10a d o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm10b d o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm10c d o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm10d d o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* charger and its copy, regular Vt so that both leak only fA when off
* w=0.84 for matching, since the copy against the charger sets the threshold
xm11 d d vrec vrec sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xm12 h d vrec vrec sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xm13a r d vrec vrec sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xm13b r d vrec vrec sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xm13c r d vrec vrec sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xm13d r d vrec vrec sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26

* hold capacitor, 4 pF
xch h vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* reset of h while y is high or during hold, and the charger held off during hold
xmry h y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrh h hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmoh o hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* reference, 0.47 nA while rise is high and 0.94 nA while it is low
* The copy carries four times the charger current, so rise falls below
* 0.12 nA into h, which is 0.03 mV/us on 4 pF.
xmk1 r bn vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=20 nf=1 as=0.15 ad=0.15 ps=1.62 pd=1.62
xmk2 rh bn vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=20 nf=1 as=0.15 ad=0.15 ps=1.62 pd=1.62
xmks r rb rh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* rise buffer
* The first stage pulls down through a 2.25 nA unit, so it trips a few
* hundred mV below vrec. r then has little to travel when the charger
* current fades, and the stage draws nothing while r rests at either rail.
xmi1p rb r vrec vrec sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmi1n rb r i1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmi1s i1 bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmi2n rise rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmi2p rise rb vrec vrec sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends pkd_side
