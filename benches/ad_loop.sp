Solflip active diode regulation loop, broken at the pass gate

.param iload=1u

* ad with its pass gate opened and gd brought out: gp drives the pass channel, and a
* copy of the pass device on held nodes (inl, outl) keeps the gate load on gd
xad in out 0 ib hold cond gd gp inl outl ad_open
lbreak gd gp 1e9
cinj inj gp 1
vinj inj 0 dc 0 ac 1
vinl inl 0 {vdd}
voutl outl 0 {vdd}

* piezo node: loaded motional current into C_peh
iin 0 in {iload}
cpeh in 0 100n

* C_L at vdd; the inductor holds its DC level and leaves it free in AC
cl out 0 10u
lsup out sup 1e6
vsup sup 0 {vdd}

* bias from the bias cell, unused outputs loaded
xbias sup 0 ib ib2 ib3 ib4 ib5 bias
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vhold hold 0 0

.control
set num_threads=1
save in out gd gp

* 1 uA
op
let vin_op = v(in)
set vinop = "$&vin_op"
alter vinl dc = $vinop
ac dec 20 1 100meg
let loop = -v(gd)/v(gp)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let g0_1u_db = loopdb[0]
meas ac f1 when loopdb=0 fall=1
meas ac ph1 find loopph when loopdb=0 fall=1
let pm_1u_deg = 180 + ph1
set pm1 = "$&pm_1u_deg"
set fc1 = "$&f1"
set gdc1 = "$&g0_1u_db"

* 60 uA
alterparam iload=60u
reset
op
let vin_op = v(in)
set vinop = "$&vin_op"
alter vinl dc = $vinop
ac dec 20 1 100meg
let loop = -v(gd)/v(gp)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let g0_60u_db = loopdb[0]
let f60 = 0
let pm_60u_deg = 180
* In deep triode the pass device's own conductance can outweigh the loop's, so
* the gain may never reach 1; then there is no crossing and the margin is 180.
if vecmax(loopdb) > 0
  meas ac f60 when loopdb=0 fall=1
  meas ac ph60 find loopph when loopdb=0 fall=1
  let pm_60u_deg = 180 + ph60
end
let pm_1u_deg = $pm1
let pm_deg = pm_1u_deg
if pm_60u_deg < pm_deg
  let pm_deg = pm_60u_deg
end
echo "g0_1u_db = $gdc1"
echo "fc_1u_hz = $fc1"
echo "pm_1u_deg = $pm1"
echo "g0_60u_db = $&g0_60u_db"
echo "fc_60u_hz = $&f60"
echo "pm_60u_deg = $&pm_60u_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
