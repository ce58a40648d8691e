Solflip ka switch: gate oxide stress through a first-flip share phase and a return phase

vsupply vrec 0 {vdd}
ven en_source 0 pwl 0 0 10u 0 10.002u {vdd} 34u {vdd} 34.002u 0 70u 0 70.002u {vdd} 94u {vdd} 94.002u 0
xbuf en_source 0 0 vrec vrec en sky130_fd_sc_hd__buf_1
xdut a b en vrec 0 tgboost

* flying capacitor at a, piezo node at b
cfly a 0 100n
cpiezo b 0 100n
.ic v(a)=0 v(b)={vdd}

* between the phases the capacitor is set to vdd and the other node to 0
vreset reset 0 pwl 0 0 40u 0 40.1u 1 60u 1 60.1u 0
sseta a vrec reset 0 preset
ssetb b 0 reset 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
save a b en vrec xdut.enb xdut.ent xdut.xoff xdut.nand xdut.x xdut.y xdut.g xdut.t
tran 10n 110u 0 50n

* thin oxide
let stress_max_v = 0
let s_dp1_d = abs(v(en) - v(xdut.enb))
meas tran m_dp1_d max s_dp1_d
if m_dp1_d > stress_max_v
  let stress_max_v = m_dp1_d
end
let s_dp1_s = abs(v(en) - v(vrec))
meas tran m_dp1_s max s_dp1_s
if m_dp1_s > stress_max_v
  let stress_max_v = m_dp1_s
end
let s_dp1_b = abs(v(en) - v(vrec))
meas tran m_dp1_b max s_dp1_b
if m_dp1_b > stress_max_v
  let stress_max_v = m_dp1_b
end
let s_dn1_d = abs(v(en) - v(xdut.enb))
meas tran m_dn1_d max s_dn1_d
if m_dn1_d > stress_max_v
  let stress_max_v = m_dn1_d
end
let s_dn1_s = abs(v(en) - 0)
meas tran m_dn1_s max s_dn1_s
if m_dn1_s > stress_max_v
  let stress_max_v = m_dn1_s
end
let s_dn1_b = abs(v(en) - 0)
meas tran m_dn1_b max s_dn1_b
if m_dn1_b > stress_max_v
  let stress_max_v = m_dn1_b
end
let s_dp2_d = abs(v(xdut.enb) - v(xdut.ent))
meas tran m_dp2_d max s_dp2_d
if m_dp2_d > stress_max_v
  let stress_max_v = m_dp2_d
end
let s_dp2_s = abs(v(xdut.enb) - v(vrec))
meas tran m_dp2_s max s_dp2_s
if m_dp2_s > stress_max_v
  let stress_max_v = m_dp2_s
end
let s_dp2_b = abs(v(xdut.enb) - v(vrec))
meas tran m_dp2_b max s_dp2_b
if m_dp2_b > stress_max_v
  let stress_max_v = m_dp2_b
end
let s_dn2_d = abs(v(xdut.enb) - v(xdut.ent))
meas tran m_dn2_d max s_dn2_d
if m_dn2_d > stress_max_v
  let stress_max_v = m_dn2_d
end
let s_dn2_s = abs(v(xdut.enb) - 0)
meas tran m_dn2_s max s_dn2_s
if m_dn2_s > stress_max_v
  let stress_max_v = m_dn2_s
end
let s_dn2_b = abs(v(xdut.enb) - 0)
meas tran m_dn2_b max s_dn2_b
if m_dn2_b > stress_max_v
  let stress_max_v = m_dn2_b
end
let s_dc_d = abs(v(xdut.ent) - 0)
meas tran m_dc_d max s_dc_d
if m_dc_d > stress_max_v
  let stress_max_v = m_dc_d
end
let s_dc_s = abs(v(xdut.ent) - 0)
meas tran m_dc_s max s_dc_s
if m_dc_s > stress_max_v
  let stress_max_v = m_dc_s
end
let s_dc_b = abs(v(xdut.ent) - 0)
meas tran m_dc_b max s_dc_b
if m_dc_b > stress_max_v
  let stress_max_v = m_dc_b
end
let s_dp3_d = abs(v(en) - v(xdut.xoff))
meas tran m_dp3_d max s_dp3_d
if m_dp3_d > stress_max_v
  let stress_max_v = m_dp3_d
end
let s_dp3_s = abs(v(en) - v(vrec))
meas tran m_dp3_s max s_dp3_s
if m_dp3_s > stress_max_v
  let stress_max_v = m_dp3_s
end
let s_dp3_b = abs(v(en) - v(vrec))
meas tran m_dp3_b max s_dp3_b
if m_dp3_b > stress_max_v
  let stress_max_v = m_dp3_b
