* Solflip shunt regulator: vrec held at 2 x vref

.subckt reg vrec vss vref ib
xcore vrec vss vref ib gate reg_ota
xshunt vrec vss gate reg_shunt
.ends reg

* Divider and OTA, output to the shunt gate
.subckt reg_ota vrec vss vref ib gate

* Bias, 20 nA in, 10 nA PMOS reference, 20 nA tail
* gm/ID 23 at 10 nA/um for the l=4 NMOS units (tools/tables/nfet_01v8_tt.csv)
xmb1a ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb1b ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb3 pb pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt1 tail pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt2 tail pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Input pair, low Vt for headroom at 0.75 V common mode, well at the tail
* 1.25 nA/um gives gm/ID 22 and gm/gds 80 at l=2 (pfet_01v8_lvt_tt.csv), so
* with the l=8 mirror the OTA gain lands near 60, inside the 60 to 150 window.
xmi1 da mid tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmi2 gate vref tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Mirror load
xml1 da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xml2 gate da vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Divider by two, each PMOS in its own well
* W/L = 0.2 keeps the divider in weak inversion at ff 70 C and 1.8 V (11 nA, against
* 278 nA at 10/2), and the 80 um2 gate matches better than the first cut.
xmd1 mid mid vrec vrec sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmd2 vss vss mid mid sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* The MIM pair keeps the divider at one half above its own pole, which
* falls to a few hundred Hz at ss, where the diodes carry about 30 pA.
xcdt vrec mid sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcdb mid vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends reg_ota

* NMOS shunt, 36 to 50 fF of gate over 1 to 60 uA, below the 0.12 pF limit
* gm/ID 14 at 3 uA/um and l=0.5 (nfet_01v8_tt.csv) sets 60 uA near 0.7 V of gate
.subckt reg_shunt vrec vss gate
xms vrec gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
.ends reg_shunt
