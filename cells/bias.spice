* Solflip bias: beta multiplier, 20 nA units sourced from vrec

.subckt bias vrec vss ib_adp ib_adn ib_ro ib_reg ib_pk

* PMOS mirror, 10 nA/um at l=4, gm/ID 17 (tools/tables/pfet_01v8_tt.csv)
xmp1 ng pg vrec vrec sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp2 pg pg vrec vrec sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* NMOS pair, K = 4, gm/ID 24 and 26 at 10 and 2.5 nA/um (nfet_01v8_tt.csv)
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn2a pg ng ns vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn2b pg ng ns vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn2c pg ng ns vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn2d pg ng ns vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Degeneration, n UT ln 4 of about 45 mV across 2.2 MOhm of high_po
* The current goes as T/R, so it spreads from 15 nA (slow_cold, R high) to
* 27 nA (fast_hot, R low) around 20 nA at typical.
xr1 ns r1 vss sky130_fd_pr__res_high_po_0p35 l=225
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=225
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=225
xr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=225
xr5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=225
xr6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=225
xr7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=225
xr8 r7 r8 vss sky130_fd_pr__res_high_po_0p35 l=225
xr9 r8 r9 vss sky130_fd_pr__res_high_po_0p35 l=225
xr10 r9 vss vss sky130_fd_pr__res_high_po_0p35 l=225

* Start-up
* x starts at 0 on the cap and holds xms on until the core runs, then xmx
* charges x to vrec and xms carries no current. After a dip, x only falls to
* the dip level, so xms is low Vt and still injects at vrec - 0.6 V (slow_cold);
* its length keeps the off-leakage into ng at 0.3% at fast_hot.
xms ng x vrec vrec sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmx x pg vrec vrec sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Outputs
xmo1 ib_adp pg vrec vrec sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmo2 ib_adn pg vrec vrec sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmo3 ib_ro pg vrec vrec sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmo4 ib_reg pg vrec vrec sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* a quarter unit at the same width, since narrow PMOS shift threshold; the peak detector has 20 nA in all
xmo5 ib_pk pg vrec vrec sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends bias
