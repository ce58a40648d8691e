Solflip switch bank: capacitor loop resistance over the signal range, and off-leakage

* The ka side is ramped 0 to vdd with the loop closed; a 100 uA test current runs round each loop.
.include ../cells/tgbank.spice

.param itest=100u
vsupply vrec 0 {vdd}
vlevel lev 0 pwl 0 0 0.5m 0 4.5m {vdd} 5m {vdd}
ven en_source 0 pwl 0 0 0.1m 0 0.101m {vdd}
xbuf en_source 0 0 vrec vrec en sky130_fd_sc_hd__buf_1

* capacitor 1, share
xshare1 p_share1 n_share1 ka_share1 kb_share1 ka_share1_2 kb_share1_2 ka_share1_3 kb_share1_3 ka_share1_4 kb_share1_4
+ 0 en en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrec 0 tgbank
ra_share1_2 ka_share1_2 0 1g
rb_share1_2 kb_share1_2 0 1g
ra_share1_3 ka_share1_3 0 1g
rb_share1_3 kb_share1_3 0 1g
ra_share1_4 ka_share1_4 0 1g
rb_share1_4 kb_share1_4 0 1g
rwa_share1 lev ka_share1 5
rwb_share1 0 kb_share1 5
it_share1 p_share1 n_share1 pwl 0 0 0.2m 0 0.3m {itest}

* capacitor 1, return
xreturn1 p_return1 n_return1 ka_return1 kb_return1 ka_return1_2 kb_return1_2 ka_return1_3 kb_return1_3 ka_return1_4 kb_return1_4
+ 0 0 0 en en 0 0 0 0 0 0 0 0 0 0 0 0 vrec 0 tgbank
ra_return1_2 ka_return1_2 0 1g
rb_return1_2 kb_return1_2 0 1g
ra_return1_3 ka_return1_3 0 1g
rb_return1_3 kb_return1_3 0 1g
ra_return1_4 ka_return1_4 0 1g
rb_return1_4 kb_return1_4 0 1g
rwa_return1 lev ka_return1 5
rwb_return1 0 kb_return1 5
it_return1 n_return1 p_return1 pwl 0 0 0.2m 0 0.3m {itest}

* capacitor 2, share
xshare2 p_share2 n_share2 ka_share2_1 kb_share2_1 ka_share2 kb_share2 ka_share2_3 kb_share2_3 ka_share2_4 kb_share2_4
+ 0 0 0 0 0 en en 0 0 0 0 0 0 0 0 0 0 vrec 0 tgbank
ra_share2_1 ka_share2_1 0 1g
rb_share2_1 kb_share2_1 0 1g
ra_share2_3 ka_share2_3 0 1g
rb_share2_3 kb_share2_3 0 1g
ra_share2_4 ka_share2_4 0 1g
rb_share2_4 kb_share2_4 0 1g
rwa_share2 lev ka_share2 5
rwb_share2 0 kb_share2 5
it_share2 p_share2 n_share2 pwl 0 0 0.2m 0 0.3m {itest}

* capacitor 2, return
xreturn2 p_return2 n_return2 ka_return2_1 kb_return2_1 ka_return2 kb_return2 ka_return2_3 kb_return2_3 ka_return2_4 kb_return2_4
+ 0 0 0 0 0 0 0 en en 0 0 0 0 0 0 0 0 vrec 0 tgbank
ra_return2_1 ka_return2_1 0 1g
rb_return2_1 kb_return2_1 0 1g
ra_return2_3 ka_return2_3 0 1g
rb_return2_3 kb_return2_3 0 1g
ra_return2_4 ka_return2_4 0 1g
rb_return2_4 kb_return2_4 0 1g
rwa_return2 lev ka_return2 5
rwb_return2 0 kb_return2 5
it_return2 n_return2 p_return2 pwl 0 0 0.2m 0 0.3m {itest}