end
let s_dp4_d = abs(v(xdut.ent) - v(xdut.xoff))
meas tran m_dp4_d max s_dp4_d
if m_dp4_d > stress_max_v
  let stress_max_v = m_dp4_d
end
let s_dp4_s = abs(v(xdut.ent) - v(vrec))
meas tran m_dp4_s max s_dp4_s
if m_dp4_s > stress_max_v
  let stress_max_v = m_dp4_s
end
let s_dp4_b = abs(v(xdut.ent) - v(vrec))
meas tran m_dp4_b max s_dp4_b
if m_dp4_b > stress_max_v
  let stress_max_v = m_dp4_b
end
let s_dn3_d = abs(v(en) - v(xdut.xoff))
meas tran m_dn3_d max s_dn3_d
if m_dn3_d > stress_max_v
  let stress_max_v = m_dn3_d
end
let s_dn3_s = abs(v(en) - v(xdut.nand))
meas tran m_dn3_s max s_dn3_s
if m_dn3_s > stress_max_v
  let stress_max_v = m_dn3_s
end
let s_dn3_b = abs(v(en) - 0)
meas tran m_dn3_b max s_dn3_b
if m_dn3_b > stress_max_v
  let stress_max_v = m_dn3_b
end
let s_dn4_d = abs(v(xdut.ent) - v(xdut.nand))
meas tran m_dn4_d max s_dn4_d
if m_dn4_d > stress_max_v
  let stress_max_v = m_dn4_d
end
let s_dn4_s = abs(v(xdut.ent) - 0)
meas tran m_dn4_s max s_dn4_s
if m_dn4_s > stress_max_v
  let stress_max_v = m_dn4_s
end
let s_dn4_b = abs(v(xdut.ent) - 0)
meas tran m_dn4_b max s_dn4_b
if m_dn4_b > stress_max_v
  let stress_max_v = m_dn4_b
end
let s_dx_d = abs(v(xdut.xoff) - 0)
meas tran m_dx_d max s_dx_d
if m_dx_d > stress_max_v
  let stress_max_v = m_dx_d
end
let s_dx_s = abs(v(xdut.xoff) - 0)
meas tran m_dx_s max s_dx_s
if m_dx_s > stress_max_v
  let stress_max_v = m_dx_s
end
let s_dx_b = abs(v(xdut.xoff) - 0)
meas tran m_dx_b max s_dx_b
if m_dx_b > stress_max_v
  let stress_max_v = m_dx_b
end
let s_mxo_d = abs(v(xdut.xoff) - v(xdut.x))
meas tran m_mxo_d max s_mxo_d
if m_mxo_d > stress_max_v
  let stress_max_v = m_mxo_d
end
let s_mxo_s = abs(v(xdut.xoff) - 0)
meas tran m_mxo_s max s_mxo_s
if m_mxo_s > stress_max_v
  let stress_max_v = m_mxo_s
end
let s_mxo_b = abs(v(xdut.xoff) - 0)
meas tran m_mxo_b max s_mxo_b
if m_mxo_b > stress_max_v
  let stress_max_v = m_mxo_b
end
let s_msa_d = abs(v(b) - v(xdut.y))
meas tran m_msa_d max s_msa_d
if m_msa_d > stress_max_v
  let stress_max_v = m_msa_d
end
let s_msa_s = abs(v(b) - v(a))
meas tran m_msa_s max s_msa_s
if m_msa_s > stress_max_v
  let stress_max_v = m_msa_s
end
let s_msa_b = abs(v(b) - v(xdut.x))
meas tran m_msa_b max s_msa_b
if m_msa_b > stress_max_v
  let stress_max_v = m_msa_b
end
let s_msb_d = abs(v(a) - v(xdut.y))
meas tran m_msb_d max s_msb_d
if m_msb_d > stress_max_v
  let stress_max_v = m_msb_d
end
let s_msb_s = abs(v(a) - v(b))
meas tran m_msb_s max s_msb_s
if m_msb_s > stress_max_v
  let stress_max_v = m_msb_s
end
let s_msb_b = abs(v(a) - v(xdut.x))
meas tran m_msb_b max s_msb_b
if m_msb_b > stress_max_v
  let stress_max_v = m_msb_b
end
let s_msy_d = abs(v(xdut.g) - v(xdut.y))
meas tran m_msy_d max s_msy_d
if m_msy_d > stress_max_v
  let stress_max_v = m_msy_d
end
let s_msy_s = abs(v(xdut.g) - v(xdut.x))
meas tran m_msy_s max s_msy_s
if m_msy_s > stress_max_v
  let stress_max_v = m_msy_s
