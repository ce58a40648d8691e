* Solflip plain flip switch (kb, s0) and its driver

.subckt tg a b en vrec vss

* driver, en buffered in two stages
* enb drives the PMOS, ent the NMOS (about 0.25 pF)
* xdp2 is off while the switch is open, so it gets L = 0.2: at 0.15 um it leaked 56 nA at ff 70 C.
xdp1 enb en vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xdp2 ent enb vrec vrec sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdn2 ent enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* switch
* Standard-Vt NMOS, not low-Vt: the low-Vt device leaks 1.8 nA/um at ff 70 C against 1 pA/um.
* The gm/ID table gives 115 uA/um and Vth = 0.81 V at vgs = 1.2 (ss), so 2 Id/Vov is about 0.6 mS/um
* in triode; 160/0.15 gives 8 to 10 Ohm near 0 V with a plain 1.2 V gate at ss 0 C.
xmn a ent b vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 as=23.2 ad=23.2 ps=195 pd=195
* The PMOS only helps above mid-supply; L = 0.35 because the 0.15 um PMOS leaks 16 nA/um at ff 70 C.
xmp a enb b vrec sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4 as=5.8 ad=5.8 ps=48.6 pd=48.6
.ends tg

