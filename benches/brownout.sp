Solflip bias brown-out: vrec from vdd down to a dip and back within 1 ms, dips from 0.3 V to vdd - 0.1 V

.param vdip = 0.3
.csparam vtop = {vdd}
vdd vrec 0 pwl 0 0 10u {vdd} 300u {vdd} 500u {vdip} 1.1m {vdip} 1.3m {vdd}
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

* recovery: last time outside 10% of the final current after vrec is back, worst over the dips
let back = 1.3m
let recover_us = 0
let ib_na = 1e6
let worst_dip_v = 0
let dip = 0.3
while dip < vtop - 0.05
  alterparam vdip = $&dip
  reset
  tran 100n 1.8m 0 1u
  let ifinal = vm1#branch[length(vm1#branch)-1]
  let band = abs(vm1#branch - ifinal) - 0.1*abs(ifinal)
  let recover = (vecmax((band gt 0)*time) - back)*1e6
  if recover < 0
    let recover = 0
  end
  let dipped = vecmin(vm1#branch + 1 - (time gt 0.7m)*(time lt 1.1m))
  echo "dip $&dip V: ib $&dipped A at the bottom, $&ifinal A after, recovered $&recover us after vrec"
  if recover > recover_us
    let recover_us = recover
    let worst_dip_v = dip
  end
  if ifinal*1e9 < ib_na
    let ib_na = ifinal*1e9
  end
  let dip = dip + 0.1
end
echo "recover_us = $&recover_us"
echo "worst_dip_v = $&worst_dip_v"
echo "ib_na = $&ib_na"
.endc
.end
