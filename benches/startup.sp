Solflip bias start-up on a 10 us and a 100 ms vrec ramp

.param tramp=10u

vdd vrec 0 pwl 0 0 {tramp} {vdd}
xdut vrec 0 o1 o2 o3 o4 o5 bias

* block loads, each two l=4 diode units as in ro and reg
vm1 o1 l1 0
xl1a l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl1b l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vm2 o2 l2 0
xl2a l2 l2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2b l2 l2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vm3 o3 l3 0
xl3a l3 l3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3b l3 l3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vm4 o4 l4 0
xl4a l4 l4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl4b l4 l4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vm5 o5 l5 0
xl5 l5 l5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.control
set num_threads=1
save vdd#branch vm1#branch vm2#branch vm3#branch vm4#branch vm5#branch

* fast ramp, settled 300 us after its end
let tr = 10e-6
tran 20n 310u
let ifinal = vm1#branch[length(vm1#branch)-1]
let band = abs(vm1#branch - ifinal) - 0.1*abs(ifinal)
meas tran tlast when band=0 cross=last
let start_10us_us = (tlast - tr)*1e6
if start_10us_us < 0
  let start_10us_us = 0
end
let ib_adp_na = vm1#branch[length(vm1#branch)-1]*1e9
let ib_adn_na = vm2#branch[length(vm2#branch)-1]*1e9
let ib_ro_na = vm3#branch[length(vm3#branch)-1]*1e9
let ib_reg_na = vm4#branch[length(vm4#branch)-1]*1e9
let ib_pk_na = vm5#branch[length(vm5#branch)-1]*1e9
let iall = -vdd#branch
let last = length(iall)-1
let i_core_na = (iall[last] - vm1#branch[last] - vm2#branch[last] - vm3#branch[last] - vm4#branch[last] - vm5#branch[last])*1e9
set start_fast = "$&start_10us_us"
set ibadp = "$&ib_adp_na"
set ibadn = "$&ib_adn_na"
set ibro = "$&ib_ro_na"
set ibreg = "$&ib_reg_na"
set ibpk = "$&ib_pk_na"
set i_core = "$&i_core_na"

* slow ramp on a coarse step, settled 500 us after its end
alterparam tramp=100m
reset
let tr = 100e-3
tran 10u 100.5m 0 20u
let ifinal = vm1#branch[length(vm1#branch)-1]
let band = abs(vm1#branch - ifinal) - 0.1*abs(ifinal)
meas tran tlast when band=0 cross=last
let start_100ms_us = (tlast - tr)*1e6
if start_100ms_us < 0
  let start_100ms_us = 0
end

let start_10us_us = $start_fast
let start_us = start_10us_us
if start_100ms_us > start_us
  let start_us = start_100ms_us
end
echo "start_10us_us = $&start_10us_us"
echo "start_100ms_us = $&start_100ms_us"
echo "start_us = $&start_us"
echo "ib_adp_na = $ibadp"
echo "ib_adn_na = $ibadn"
echo "ib_ro_na = $ibro"
echo "ib_reg_na = $ibreg"
echo "ib_pk_na = $ibpk"
echo "i_core_na = $i_core"
.endc
.end
