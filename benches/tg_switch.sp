Solflip plain switch: on-resistance near 0 V and off-leakage with vdd across

xsw a b en vrec 0 tg

vsupply vrec 0 {vdd}
ven en_source 0 0
xbuf en_source 0 0 vrec vrec en sky130_fd_sc_hd__buf_1

* each terminal: a source behind a resistor, and a test current into it
va a_source 0 0
ra a_source a 1
ia 0 a 0
vb b_source 0 0
rb b_source b 1
ib 0 b 0

* ngspice puts gmin across every junction, and the extraction splits the switch into one device a
* finger, so the default 1e-12 S would add 1.2 to 1.8 pA a finger and swamp the real leakage below 70 C.
.option gmin=1e-15

.control
set num_threads=1
op
let vdd_now = v(vrec)
set vdd_value = $&vdd_now

* on: one terminal held at 0 V, 100 uA into the other left free
alter ven dc = $vdd_value
set r_on_ohm = 0
foreach side 0 1
  if $side = 0
    alter ra = 1e9
    alter rb = 1e-3
    alter ia dc = 100u
    alter ib dc = 0
  else
    alter ra = 1e-3
    alter rb = 1e9
    alter ia dc = 0
    alter ib dc = 100u
  end
  op
  let r_side = abs(v(a) - v(b))/100u
  if r_side > $r_on_ohm
    set r_on_ohm = $&r_side
  end
end
echo "r_on_ohm = $r_on_ohm"

* off: vdd on one terminal, 0 V on the other, both held through 1 Ohm. A milliohm here leaves a
* rounding residue of about 1 pA in the source currents, as large as the leakage at slow_cold.
alter ven dc = 0
alter ia dc = 0
alter ib dc = 0
alter ra = 1
alter rb = 1
set i_off_na = 0
foreach side 0 1
  if $side = 0
    alter va dc = $vdd_value
    alter vb dc = 0
  else
    alter va dc = 0
    alter vb dc = $vdd_value
  end
  tran 100n 20u
  meas tran i_into_a avg i(va) from=10u to=20u
  meas tran i_into_b avg i(vb) from=10u to=20u
  let i_side = 1e9*max(abs(i_into_a), abs(i_into_b))
  if i_side > $i_off_na
    set i_off_na = $&i_side
  end
end
echo "i_off_na = $i_off_na"
.endc
.end
