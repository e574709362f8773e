slice trip point through the clock generator from both latch states

.param vpreset = 0.45
.param vtest = 0.45

* supplies, references through 5 ohm
vdd_supply vdd 0 {vdd}
vddh_supply vddh 0 {vddh}
vss_supply vss 0 0
vrefp_supply vrefp_source 0 1.0
rrefp vrefp_source vrefp 5
vrefn_supply vrefn_source 0 0.2
rrefn vrefn_source vrefn 5

* preset conversion, a long track, then the conversion under test
vclk clk_source 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 35n 0 35.2n {vdd} 135n {vdd} 135.2n 0 160n 0 160.2n {vdd})
rclk clk_source clk 50
vin_supply vin_source 0 pwl(0 {vpreset} 60n {vpreset} 61n {vtest})
rin vin_source vin 1k

* hold, strobes and reset from the clock generator
xclockgen clk trk trkb stb_msb stb_msbb stb_lsb stb_lsbb vdd vss clockgen
xsampler vin vhold trk trkb vdd vss sampler

* ladder and bias
xladder vrefp vrefn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vss ladder
xbias vbias vddh vss bias

* LSB slice 20 on tap 20, select lines low from kit inverters
xslice vhold t20 t52 sel selb stb_lsb stb_lsbb vbias d20 vdd vddh vss slice
xsel sel vdd vdd vss sg13g2_inv_4
xselb selb sel vdd vss sg13g2_inv_4

* next stage on d20
* An inverter input stands in for the kit flip-flop. Its A pin (2.87 fF) is a heavier load
* of the same kind than the D pin (1.42 fF) in the kit's typical Liberty, with 2 transistors in place of 32.
vload_supply vdd_load 0 {vdd}
xload out_load d20 vdd_load vss sg13g2_inv_1

.option klu

.control
set num_threads=1
save v(d20) v(t20) v(vdd)
op
let tap = v(t20)
set tapv = "$&tap"

* bisect the trip point after a preset decision below and above tap 20
foreach preset -1 1
  let edge = $tapv - 0.004
  set lo = "$&edge"
  let edge = $tapv + 0.004
  set hi = "$&edge"
  let start = $tapv + $preset * 0.02
  alterparam vpreset = $&start
  foreach step 1 2 3 4 5 6 7 8
    let mid = ($lo + $hi) / 2
    set vmid = "$&mid"
    alterparam vtest = $vmid
    reset
    tran 20p 190n 0 1n
    let dfinal = v(d20)[length(v(d20)) - 1]
    let half = v(vdd)[0] / 2
    if dfinal > half
      set hi = "$vmid"
    else
      set lo = "$vmid"
    end
    echo "preset $preset, step $step: vin $vmid V reads $&dfinal V"
    destroy all
  end
  let trip = (($lo + $hi) / 2 - $tapv) * 1000
  if $preset < 0
    set below = "$&trip"
    echo "trip_from_below_mv = $&trip"
  else
    set above = "$&trip"
    echo "trip_from_above_mv = $&trip"
  end
end

let history = abs($above - $below)
echo "history_mv = $&history"
.endc

.end