end
let s_msy_b = abs(v(xdut.g) - v(xdut.x))
meas tran m_msy_b max s_msy_b
if m_msy_b > stress_max_v
  let stress_max_v = m_msy_b
end
let s_mba_d = abs(v(xdut.g) - v(xdut.x))
meas tran m_mba_d max s_mba_d
if m_mba_d > stress_max_v
  let stress_max_v = m_mba_d
end
let s_mba_s = abs(v(xdut.g) - v(a))
meas tran m_mba_s max s_mba_s
if m_mba_s > stress_max_v
  let stress_max_v = m_mba_s
end
let s_mba_b = abs(v(xdut.g) - v(xdut.x))
meas tran m_mba_b max s_mba_b
if m_mba_b > stress_max_v
  let stress_max_v = m_mba_b
end
let s_mbb_d = abs(v(xdut.g) - v(xdut.x))
meas tran m_mbb_d max s_mbb_d
if m_mbb_d > stress_max_v
  let stress_max_v = m_mbb_d
end
let s_mbb_s = abs(v(xdut.g) - v(b))
meas tran m_mbb_s max s_mbb_s
if m_mbb_s > stress_max_v
  let stress_max_v = m_mbb_s
end
let s_mbb_b = abs(v(xdut.g) - v(xdut.x))
meas tran m_mbb_b max s_mbb_b
if m_mbb_b > stress_max_v
  let stress_max_v = m_mbb_b
end
let s_mn_d = abs(v(xdut.g) - v(a))
meas tran m_mn_d max s_mn_d
if m_mn_d > stress_max_v
  let stress_max_v = m_mn_d
end
let s_mn_s = abs(v(xdut.g) - v(b))
meas tran m_mn_s max s_mn_s
if m_mn_s > stress_max_v
  let stress_max_v = m_mn_s
end
let s_mn_b = abs(v(xdut.g) - v(xdut.x))
meas tran m_mn_b max s_mn_b
if m_mn_b > stress_max_v
  let stress_max_v = m_mn_b
end

* thick oxide
let stress_thick_v = 0
let s_mtc_d = abs(v(xdut.g) - v(xdut.t))
meas tran m_mtc_d max s_mtc_d
if m_mtc_d > stress_thick_v
  let stress_thick_v = m_mtc_d
end
let s_mtc_s = abs(v(xdut.g) - v(vrec))
meas tran m_mtc_s max s_mtc_s
if m_mtc_s > stress_thick_v
  let stress_thick_v = m_mtc_s
end
let s_mtc_b = abs(v(xdut.g) - v(xdut.t))
meas tran m_mtc_b max s_mtc_b
if m_mtc_b > stress_thick_v
  let stress_thick_v = m_mtc_b
end
let s_mgo_d = abs(v(xdut.enb) - v(xdut.g))
meas tran m_mgo_d max s_mgo_d
if m_mgo_d > stress_thick_v
  let stress_thick_v = m_mgo_d
end
let s_mgo_s = abs(v(xdut.enb) - 0)
meas tran m_mgo_s max s_mgo_s
if m_mgo_s > stress_thick_v
  let stress_thick_v = m_mgo_s
end
let s_mgo_b = abs(v(xdut.enb) - 0)
meas tran m_mgo_b max s_mgo_b
if m_mgo_b > stress_thick_v
  let stress_thick_v = m_mgo_b
end
let s_mtg_d = abs(v(xdut.enb) - v(xdut.g))
meas tran m_mtg_d max s_mtg_d
if m_mtg_d > stress_thick_v
  let stress_thick_v = m_mtg_d
end
let s_mtg_s = abs(v(xdut.enb) - v(xdut.t))
meas tran m_mtg_s max s_mtg_s
if m_mtg_s > stress_thick_v
  let stress_thick_v = m_mtg_s
end
let s_mtg_b = abs(v(xdut.enb) - v(xdut.t))
meas tran m_mtg_b max s_mtg_b
if m_mtg_b > stress_thick_v
  let stress_thick_v = m_mtg_b
end

* share and return outcome
meas tran a_share find v(a) at=33u
meas tran b_share find v(b) at=33u
meas tran a_return find v(a) at=93u
meas tran b_return find v(b) at=93u
echo "stress_max_v = $&stress_max_v"
echo "stress_thick_v = $&stress_thick_v"
let share_gap_mv = abs(a_share - b_share)*1e3
let return_gap_mv = abs(a_return - b_return)*1e3
echo "share_gap_mv = $&share_gap_mv"
echo "return_gap_mv = $&return_gap_mv"
.endc
.end
