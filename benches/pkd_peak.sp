* Solflip peak detector, short run: one half-sine on p, then one on n, lag of each rise output behind its peak

* timing
* Reset by hold until trst, then p rises from ton for half a period and n for the next half.
.param amp = {min(1.5, vdd)} w = 628.3185307 vlow = 5m
.param trst = 100u ton = 300u thalf = 5m tend = {ton + 2*thalf + 300u}
.csparam trst = {trst} ton = {ton} thalf = {thalf} tend = {tend}

* supplies, ramped in 10 us
vsb sb 0 pwl 0 0 10u {vdd}
vsk sk 0 pwl 0 0 10u {vdd}
vsl sl 0 pwl 0 0 10u {vdd}

* bias cell, the four unused outputs into diode loads
xbias sb 0 ua ub uc ud upk bias
xla ua ua 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb ub ub 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc uc uc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld ud ud 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* piezo nodes through 1 kOhm, the low one held at 5 mV
bpz pz 0 v = max(vlow, (time > ton && time < ton + 2*thalf) ? amp*sin(w*(time - ton)) : 0)
bnz nz 0 v = max(vlow, (time > ton && time < ton + 2*thalf) ? -amp*sin(w*(time - ton)) : 0)
rpz pz p 1k
rnz nz n 1k

* reset pulse through a kit buffer
vrst rst 0 pwl 0 {vdd} {trst} {vdd} {trst + 10n} 0
xbrst rst 0 0 sl sl hold sky130_fd_sc_hd__buf_1

* device
xdut p n sk 0 upk hold rise_p rise_n pkd

* loads: the sequencer's input buffers
xbrp rise_p 0 0 sl sl seq_p sky130_fd_sc_hd__buf_1
xbrn rise_n 0 0 sl sl seq_n sky130_fd_sc_hd__buf_1
cseq_p seq_p 0 5f
cseq_n seq_n 0 5f

.control
set num_threads=1
save p n rise_p rise_n sk
* a 0.2 us step gives the lag of a 50 ns step within 0.03 us, four times faster
tran 0.2u $&tend 0 0.2u

let half = 0.5*v(sk)[length(v(sk)) - 1]
let t_pk_p = ton + thalf/2
let t_pk_n = ton + 3*thalf/2
let t_mid = ton + thalf

* edges after reset: each output rises and falls once in its own half, and stays low in the other
let n_pts = length(time)
let t_now = time[1, n_pts - 1]
let up_p = (v(rise_p) gt half)
let up_n = (v(rise_n) gt half)
let step_p = abs(up_p[1, n_pts - 1] - up_p[0, n_pts - 2])
let step_n = abs(up_n[1, n_pts - 1] - up_n[0, n_pts - 2])
let in_p = (t_now gt trst)*(t_now lt t_mid)
let in_n = (t_now ge t_mid)
let edges_p = floor(mean(step_p*in_p)*length(t_now) + 0.5)
let edges_n = floor(mean(step_n*in_n)*length(t_now) + 0.5)
let stray_p = floor(mean(step_p*in_n)*length(t_now) + 0.5)
let stray_n = floor(mean(step_n*in_p)*length(t_now) + 0.5)
let extra_edges = abs(edges_p - 2) + abs(edges_n - 2) + stray_p + stray_n

* lag of each fall behind its peak; a missing fall reads as the start of its half
let t_fall_p = 0
meas tran t_fall_p when v(rise_p)=half fall=last from=$&trst to=$&t_mid
if t_fall_p = 0
  let t_fall_p = ton
end
let t_fall_n = 0
meas tran t_fall_n when v(rise_n)=half fall=last from=$&t_mid to=$&tend
if t_fall_n = 0
  let t_fall_n = t_mid
end
let lag_p_us = (t_fall_p - t_pk_p)*1e6
let lag_n_us = (t_fall_n - t_pk_n)*1e6

* the lag that comes nearer the -300 to 100 us window's edge
let lag_us = lag_p_us
if min(lag_n_us + 300, 100 - lag_n_us) < min(lag_p_us + 300, 100 - lag_p_us)
  let lag_us = lag_n_us
end

echo "lag_us = $&lag_us"
echo "lag_p_us = $&lag_p_us"
echo "lag_n_us = $&lag_n_us"
echo "extra_edges = $&extra_edges"
.endc
.end
