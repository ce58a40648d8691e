* Solflip peak detector: lag of rise behind the piezo peaks, spurious edges and supply current

* timeline
* Two periods at a1 and two at 0.8 V, then a flip 150 us after a peak of p, with n
* rising from 2/3 of the peak at 0.5 mV/us to a 2 ms plateau at vdd + 15 mV, one
* more period, and last a ramp of p at 0.5 mV/us that slows to 0.02 mV/us.
.param a1 = {min(1.5, vdd)} a2 = 0.8 omega = 628.3185307
.param vlow = 5m vtop = {vdd + 15m} eta = {2/3}
.param tinit = 50u
.param tflip = 42.65m tflip_end = {tflip + 288u}
.param tclamp = {tflip_end + (vtop - eta*a1) / 500}
.param tfall = {tclamp + 2m} tp_start = {tfall + 2.5m}
.param tn_start = {tp_start + 5m} tramp = {tn_start + 5m}
.param tslow = {tramp + 2m} tramp_fall = {tslow + 3m} tstop = {tramp_fall + 3m}
.csparam a1 = {a1} tinit = {tinit} tflip = {tflip} tflip_end = {tflip_end} tclamp = {tclamp}
.csparam tfall = {tfall} tp_start = {tp_start} tn_start = {tn_start} tramp = {tramp} tslow = {tslow}
.csparam tramp_fall = {tramp_fall} tstop = {tstop}

* supplies, each ramped in 10 us
vbias vb 0 pwl 0 0 10u {vdd}
vblock vk 0 pwl 0 0 10u {vdd}
vload vl 0 pwl 0 0 10u {vdd}

xbias vb 0 ib1 ib2 ib3 ib4 ibpk bias
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vib ibpk ib 0

* piezo nodes, the low one held at 5 mV as the NMOS pair does
bp psrc 0 v = max(vlow,
+ time < 20m ? a1*sin(omega*time) :
+ time < 40m ? a2*sin(omega*time) :
+ time < tflip ? a1*sin(omega*time) :
+ time < tflip_end ? a1*sin(omega*tflip)*(tflip_end - time)/288u :
+ time < tp_start ? 0 :
+ time < tn_start ? a1*sin(omega*(time - tp_start)) :
+ time < tramp ? 0 :
+ time < tslow ? 500*(time - tramp) :
+ time < tramp_fall ? 1 + 20*(time - tslow) :
+ time < tstop - 0.5m ? 1.06*cos(omega*(time - tramp_fall)) : 0)
bn nsrc 0 v = max(vlow,
+ time < 20m ? -a1*sin(omega*time) :
+ time < 40m ? -a2*sin(omega*time) :
+ time < tflip ? 0 :
+ time < tflip_end ? eta*a1*(time - tflip)/288u :
+ time < tclamp ? eta*a1 + 500*(time - tflip_end) :
+ time < tfall ? vtop :
+ time < tp_start ? vtop*cos(omega*(time - tfall)) :
+ time < tn_start ? 0 :
+ time < tramp ? a1*sin(omega*(time - tn_start)) : 0)
rp psrc p 1k
rn nsrc n 1k

* hold from the sequencer's output buffer: reset at start, then one flip
vhold holdsrc 0 pwl 0 {vdd} {tinit} {vdd} {tinit + 10n} 0 {tflip} 0 {tflip + 10n} {vdd}
+ {tflip_end} {vdd} {tflip_end + 10n} 0
xbhold holdsrc 0 0 vl vl hold sky130_fd_sc_hd__buf_1

xdut p n vk 0 ib hold rise_p rise_n pkd

* sequencer's input buffers
xbp rise_p 0 0 vl vl rise_p_seq sky130_fd_sc_hd__buf_1
xbn rise_n 0 0 vl vl rise_n_seq sky130_fd_sc_hd__buf_1
cseqp rise_p_seq 0 5f
cseqn rise_n_seq 0 5f

.control
set num_threads=1
save p n hold rise_p rise_n vk vblock#branch vib#branch
* 0.2 us gave the same figures as 50 ns, whose edges of rise into the kit buffers were resolved
tran 0.1u $&tstop 0 0.2u

