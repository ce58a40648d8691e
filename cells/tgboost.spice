* Solflip ka switch: NMOS gate bootstrapped from the lower terminal

.subckt tgboost a b en vrec vss

* driver
* x is released only after g is up and grounded again as soon as en falls, which keeps the
* bottom plate from being pulled below vss while the capacitor shares charge with g. The slow
* second inverter (7 ns at fast_hot) delays the release, and the NAND makes the return immediate.
xdp1 enb en vrec vrec sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdn1 enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdp2 ent enb vrec vrec sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdn2 ent enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdc vss ent vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdp3 xoff en vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp4 xoff ent vrec vrec sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn3 xoff en nand vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn4 nand ent vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdx vss xoff vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* bootstrap capacitor, top t and bottom x
* 2 pF against about 0.3 pF on g keeps the boost near 0.87 vrec (1.57 V at fast_hot).
xcb t x sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* precharge while open: t to vrec, x and g to vss
* Thick oxide for the devices between g or t and a fixed rail: g and t reach 2 vrec.
xmtc t g vrec t sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmgo g enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmxo x xoff vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 as=1.74 ad=1.74 ps=13.2 pd=13.2

* boost: the charged capacitor lifts g to x + vrec
xmtg g enb t t sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bottom plate follows the lower of a and b
* The cross-coupled pair pulls x to the lower terminal once the two differ by a threshold,
* so g never exceeds the lower terminal by more than vrec. Below that difference the long
* bleed devices hold x near the middle, which costs at most half a threshold of stress.
xmsa y b a x sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmsb y a b x sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmsy y g x x sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmba x g a x sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmbb x g b x sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58

* switch, in an isolated p-well (deep n-well at vrec) tied to x
* With the body at x there is no body effect: 0.74 mS/um at a 1.2 V gate, ss 0 C, flat over
* 0 to vrec (13.5 Ohm at 100 um). 80 um gives about 20 Ohm at the reduced boost.
xmn a g b x sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 as=11.6 ad=11.6 ps=98.3 pd=98.3
.ends tgboost
