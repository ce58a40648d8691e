Solflip active diode turn-off offset, slow ramp of in through out

xad in out 0 ib hold cond ad

* out held at vdd, in ramped from 40 mV above it to 10 mV below in 4 ms
vout out 0 {vdd}
vin src 0 pwl(0 {vdd+0.04} 0.2m {vdd+0.04} 4.2m {vdd-0.01})
rin src in 10

* bias from the bias cell on vrec, unused outputs loaded
xbias out 0 ib ib2 ib3 ib4 ib5 bias
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vhold hold 0 0

* kit buffer as the sequencer's load on cond
xbuf cond 0 0 out out condbuf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save in out cond
tran 2u 4.2m
let vd = v(in) - v(out)
let half = v(out)[0]/2
meas tran t_off when v(cond)=$&half fall=1
if t_off > 0
  meas tran vd_off find vd at=t_off
  let offset_mv = 1000*vd_off
  echo "offset_mv = $&offset_mv"
end
.endc
.end