* capacitor 3, share
xshare3 p_share3 n_share3 ka_share3_1 kb_share3_1 ka_share3_2 kb_share3_2 ka_share3 kb_share3 ka_share3_4 kb_share3_4
+ 0 0 0 0 0 0 0 0 0 en en 0 0 0 0 0 0 vrec 0 tgbank
ra_share3_1 ka_share3_1 0 1g
rb_share3_1 kb_share3_1 0 1g
ra_share3_2 ka_share3_2 0 1g
rb_share3_2 kb_share3_2 0 1g
ra_share3_4 ka_share3_4 0 1g
rb_share3_4 kb_share3_4 0 1g
rwa_share3 lev ka_share3 5
rwb_share3 0 kb_share3 5
it_share3 p_share3 n_share3 pwl 0 0 0.2m 0 0.3m {itest}

* capacitor 3, return
xreturn3 p_return3 n_return3 ka_return3_1 kb_return3_1 ka_return3_2 kb_return3_2 ka_return3 kb_return3 ka_return3_4 kb_return3_4
+ 0 0 0 0 0 0 0 0 0 0 0 en en 0 0 0 0 vrec 0 tgbank
ra_return3_1 ka_return3_1 0 1g
rb_return3_1 kb_return3_1 0 1g
ra_return3_2 ka_return3_2 0 1g
rb_return3_2 kb_return3_2 0 1g
ra_return3_4 ka_return3_4 0 1g
rb_return3_4 kb_return3_4 0 1g
rwa_return3 lev ka_return3 5
rwb_return3 0 kb_return3 5
it_return3 n_return3 p_return3 pwl 0 0 0.2m 0 0.3m {itest}

* capacitor 4, share
xshare4 p_share4 n_share4 ka_share4_1 kb_share4_1 ka_share4_2 kb_share4_2 ka_share4_3 kb_share4_3 ka_share4 kb_share4
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 en en 0 0 vrec 0 tgbank
ra_share4_1 ka_share4_1 0 1g
rb_share4_1 kb_share4_1 0 1g
ra_share4_2 ka_share4_2 0 1g
rb_share4_2 kb_share4_2 0 1g
ra_share4_3 ka_share4_3 0 1g
rb_share4_3 kb_share4_3 0 1g
rwa_share4 lev ka_share4 5
rwb_share4 0 kb_share4 5
it_share4 p_share4 n_share4 pwl 0 0 0.2m 0 0.3m {itest}

* capacitor 4, return
xreturn4 p_return4 n_return4 ka_return4_1 kb_return4_1 ka_return4_2 kb_return4_2 ka_return4_3 kb_return4_3 ka_return4 kb_return4
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en en vrec 0 tgbank
ra_return4_1 ka_return4_1 0 1g
rb_return4_1 kb_return4_1 0 1g
ra_return4_2 ka_return4_2 0 1g
rb_return4_2 kb_return4_2 0 1g
ra_return4_3 ka_return4_3 0 1g
rb_return4_3 kb_return4_3 0 1g
rwa_return4 lev ka_return4 5
rwb_return4 0 kb_return4 5
it_return4 n_return4 p_return4 pwl 0 0 0.2m 0 0.3m {itest}

* short, s0 alone, up to the level that is left after four shares (about vdd/4)
xshort p_short n_short ka_short_1 kb_short_1 ka_short_2 kb_short_2 ka_short_3 kb_short_3 ka_short_4 kb_short_4
+ en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrec 0 tgbank
ra_short_1 ka_short_1 0 1g
rb_short_1 kb_short_1 0 1g
ra_short_2 ka_short_2 0 1g
rb_short_2 kb_short_2 0 1g
ra_short_3 ka_short_3 0 1g
rb_short_3 kb_short_3 0 1g
ra_short_4 ka_short_4 0 1g
rb_short_4 kb_short_4 0 1g
rwn_short lev n_short 5
rwp_short p_short p_wire 5
it_short p_wire lev pwl 0 0 0.2m 0 0.3m {itest}

* off-leakage, every switch open: p at vdd, n at 0, ka terminals at 0 (bank leak0) or vdd (leak1)
xleak0 vrec 0 ka_leak0_1 kb_leak0_1 ka_leak0_2 kb_leak0_2 ka_leak0_3 kb_leak0_3 ka_leak0_4 kb_leak0_4
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrec 0 tgbank
vma_leak0_1 0 ka_leak0_1 0
vmb_leak0_1 0 kb_leak0_1 0
vma_leak0_2 0 ka_leak0_2 0
vmb_leak0_2 0 kb_leak0_2 0
vma_leak0_3 0 ka_leak0_3 0
vmb_leak0_3 0 kb_leak0_3 0
vma_leak0_4 0 ka_leak0_4 0
vmb_leak0_4 0 kb_leak0_4 0

