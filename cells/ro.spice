* Solflip clock: current-starved ring, about 125 kHz

.subckt ro clk vrec vss ib

* Bias, 20 nA in, 10 nA to the p side
* l=4 units at 10 nA/um sit at gm/ID 23 (NMOS) and 17 (PMOS) in
* tools/tables/*_01v8_tt.csv, deep enough in weak inversion for 0.3 V headroom.
xmb1a ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb1b ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb3 pb pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Ring, five starved inverters, sized on the extraction for 125 kHz at typical
* xsp: 0.42 um strips at l=3 carry about 16 nA at typical (39 nA/um, gm/ID 16,
*   a DC run; narrow strips carry more per um than the W=1 table), three times
*   the n side. With the p side the stronger, the fast 1.8 V crossing runs at
*   0.57 of the fast 1.2 V one, against 0.39 with both sides at 10 nA.
* xip: plain l=1, since low-Vt p switches ran the slow 1.2 V corners far
*   faster than the 1.8 V ones.
* xin: low-Vt l=0.5, the least gate charge on a ring node, and the narrower
*   spread between 1.2 and 1.8 V of the two thresholds.
* xsn: 0.42 um at l=4 like the reference, about 6 nA at typical (14 nA/um,
*   gm/ID 23).
xsp1 sp1 pb vrec vrec sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xip1 r1 r5 sp1 vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin1 r1 r5 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn1 sn1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp2 sp2 pb vrec vrec sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xip2 r2 r1 sp2 vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin2 r2 r1 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn2 sn2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp3 sp3 pb vrec vrec sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xip3 r3 r2 sp3 vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin3 r3 r2 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn3 sn3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp4 sp4 pb vrec vrec sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xip4 r4 r3 sp4 vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin4 r4 r3 sn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn4 sn4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp5 sp5 pb vrec vrec sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xip5 r5 r4 sp5 vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin5 r5 r4 sn5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn5 sn5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Schmitt trigger
* A starved inverter (20 nA) drives a, and a starved latch (b with a 10 nA
* keeper) holds a against it. a moves only once the ring node is well past
* mid-rail, and once b has followed, the keeper pushes the same way, so
* kickback from the later stages cannot turn an edge back. The feedback ends
* on a, never on the ring node, which still sees one gate.
xspa1 sap pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xspa2 sap pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xipa a r5 sap vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xina a r5 san vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsna1 san ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsna2 san ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xspb1 sbp pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xspb2 sbp pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xipb b a sbp vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinb b a sbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnb1 sbn ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnb2 sbn ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xspk skp pb vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xipk a b skp vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xink a b skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnk skn ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Output driver
* Starved at 100 nA, so its crowbar lasts only while b slews, and c moves in
* tens of ns, which keeps the crowbar of the unstarved xpo/xno small.
xspc scp pb vrec vrec sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xipc c b scp vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinc c b scn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsnc scn ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpo clk c vrec vrec sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xno clk c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends ro
