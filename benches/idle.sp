* Solflip idle draw: the whole IP with the piezo at rest and the sequencer in Icarus, for the window's model
.param amp = 0 phase_deg = 0 im0 = 0 vcm0 = 0 vpeh0 = 0
.param vfly1 = 0 vfly2 = 0 vfly3 = 0 vfly4 = 0
* en rises once the blocks have settled, as in the start bench, so no start-up pulse on cond fires a flip
.param en_delay = 50u
.include whole_ip.inc

* The blocks start from rest, so the draw is taken once the bias has settled.
.csparam idle_from = 120u
.csparam idle_to = 160u

* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices; the bridges and d_cosim need no
* tighter step than the transistors, and 7 took the typical windows 17 % less CPU, figures within 0.002 nC
.control
set num_threads=1
set xtrtol=7
save i(vcl) v(xcore.hold_sw)
tran 0.2u $&idle_to 0 0.1u uic
meas tran draw avg i(vcl) from=$&idle_from to=$&idle_to
meas tran hold_max max v(xcore.hold_sw) from=$&idle_from to=$&idle_to

* a flip in the span is no idle state, and then no figure is printed
let i_na = -draw*1e9
if hold_max < 0.1
  echo "i_na = $&i_na"
end
echo "hold_max_v = $&hold_max"
.endc
