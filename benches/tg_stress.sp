Solflip ka switch: gate oxide stress through a share phase and a return phase

vsupply vrec 0 {vdd}
vground vss 0 0
ven en_source 0 pwl 0 0 10u 0 10.002u {vdd} 34u {vdd} 34.002u 0 70u 0 70.002u {vdd} 94u {vdd} 94.002u 0
xbuf en_source 0 0 vrec vrec en sky130_fd_sc_hd__buf_1
xdut a b en vrec vss tgboost

* flying capacitor at a, piezo node at b
* The share closes with b at V_before (vdd + 20 mV) and a at the level of the flip's step, which the
* control block sweeps over the steady-state levels.
.param v_before = {vdd + 0.02}
.param level = 0
cfly a 0 100n
cpiezo b 0 100n
.ic v(a)={level * v_before} v(b)={v_before}

* between the phases the capacitor is set to vdd and the other node to 0
vreset reset 0 pwl 0 0 40u 0 40.1u 1 60u 1 60.1u 0
sseta a vrec reset 0 preset
ssetb b 0 reset 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Gear integration: under the trapezoidal rule en and enb rang from point to point after each edge of en,
* which read as about 60 mV of gate stress that no step size removed.
.option method=gear

.control
set num_threads=1
save a b en vrec vss xdut.enb xdut.ent xdut.xoff xdut.nand xdut.x xdut.y xdut.g xdut.t
let stress_max_v = 0
let stress_thick_v = 0
let stress_level = 0
let share_gap_mv = 0
let return_gap_mv = 0

foreach fraction 0 0.1666667 0.3333333 0.5 0.6666667
  alterparam level = $fraction
  reset
  tran 10n 110u 0 50n

  * thin oxide: gate, then drain, source and body of each device
  let position = 0
  foreach node en xdut.enb vrec vrec  en xdut.enb vss vss
  + xdut.enb xdut.ent vrec vrec  xdut.enb xdut.ent vss vss  xdut.ent vss vss vss
  + en xdut.xoff vrec vrec  xdut.ent xdut.xoff vrec vrec  en xdut.xoff xdut.nand vss
  + xdut.ent xdut.nand vss vss  xdut.xoff vss vss vss  xdut.xoff xdut.x vss vss
  + b xdut.y a xdut.x  a xdut.y b xdut.x  xdut.g xdut.y xdut.x xdut.x
  + xdut.g xdut.x a xdut.x  xdut.g xdut.x b xdut.x  xdut.g a b xdut.x
    if position = 0
      set gate = $node
    else
      let stress = vecmax(abs(v($gate) - v($node)))
      if stress > stress_max_v
        let stress_max_v = stress
        let stress_level = $fraction
      end
    end
    let position = (position + 1) % 4
  end

  * thick oxide
  let position = 0
  foreach node xdut.g xdut.t vrec xdut.t  xdut.enb xdut.g vss vss  xdut.enb xdut.g xdut.t xdut.t
    if position = 0
      set gate = $node
    else
      let stress = vecmax(abs(v($gate) - v($node)))
      if stress > stress_thick_v
        let stress_thick_v = stress
      end
    end
    let position = (position + 1) % 4
  end

  * share and return outcome at this level
  meas tran a_share find v(a) at=33u
  meas tran b_share find v(b) at=33u
  meas tran a_return find v(a) at=93u
  meas tran b_return find v(b) at=93u
  let share_gap = abs(a_share - b_share) * 1e3
  let return_gap = abs(a_return - b_return) * 1e3
  echo "level $fraction of v_before: share gap $&share_gap mV, return gap $&return_gap mV"
  if share_gap > share_gap_mv
    let share_gap_mv = share_gap
  end
  if return_gap > return_gap_mv
    let return_gap_mv = return_gap
  end
end

echo "stress_max_v = $&stress_max_v"
echo "stress_thick_v = $&stress_thick_v"
echo "stress_level = $&stress_level"
echo "share_gap_mv = $&share_gap_mv"
echo "return_gap_mv = $&return_gap_mv"
.endc
.end
