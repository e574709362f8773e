slice trip point through the clock generator from both latch states

.param vpreset = 0.45

* supplies, references through 5 ohm
vdd_supply vdd 0 {vdd}
vddh_supply vddh 0 {vddh}
vss_supply vss 0 0
vrefp_supply vrefp_source 0 1.0
rrefp vrefp_source vrefp 5
vrefn_supply vrefn_source 0 0.2
rrefn vrefn_source vrefn 5

* preset conversion from a held input, a track, then the conversion under test
* The bench starts in the hold phase with vhold set to the preset input, so the input source carries
* the test level from the start. The 30 ns track is over nine time constants of the 1 kOhm source and
* the sampler at ss_cold, which leaves about 2 uV of the 20 mV preset step on vhold.
vclk clk_source 0 pwl(0 0 3n 0 3.2n {vdd} 33n {vdd} 33.2n 0 58n 0 58.2n {vdd})
rclk clk_source clk 50
vin_supply vin_source 0 0.45
rin vin_source vin 1k
.ic v(vhold)={vpreset}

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
* The inverter stands in for the kit flip-flop. Its A pin (2.87 fF) is a heavier gate load than
* the D pin (1.42 fF) in the kit's typical Liberty, with 2 transistors in place of 32.
vload_supply vdd_load 0 {vdd}
xload out_load d20 vdd_load vss sg13g2_inv_1

* A trip point within a few tens of microvolts needs reltol=1e-4. At the default reltol a 1 ns
* maximum step put the trip points up to 0.3 mV, and the shift 0.19 mV, away from a 20 ps step.
.option reltol=1e-4
.option klu

.control
set num_threads=1
save v(d20) v(t20) v(vdd)
op
let tap = v(t20)
set tapv = "$&tap"
set dead = 0

* bisect the trip point after a preset decision 20 mV below, then 20 mV above tap 20
* The first search spans 4 mV either side of the tap, which holds the systematic shift of the
* held input (up to 2.5 mV at ss_cold) with the slice's own offset. Its 7 steps end within 63 uV.
* The second search spans 1 mV either side of the first trip point, so a shift that reaches
* the 1 mV limit ends it on an edge and fails.
foreach preset -1 1
  if $preset < 0
    let edge = $tapv - 0.004
    set lo = "$&edge"
    let edge = $tapv + 0.004
    set hi = "$&edge"
    set steps = ( 1 2 3 4 5 6 7 )
  else
    let edge = $first - 0.001
    set lo = "$&edge"
    let edge = $first + 0.001
    set hi = "$&edge"
    set steps = ( 1 2 3 4 5 )
  end
  set window_lo = "$lo"
  set window_hi = "$hi"
  set highs = 0
  set count = 0
  let start = $tapv + $preset * 0.02
  alterparam vpreset = $&start
  reset
  set preset_lost = 0
  foreach step $steps
    let mid = ($lo + $hi) / 2
    set vmid = "$&mid"
    alter vin_supply = $vmid
    tran 20p 73n 0 1n
    meas tran preset_read find v(d20) at=33n
    let dfinal = v(d20)[length(v(d20)) - 1]
    let half = v(vdd)[0] / 2
    let preset_wrong = (preset_read gt half) ne ($preset gt 0)
    if preset_wrong > 0
      set preset_lost = 1
    end
    if dfinal > half
      set hi = "$vmid"
      let number = $highs + 1
      set highs = "$&number"
    else
      set lo = "$vmid"
    end
    let number = $count + 1
    set count = "$&number"
    echo "preset $preset, step $step: vin $vmid V reads $&dfinal V"
    destroy all
  end
  let trip = ($lo + $hi) / 2
  let shift = (trip - $tapv) * 1000
  if $preset < 0
    set first = "$&trip"
    set below = "$&shift"
    echo "trip_from_below_mv = $&shift"
  else
    set above = "$&shift"
    echo "trip_from_above_mv = $&shift"
  end

  * dead comparator guard
  let at_edge = (abs($lo - $window_lo) lt 1e-9) + (abs($hi - $window_hi) lt 1e-9)
  let one_value = ($highs eq 0) + ($highs eq $count)
  if at_edge > 0
    echo "no trip point after preset $preset: the search ended on an edge of its window, $window_lo to $window_hi V"
    set dead = 1
  end
  if one_value > 0
    echo "no trip point after preset $preset: d20 read the same value at all $count steps"
    set dead = 1
  end
  if $preset_lost > 0
    echo "no trip point after preset $preset: the preset conversion left d20 on the wrong side"
    set dead = 1
  end
end

* A search without a trip point prints 1000 mV, so that the row fails.
let history = abs($above - $below)
if $dead > 0
  let history = 1000
end
echo "history_mv = $&history"
.endc

.end
