* Solflip clock: current-starved ring, about 125 kHz

.subckt ro clk vrec vss ib

* Bias, 20 nA in, 10 nA a stage
* l=4 units at 10 nA/um sit at gm/ID 23 (NMOS) and 17 (PMOS) in
* tools/tables/*_01v8_tt.csv, deep enough in weak inversion for 0.3 V headroom.
xmb1a ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb1b ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb3 pb pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Ring, five starved inverters
* Minimum-width l=1.4 inverters set about 5 fF a node, which with 10 nA
* gives the 125 kHz at 1.5 V.
xsp1 sp1 pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip1 r1 r5 sp1 vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin1 r1 r5 sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn1 sn1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsp2 sp2 pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip2 r2 r1 sp2 vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin2 r2 r1 sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn2 sn2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsp3 sp3 pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip3 r3 r2 sp3 vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin3 r3 r2 sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn3 sn3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsp4 sp4 pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip4 r4 r3 sp4 vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin4 r4 r3 sn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn4 sn4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsp5 sp5 pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip5 r5 r4 sp5 vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin5 r5 r4 sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn5 sn5 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Squaring buffer
* The first stage is starved too, so it draws at most 20 nA while the ring's
* slow edge crosses mid-rail, and drives only the small gate of the second.
xspb1 sqp pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xspb2 sqp pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xipb sq r5 sqp vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinb sq r5 sqn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnb1 sqn ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnb2 sqn ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpo clk sq vrec vrec sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xno clk sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* wire
cw_r1 r1 vss 2f
cw_r2 r2 vss 2f
cw_r3 r3 vss 2f
cw_r4 r4 vss 2f
cw_r5 r5 vss 2f
cw_sq sq vss 1f
cw_pb pb vss 3f
cw_ib ib vss 3f

.ends ro
