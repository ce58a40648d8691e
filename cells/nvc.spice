* Solflip cross-coupled NMOS pair: each node clamps the other to vss

.subckt nvc p n vss
xmp p n vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 as=16 ad=16 ps=120 pd=120
xmn n p vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 as=16 ad=16 ps=120 pd=120
.ends nvc
