Solflip switch bank: capacitor loop resistance over the signal range, and off-leakage

* One bank. The control block closes one pair of switches a run and ramps the ka side 0 to vdd with a
* 100 uA test current round the loop, then runs the bank with every switch open for its leakage.
.include ../cells/tgbank.spice

.param itest = 100u
.param rwire = 5

* run settings: the closed pair (switches 2 pair - 1 and 2 pair, or s0 alone for pair 0, none for -1),
* the ka level at the start and end of the ramp, and the hold of p and n for the leakage runs
.param pair = 1
.param level_start = 0
.param level_end = {vdd}
.param hold = 1e12
.param direction = {pair < 1 ? 0 : (pair - 2 * floor(pair / 2) > 0.5 ? 1 : -1)}

vsupply vrec 0 {vdd}
vlevel lev 0 pwl 0 {level_start} 0.5m {level_start} 4.5m {level_end} 5m {level_end}
ven en_source 0 pwl 0 0 0.1m 0 0.101m {vdd}
xbuf en_source 0 0 vrec vrec en sky130_fd_sc_hd__buf_1

* switch k closes when floor((k + 1) / 2) equals pair
esw0 sw0 0 en 0 {pair == 0 ? 1 : 0}
esw1 sw1 0 en 0 {pair == 1 ? 1 : 0}
esw2 sw2 0 en 0 {pair == 1 ? 1 : 0}
esw3 sw3 0 en 0 {pair == 2 ? 1 : 0}
esw4 sw4 0 en 0 {pair == 2 ? 1 : 0}
esw5 sw5 0 en 0 {pair == 3 ? 1 : 0}
esw6 sw6 0 en 0 {pair == 3 ? 1 : 0}
esw7 sw7 0 en 0 {pair == 4 ? 1 : 0}
esw8 sw8 0 en 0 {pair == 4 ? 1 : 0}
esw9 sw9 0 en 0 {pair == 5 ? 1 : 0}
esw10 sw10 0 en 0 {pair == 5 ? 1 : 0}
esw11 sw11 0 en 0 {pair == 6 ? 1 : 0}
esw12 sw12 0 en 0 {pair == 6 ? 1 : 0}
esw13 sw13 0 en 0 {pair == 7 ? 1 : 0}
esw14 sw14 0 en 0 {pair == 7 ? 1 : 0}
esw15 sw15 0 en 0 {pair == 8 ? 1 : 0}
esw16 sw16 0 en 0 {pair == 8 ? 1 : 0}

xbank p n c1a c1b c2a c2b c3a c3b c4a c4b sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14
+ sw15 sw16 vrec 0 tgbank

* capacitor terminals: ka through its wiring to lev, kb through its wiring to 0, each with a meter
vma1 lev ma1 0
rwa1 ma1 c1a {rwire}
vmb1 0 mb1 0
rwb1 mb1 c1b {rwire}
vma2 lev ma2 0
rwa2 ma2 c2a {rwire}
vmb2 0 mb2 0
rwb2 mb2 c2b {rwire}
vma3 lev ma3 0
rwa3 ma3 c3a {rwire}
vmb3 0 mb3 0
rwb3 mb3 c3b {rwire}
vma4 lev ma4 0
rwa4 ma4 c4a {rwire}
vmb4 0 mb4 0
rwb4 mb4 c4b {rwire}

* test current round the closed loop, p to n for a share and n to p for a return
it p n pwl 0 0 0.2m 0 0.3m {itest * direction}

* s0 alone: n through its wiring to lev, the current back through p's wiring
rwn lev n {pair == 0 ? rwire : 1e12}
rwp p p_wire {rwire}
ishort p_wire lev pwl 0 0 0.2m 0 0.3m {pair == 0 ? itest : 0}

* leakage runs hold p at vdd and n at 0
rhp p vrec {hold}
rhn n 0 {hold}

.csparam vdd_level = {vdd}

.control
set num_threads=1
let r_loop_ohm = 0
let r_short_ohm = 0
let leak_max_na = 0

* loop resistance, source to source, from 1 mV above 0 to vdd; shares and returns alternate
let position = 0
let sign = 1
foreach word 1 r_share1_ohm 2 r_return1_ohm 3 r_share2_ohm 4 r_return2_ohm
+ 5 r_share3_ohm 6 r_return3_ohm 7 r_share4_ohm 8 r_return4_ohm
  if position = 0
    alterparam pair = $word
    reset
    save lev p n
    tran 2u 5m 0 10u
    let r = (v(lev) - sign * (v(p) - v(n))) / 100u
    meas tran r_max max r from=0.5m to=5m
    let position = 1
  else
    echo "$word = $&r_max"
    if r_max > r_loop_ohm
      let r_loop_ohm = r_max
    end
    let sign = -sign
    let position = 0
  end
end

* short, s0 alone, up to the level that is left after four shares (about vdd/4)
alterparam pair = 0
reset
save lev p_wire
tran 2u 5m 0 10u
let r = (v(lev) - v(p_wire)) / 100u
meas tran r_max max r from=0.5m to=1.5m
let r_short_ohm = r_max

* leakage with every switch open, ka terminals at 0 and at vdd, averaged over the 5 ms between flips
alterparam pair = -1
alterparam hold = 1m
foreach level 0 $&vdd_level
  alterparam level_start = $level
  alterparam level_end = $level
  reset
  save i(vma1) i(vmb1) i(vma2) i(vmb2) i(vma3) i(vmb3) i(vma4) i(vmb4)
  tran 2u 5m 0 10u
  foreach meter vma1 vmb1 vma2 vmb2 vma3 vmb3 vma4 vmb4
    meas tran leak avg i($meter) from=0.2m to=5m
    if abs(leak) * 1e9 > leak_max_na
      let leak_max_na = abs(leak) * 1e9
    end
  end
end

echo "r_loop_ohm = $&r_loop_ohm"
echo "leak_max_na = $&leak_max_na"
echo "r_short_ohm = $&r_short_ohm"
.endc
.end