let vmid = 0.5*v(vk)[length(v(vk)) - 1]
let npts = length(time)
let tt = time[1, npts - 1]

* supply current, block and its unit, worst of the four sine periods
let i_na = 0
let k = 0
while k < 4
  let t0 = k*10m
  let t1 = t0 + 10m
  meas tran iblock avg vblock#branch from=$&t0 to=$&t1
  meas tran iunit avg vib#branch from=$&t0 to=$&t1
  let i_period = (-iblock + iunit)*1e9
  if i_period > i_na
    let i_na = i_period
  end
  let k = k + 1
end

* rising and falling edges of each rise output, as 0/1 vectors over tt
let high_p = v(rise_p) gt vmid
let high_n = v(rise_n) gt vmid
let up_p = high_p[1, npts - 1]*(1 - high_p[0, npts - 2])
let down_p = high_p[0, npts - 2]*(1 - high_p[1, npts - 1])
let up_n = high_n[1, npts - 1]*(1 - high_n[0, npts - 2])
let down_n = high_n[0, npts - 2]*(1 - high_n[1, npts - 1])

* windows: start, end, high node (1 for p, 2 for n, 0 during hold) and peak (0 for none)
* While a window's node is high it owns one rising and one falling edge;
* any other edge in it, on either output, is spurious.
compose w_start values $&tinit 5m 10m 15m 20m 25m 30m 35m 40m $&tflip $&tflip_end $&tp_start $&tn_start $&tramp
compose w_end values 5m 10m 15m 20m 25m 30m 35m 40m $&tflip $&tflip_end $&tp_start $&tn_start $&tramp $&tstop
compose w_node values 1 2 1 2 1 2 1 2 1 0 2 1 2 1
let pk_p = $&tp_start + 2.5m
let pk_n = $&tn_start + 2.5m
compose w_peak values 2.5m 7.5m 12.5m 17.5m 22.5m 27.5m 32.5m 37.5m 42.5m 0 0 $&pk_p $&pk_n 0

let spurious_edges = 0
let lag_us = 0
let lag_early_us = 1e6
let lag_late_us = -1e6
let worst_margin = 1e6
let k = 0
while k < length(w_start)
  let inside = (tt ge w_start[k])*(tt lt w_end[k])
  let rises_p = floor(mean(up_p*inside)*length(tt) + 0.5)
  let falls_p = floor(mean(down_p*inside)*length(tt) + 0.5)
  let rises_n = floor(mean(up_n*inside)*length(tt) + 0.5)
  let falls_n = floor(mean(down_n*inside)*length(tt) + 0.5)
  if w_node[k] eq 1
    let spurious_edges = spurious_edges + abs(rises_p - 1) + abs(falls_p - 1) + rises_n + falls_n
    let fall_at = vecmax(down_p*inside*tt)
  else
    if w_node[k] eq 2
      let spurious_edges = spurious_edges + abs(rises_n - 1) + abs(falls_n - 1) + rises_p + falls_p
      let fall_at = vecmax(down_n*inside*tt)
    else
      let spurious_edges = spurious_edges + rises_p + falls_p + rises_n + falls_n
    end
  end

  * a missing fall reads as the window's start, far ahead of the peak
  if w_peak[k] > 0
    let lag = (fall_at - w_peak[k])*1e6
    if fall_at eq 0
      let lag = (w_start[k] - w_peak[k])*1e6
    end
    let margin = min(lag + 300, 100 - lag)
    if margin < worst_margin
      let worst_margin = margin
      let lag_us = lag
    end
    let lag_early_us = min(lag_early_us, lag)
    let lag_late_us = max(lag_late_us, lag)
  end
  let k = k + 1
end

* fall of rise_n after n reaches the plateau
let inside = (tt ge $&tflip_end)*(tt lt $&tp_start)
let plateau_fall_us = (vecmax(down_n*inside*tt) - $&tclamp)*1e6

echo "i_na = $&i_na"
echo "lag_us = $&lag_us"
echo "lag_early_us = $&lag_early_us"
echo "lag_late_us = $&lag_late_us"
echo "spurious_edges = $&spurious_edges"
echo "plateau_fall_us = $&plateau_fall_us"
.endc
.end