xleak1 vrec 0 ka_leak1_1 kb_leak1_1 ka_leak1_2 kb_leak1_2 ka_leak1_3 kb_leak1_3 ka_leak1_4 kb_leak1_4
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrec 0 tgbank
vma_leak1_1 vrec ka_leak1_1 0
vmb_leak1_1 0 kb_leak1_1 0
vma_leak1_2 vrec ka_leak1_2 0
vmb_leak1_2 0 kb_leak1_2 0
vma_leak1_3 vrec ka_leak1_3 0
vmb_leak1_3 0 kb_leak1_3 0
vma_leak1_4 vrec ka_leak1_4 0
vmb_leak1_4 0 kb_leak1_4 0

.control
set num_threads=1
save lev p_wire p_share1 n_share1 p_return1 n_return1 p_share2 n_share2 p_return2 n_return2 p_share3 n_share3 p_return3 n_return3 p_share4 n_share4 p_return4 n_return4
save vma_leak0_1#branch vmb_leak0_1#branch vma_leak0_2#branch vmb_leak0_2#branch vma_leak0_3#branch vmb_leak0_3#branch vma_leak0_4#branch vmb_leak0_4#branch
save vma_leak1_1#branch vmb_leak1_1#branch vma_leak1_2#branch vmb_leak1_2#branch vma_leak1_3#branch vmb_leak1_3#branch vma_leak1_4#branch vmb_leak1_4#branch
tran 2u 5m 0 10u

* loop resistance, source to source, from 1 mV above 0 to vdd
let r_loop_ohm = 0
let r_share1 = (v(lev) - v(p_share1) + v(n_share1)) / 100u
meas tran rmax_share1 max r_share1 from=0.5m to=5m
if rmax_share1 > r_loop_ohm
  let r_loop_ohm = rmax_share1
end
let r_return1 = (v(lev) - v(n_return1) + v(p_return1)) / 100u
meas tran rmax_return1 max r_return1 from=0.5m to=5m
if rmax_return1 > r_loop_ohm
  let r_loop_ohm = rmax_return1
end
let r_share2 = (v(lev) - v(p_share2) + v(n_share2)) / 100u
meas tran rmax_share2 max r_share2 from=0.5m to=5m
if rmax_share2 > r_loop_ohm
  let r_loop_ohm = rmax_share2
end
let r_return2 = (v(lev) - v(n_return2) + v(p_return2)) / 100u
meas tran rmax_return2 max r_return2 from=0.5m to=5m
if rmax_return2 > r_loop_ohm
  let r_loop_ohm = rmax_return2
end
let r_share3 = (v(lev) - v(p_share3) + v(n_share3)) / 100u
meas tran rmax_share3 max r_share3 from=0.5m to=5m
if rmax_share3 > r_loop_ohm
  let r_loop_ohm = rmax_share3
end
let r_return3 = (v(lev) - v(n_return3) + v(p_return3)) / 100u
meas tran rmax_return3 max r_return3 from=0.5m to=5m
if rmax_return3 > r_loop_ohm
  let r_loop_ohm = rmax_return3
end
let r_share4 = (v(lev) - v(p_share4) + v(n_share4)) / 100u
meas tran rmax_share4 max r_share4 from=0.5m to=5m
if rmax_share4 > r_loop_ohm
  let r_loop_ohm = rmax_share4
end
let r_return4 = (v(lev) - v(n_return4) + v(p_return4)) / 100u
meas tran rmax_return4 max r_return4 from=0.5m to=5m
if rmax_return4 > r_loop_ohm
  let r_loop_ohm = rmax_return4
end

let r_short = (v(lev) - v(p_wire)) / 100u
meas tran r_short_ohm max r_short from=0.5m to=1.5m

* leakage, averaged over the 5 ms between flips
let leak_max_na = 0
meas tran l_a_leak0_1 avg vma_leak0_1#branch from=0.2m to=5m
if abs(l_a_leak0_1)*1e9 > leak_max_na
  let leak_max_na = abs(l_a_leak0_1)*1e9
