Solflip active diode on the falling half of the loaded motional current

* loaded motional current peak at the corner's vrec
.param ipk = {vdd < 1.35 ? 58u : (vdd > 1.65 ? 39u : 47u)}

* The sense source carries the diode's output current, forward positive.
xad in outd 0 ib hold cond ad
vsense outd out 0

* from the peak at 0 to the zero crossing at 2.5 ms and on to 3.5 ms
iin 0 in sin(0 {ipk} 100 0 0 90)
cpeh in 0 100n

* C_L preset to vdd
cl out 0 10u
.ic v(out)={vdd} v(in)={vdd+0.02}

* bias from the bias cell on vrec, unused outputs loaded
xbias out 0 ib ib2 ib3 ib4 ib5 bias
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vhold hold 0 0

* Gear integration: under the trapezoidal method the current through vsense into C_L rings point
* to point, and the reverse-charge integral below takes only its positive part.
.option method=gear

* kit buffer as the sequencer's load on cond
xbuf cond 0 0 out out condbuf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save in out cond i(vsense)
tran 1u 3.5m
let half = v(out)[0]/2
let t_zero = 2.5m
meas tran t_fall when v(cond)=$&half fall=last
if t_fall > 0
  let cond_lead_us = 1e6*(t_zero - t_fall)
  echo "cond_lead_us = $&cond_lead_us"
end

* forward drop, averaged over the conduction
let vd = v(in) - v(out)
meas tran drop avg vd from=0.1m to=2.4m
let drop_mv = 1000*drop
echo "drop_mv = $&drop_mv"

* reverse charge after the zero crossing
* Not from the pass device's @m[id], which ngspice gives the same sign in both directions.
* Like the window's figure, it includes the comparator's own draw from out.
let irev = -i(vsense)
let qv = integ(irev*(irev gt 0)*(time gt t_zero))
let q_rev_nc = 1e9*qv[length(qv)-1]
echo "q_rev_nc = $&q_rev_nc"
.endc
.end
