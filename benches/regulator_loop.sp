Solflip regulator loop gain, broken at the shunt gate

.param iextra=0

xbias vrec 0 ib1 ib2 ib3 ibr ib5 bias
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reg with its shunt gate opened (benches/regulator_loop.py): the OTA drives gate and the shunt takes gp,
* joined at DC through the inductor; a copy of the shunt on vload keeps the OTA's load
vmdut vrec vdut 0
vmib ibr ibdut 0
xdut vdut 0 vref ibdut gate gp vload reg_open
lbreak gate gp 1e12
cinj inj gp 1
vinj inj 0 dc 0 ac 1
vload vload 0 1.5

vref vrs 0 0.75
rref vrs vref 100k

cl vrec 0 10u
iown 0 vrec 1u
iin 0 vrec {iextra}

.control
set num_threads=1
save gate gp vrec vmdut#branch vmib#branch vload#branch

* OTA and divider current, with the bias unit that it sinks: the block's draw less its shunt's, which
* the copy on vload carries at the same gate
op
let i_ota_na = (vmdut#branch + vload#branch + vmib#branch)*1e9
let ib_reg_na = vmib#branch*1e9
let vrec_v = v(vrec)
set iota = "$&i_ota_na"
set ibreg = "$&ib_reg_na"
set vrecop = "$&vrec_v"

ac dec 20 10m 100meg
let loop = -v(gate)/v(gp)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac f0 when loopdb=0 fall=1
meas ac ph0 find loopph when loopdb=0 fall=1
let pm_0u_deg = 180 + ph0
let fc_0u_hz = f0
let g0_0u_db = loopdb[0]
set pm0 = "$&pm_0u_deg"
set fc0 = "$&fc_0u_hz"
set gdc0 = "$&g0_0u_db"

alterparam iextra=60u
reset
ac dec 20 10m 100meg
let loop = -v(gate)/v(gp)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac f60 when loopdb=0 fall=1
meas ac ph60 find loopph when loopdb=0 fall=1
let pm_60u_deg = 180 + ph60
let pm_0u_deg = $pm0
let pm_deg = pm_0u_deg
if pm_60u_deg < pm_deg
  let pm_deg = pm_60u_deg
end
echo "pm_0u_deg = $pm0"
echo "fc_0u_hz = $fc0"
echo "pm_60u_deg = $&pm_60u_deg"
echo "fc_60u_hz = $&f60"
echo "pm_deg = $&pm_deg"
echo "vrec_v = $vrecop"
echo "ib_reg_na = $ibreg"
echo "i_ota_na = $iota"
.endc
.end