end
meas tran l_b_leak0_1 avg vmb_leak0_1#branch from=0.2m to=5m
if abs(l_b_leak0_1)*1e9 > leak_max_na
  let leak_max_na = abs(l_b_leak0_1)*1e9
end
meas tran l_a_leak0_2 avg vma_leak0_2#branch from=0.2m to=5m
if abs(l_a_leak0_2)*1e9 > leak_max_na
  let leak_max_na = abs(l_a_leak0_2)*1e9
end
meas tran l_b_leak0_2 avg vmb_leak0_2#branch from=0.2m to=5m
if abs(l_b_leak0_2)*1e9 > leak_max_na
  let leak_max_na = abs(l_b_leak0_2)*1e9
end
meas tran l_a_leak0_3 avg vma_leak0_3#branch from=0.2m to=5m
if abs(l_a_leak0_3)*1e9 > leak_max_na
  let leak_max_na = abs(l_a_leak0_3)*1e9
end
meas tran l_b_leak0_3 avg vmb_leak0_3#branch from=0.2m to=5m
if abs(l_b_leak0_3)*1e9 > leak_max_na
  let leak_max_na = abs(l_b_leak0_3)*1e9
end
meas tran l_a_leak0_4 avg vma_leak0_4#branch from=0.2m to=5m
if abs(l_a_leak0_4)*1e9 > leak_max_na
  let leak_max_na = abs(l_a_leak0_4)*1e9
end
meas tran l_b_leak0_4 avg vmb_leak0_4#branch from=0.2m to=5m
if abs(l_b_leak0_4)*1e9 > leak_max_na
  let leak_max_na = abs(l_b_leak0_4)*1e9
end
meas tran l_a_leak1_1 avg vma_leak1_1#branch from=0.2m to=5m
if abs(l_a_leak1_1)*1e9 > leak_max_na
  let leak_max_na = abs(l_a_leak1_1)*1e9
end
meas tran l_b_leak1_1 avg vmb_leak1_1#branch from=0.2m to=5m
if abs(l_b_leak1_1)*1e9 > leak_max_na
  let leak_max_na = abs(l_b_leak1_1)*1e9
end
meas tran l_a_leak1_2 avg vma_leak1_2#branch from=0.2m to=5m
if abs(l_a_leak1_2)*1e9 > leak_max_na
  let leak_max_na = abs(l_a_leak1_2)*1e9
end
meas tran l_b_leak1_2 avg vmb_leak1_2#branch from=0.2m to=5m
if abs(l_b_leak1_2)*1e9 > leak_max_na
  let leak_max_na = abs(l_b_leak1_2)*1e9
end
meas tran l_a_leak1_3 avg vma_leak1_3#branch from=0.2m to=5m
if abs(l_a_leak1_3)*1e9 > leak_max_na
  let leak_max_na = abs(l_a_leak1_3)*1e9
end
meas tran l_b_leak1_3 avg vmb_leak1_3#branch from=0.2m to=5m
if abs(l_b_leak1_3)*1e9 > leak_max_na
  let leak_max_na = abs(l_b_leak1_3)*1e9
end
meas tran l_a_leak1_4 avg vma_leak1_4#branch from=0.2m to=5m
if abs(l_a_leak1_4)*1e9 > leak_max_na
  let leak_max_na = abs(l_a_leak1_4)*1e9
end
meas tran l_b_leak1_4 avg vmb_leak1_4#branch from=0.2m to=5m
if abs(l_b_leak1_4)*1e9 > leak_max_na
  let leak_max_na = abs(l_b_leak1_4)*1e9
end

echo "r_loop_ohm = $&r_loop_ohm"
echo "leak_max_na = $&leak_max_na"
echo "r_short_ohm = $&r_short_ohm"
echo "r_share1_ohm = $&rmax_share1"
echo "r_return1_ohm = $&rmax_return1"
echo "r_share2_ohm = $&rmax_share2"
echo "r_return2_ohm = $&rmax_return2"
echo "r_share3_ohm = $&rmax_share3"
echo "r_return3_ohm = $&rmax_return3"
echo "r_share4_ohm = $&rmax_share4"
echo "r_return4_ohm = $&rmax_return4"
.endc
.end
