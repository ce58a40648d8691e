Solflip regulator, vrec against input current at vref = 0.75 V

xbias vrec 0 ib1 ib2 ib3 ibr ib5 bias
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdut vrec_dut 0 vref ibr reg
vdut vrec vrec_dut 0

* reference through 100 kOhm
vref vrs 0 0.75
rref vrs vref 100k

* 1 uA stands in for the IP's own draw
cl vrec 0 10u
iown 0 vrec 1u
iin 0 vrec 0

* vrec forced for the shunt's curve, open while the regulation is swept
vforce force 0 1.5
rforce force vrec 1e12

.control
set num_threads=1
save vrec i(vdut)
dc iin 0 60u 5u
let err = abs(v(vrec) - 1.5)/1.5*100
meas dc error_pct max err
meas dc vrec_min_v min v(vrec)
meas dc vrec_max_v max v(vrec)
meas dc vrec_zero_v find v(vrec) at=0
meas dc vrec_full_v find v(vrec) at=60u

* the block's draw against a forced vrec, divider and OTA included
alter rforce = 1m
dc vforce 1.4 1.6 2m
set wr_singlescale
set wr_vecnames
wrdata shunt.txt v(vrec) i(vdut)
.endc
.end
