Solflip bias brown-out: vrec from vdd down to 0.6 V and back within 1 ms

vdd vrec 0 pwl 0 0 10u {vdd} 300u {vdd} 500u 0.6 1.1m 0.6 1.3m {vdd}
xdut vrec 0 o1 o2 o3 o4 o5 bias

* block loads, each two l=4 diode units as in ro and reg
vm1 o1 l1 0
xl1a l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl1b l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2a o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2b o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3a o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3b o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl4a o4 o4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl4b o4 o4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl5 o5 o5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.control
set num_threads=1
save vm1#branch
tran 100n 1.8m 0 1u

* recovery: last exit from 10% of the final current after vrec is back
let back = 1.3m
let ifinal = vm1#branch[length(vm1#branch)-1]
let before = vm1#branch[0]
meas tran i_before avg vm1#branch from=200u to=300u
let band = abs(vm1#branch - ifinal) - 0.1*abs(ifinal)
meas tran tlast when band=0 cross=last
let recover_us = (tlast - back)*1e6
if recover_us < 0
  let recover_us = 0
end
let ib_na = ifinal*1e9
let ib_before_na = i_before*1e9
echo "recover_us = $&recover_us"
echo "ib_na = $&ib_na"
echo "ib_before_na = $&ib_before_na"
.endc
.end
