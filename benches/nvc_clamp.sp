Solflip NMOS pair clamp resistance at full gate drive

xdut p n 0 nvc

* Each node is either held at vdd through 1 mOhm or takes the test current.
* The control block sets the roles.
vhold_p hp 0 {vdd}
rhold_p hp p 1e12
itest_p 0 p dc 0
vhold_n hn 0 {vdd}
rhold_n hn n 1e12
itest_n 0 n dc 0

.control
set num_threads=1
let itest = 1e-3
let r_clamp_ohm = 0

* sides in turn, the held node gating the device that sinks the test current
foreach side p n
  alter rhold_p = 1e-3
  alter rhold_n = 1e-3
  alter @itest_p[dc] = 0
  alter @itest_n[dc] = 0
  alter rhold_$side = 1e12
  alter @itest_$side[dc] = $&itest
  op
  let r_side = v($side) / itest
  echo "r_{$side}_ohm = $&r_side"
  if r_side > r_clamp_ohm
    let r_clamp_ohm = r_side
  end
  destroy all
end

echo "r_clamp_ohm = $&r_clamp_ohm"
.endc
.end
