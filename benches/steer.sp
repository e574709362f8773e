steer select-line drivers

.param edge=200p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* msb from a NOR latch output stage as in slice 0, and 10 fF for d0 to the control logic
* msb pulses at 5 ns, again at 35 ns under a forced 1, and rises at 50 ns under a forced 0
vmsb msb_src 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0 15n 0 {15n+edge} {vdd}
+ 35n {vdd} {35n+edge} 0 40n 0 {40n+edge} {vdd} 50n {vdd} {50n+edge} 0)
rmsb msb_src msb_in 50
xlatch msb msb_in vss vdd vss sg13g2_nor2_1
cd0 msb 0 10f

* test controls through 50 ohm, changed one at a time
vtest test_src 0 pwl(0 0 25n 0 {25n+edge} {vdd} 55n {vdd} {55n+edge} 0)
rtest test_src test_en 50
vforce force_src 0 pwl(0 0 30n 0 {30n+edge} {vdd} 45n {vdd} {45n+edge} 0)
rforce force_src msb_force 50

xdut msb test_en msb_force sel selb vdd vss steer

* select gates of 32 slices, about 0.4 pF on each line
cl_sel sel 0 0.4p
cl_selb selb 0 0.4p

.save v(msb) v(test_en) v(msb_force) v(sel) v(selb) v(half)

.control
set num_threads=1
tran 10p 70n 0 20p
let h = v(half)[0]

* normal path, msb rises at 5 ns and falls at 15 ns
meas tran t_msb_up when v(msb)=$&h rise=1
meas tran t_msb_dn when v(msb)=$&h fall=1
meas tran t_sel_up when v(sel)=$&h rise=1
meas tran t_sel_dn when v(sel)=$&h fall=1
meas tran t_selb_dn when v(selb)=$&h fall=1
meas tran t_selb_up when v(selb)=$&h rise=1 td=$&t_msb_dn

* forced path
meas tran t_force_up when v(msb_force)=$&h rise=1
meas tran t_force_dn when v(msb_force)=$&h fall=1
meas tran t_fsel_up when v(sel)=$&h rise=1 td=$&t_force_up
meas tran t_fsel_dn when v(sel)=$&h fall=1 td=$&t_force_dn
meas tran t_test_dn when v(test_en)=$&h fall=1
meas tran t_tsel_up when v(sel)=$&h rise=1 td=$&t_test_dn

* levels under a forced 1, a forced 0 and after test mode
meas tran sel_forced_high find v(sel) at=44n
meas tran sel_forced_low find v(sel) at=54n
meas tran sel_released find v(sel) at=68n

let msb_sel_rise_ns = (t_sel_up - t_msb_up)*1e9
let msb_sel_fall_ns = (t_sel_dn - t_msb_dn)*1e9
let msb_selb_fall_ns = (t_selb_dn - t_msb_up)*1e9
let msb_selb_rise_ns = (t_selb_up - t_msb_dn)*1e9
let skew_ps = max(abs(t_selb_dn - t_sel_up), abs(t_selb_up - t_sel_dn))*1e12
let force_sel_ns = max(t_fsel_up - t_force_up, t_fsel_dn - t_force_dn)*1e9
let test_en_sel_ns = (t_tsel_up - t_test_dn)*1e9
let level_errors = 0
if sel_forced_high < h
  let level_errors = level_errors + 1
end
if sel_forced_low > h
  let level_errors = level_errors + 1
end
if sel_released < h
  let level_errors = level_errors + 1
end

echo "msb_sel_rise_ns = $&msb_sel_rise_ns"
echo "msb_sel_fall_ns = $&msb_sel_fall_ns"
echo "msb_selb_fall_ns = $&msb_selb_fall_ns"
echo "msb_selb_rise_ns = $&msb_selb_rise_ns"
echo "skew_ps = $&skew_ps"
echo "force_sel_ns = $&force_sel_ns"
echo "test_en_sel_ns = $&test_en_sel_ns"
echo "level_errors = $&level_errors"
.endc

.end
