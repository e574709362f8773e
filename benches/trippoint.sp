emeref trip point at one tap, converter bisection and stepped sweep

.include ../spice/emeref.spice
.include bench_network.spice

.param tap=32
.param approach=1
.param center_mv=1000
.param sweep_step=0.5m
.param step_max=1n
.param lsb=12.5m
.param vtap_ideal={0.2+tap*lsb}

* input of each conversion, set by the search
.param v0={vtap_ideal} v1={vtap_ideal} v2={vtap_ideal} v3={vtap_ideal} v4={vtap_ideal}
.param v5={vtap_ideal} v6={vtap_ideal} v7={vtap_ideal} v8={vtap_ideal} v9={vtap_ideal}

* converter under test
xdut vin vrefp vrefn clk test_en msb_force
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vddh vss emeref

* test mode forces the MSB for the LSB taps, slice 0 decides at tap 32
vtest_en test_en 0 {tap == 32 ? 0 : vdd}
vmsb_force msb_force 0 {tap > 32 ? vdd : 0}

* input steps 6 ns after each hold edge, so every track sees its new level
vin_supply vin_source 0 pwl(
+ 0 {v0}
+ {clock_delay+0*clock_period+5n} {v0} {clock_delay+0*clock_period+6n} {v1}
+ {clock_delay+1*clock_period+5n} {v1} {clock_delay+1*clock_period+6n} {v2}
+ {clock_delay+2*clock_period+5n} {v2} {clock_delay+2*clock_period+6n} {v3}
+ {clock_delay+3*clock_period+5n} {v3} {clock_delay+3*clock_period+6n} {v4}
+ {clock_delay+4*clock_period+5n} {v4} {clock_delay+4*clock_period+6n} {v5}
+ {clock_delay+5*clock_period+5n} {v5} {clock_delay+5*clock_period+6n} {v6}
+ {clock_delay+6*clock_period+5n} {v6} {clock_delay+6*clock_period+6n} {v7}
+ {clock_delay+7*clock_period+5n} {v7} {clock_delay+7*clock_period+6n} {v8}
+ {clock_delay+8*clock_period+5n} {v8} {clock_delay+8*clock_period+6n} {v9}
+ )

* The decision of slice 0 within 1 mV of its tap needs reltol=1e-4. Against a 20 ps step at
* reltol=1e-4, the default reltol with a 1 ns step put the MSB strobe 0.26 ns late and the held
* input 0.12 mV off before the strobe; reltol=1e-4 with a 1 ns step kept both within 2 ps and 2 uV.
.option klu reltol=1e-4
.csparam tap={tap}
.csparam approach={approach}
.csparam center_mv={center_mv}
.csparam sweep_step={sweep_step}
.csparam vtap_ideal={vtap_ideal}
.csparam lsb={lsb}
.csparam clock_delay={clock_delay}
.csparam clock_period={clock_period}
.csparam step_max={step_max}

.control
set num_threads=1
option noinit

* output and read time of the slice at this tap
let k = tap
if tap > 32
  let k = tap - 32
end
if tap = 32
  let k = 0
end
set out = "d$&k"
set tapnode = "xdut.t$&tap"
set tapnumber = "$&tap"
let read_at = clock_delay + clock_period + 45n
if tap = 32
  let read_at = clock_delay + clock_period + 20n
end
set t_read = "$&read_at"
set approach = "$&approach"
set lsb = "$&lsb"
set step_max = "$&step_max"
set sweep_step = "$&sweep_step"
let edge = vtap_ideal - 12.5m
set lo = "$&edge"
set low_edge = "$&edge"
let edge = vtap_ideal + 12.5m
set hi = "$&edge"
set high_edge = "$&edge"
let t_stop = clock_delay + clock_period + 50n
set t_short = "$&t_stop"
let t_stop = clock_delay + 9 * clock_period + 50n
set t_long = "$&t_stop"
let t_first = clock_delay + 20n
set period = "$&clock_period"
set ones = 0
set zeros = 0

* a centre given in mV skips the search and sweeps around it
if center_mv < 999
  let trip = vtap_ideal + center_mv * 1m
  set trip = "$&trip"
else
* bisect: each step is a preset conversion one LSB away on the approach side, then the test
foreach step 1 2 3 4 5 6 7 8
  let mid = ($lo + $hi) / 2
  set vmid = "$&mid"
  let preset = mid - $approach * $lsb
  alterparam v0 = $&preset
  alterparam v1 = $vmid
  alterparam v2 = $vmid
  reset
  save v($out) v(vdd) v($tapnode)
  tran 20p $t_short 0 $step_max
  meas tran dread find v($out) at=$t_read
  meas tran vtap find v($tapnode) at=$t_read
  set vtap = "$&vtap"
  let half = v(vdd)[0] / 2
  if dread > half
    set hi = "$vmid"
    let count = $ones + 1
    set ones = "$&count"
  else
    set lo = "$vmid"
    let count = $zeros + 1
    set zeros = "$&count"
  end
  echo "step $step: vin $vmid V reads $&dread V"
  destroy all
end
let trip = ($lo + $hi) / 2
set trip = "$&trip"
let trip_mv = ($trip - $vtap) * 1000
echo "tap $tapnumber: tap node $vtap V, trip $trip V, approach $approach"

* a search that read one value only, or ended on an edge of its window, fails
if ($ones = 0) | ($zeros = 0) | ($lo = $low_edge) | ($hi = $high_edge)
  echo "search ended on an edge of its window or read one value only"
  let trip_mv = 1000
end
echo "trip_mv = $&trip_mv"

end

* sweep across the trip point in the approach direction, 0.5 mV a conversion unless set
foreach j 0 1 2 3 4 5 6 7 8 9
  let level = $trip + $approach * ($j - 5) * $sweep_step
  alterparam v$j = $&level
end
reset
save v($out) v(vdd) v($tapnode)
tran 20p $t_long 0 $step_max
let half = v(vdd)[0] / 2
set changes = 0
set previous = -1
set first_change = 0
foreach j 1 2 3 4 5 6 7 8 9
  let at = $t_read + ($j - 1) * $period
  meas tran dread find v($out) at=$&at
  set bit = 0
  if dread > half
    set bit = 1
  end
  if ($previous >= 0) & ($bit <> $previous)
    let count = $changes + 1
    set changes = "$&count"
    if $first_change = 0
      set first_change = $j
    end
  end
  set previous = "$bit"
  let level = $trip + $approach * ($j - 5) * $sweep_step
  echo "sweep $j: vin $&level V reads $bit"
end
let monotonic = 0
if $changes = 1
  let monotonic = 1
end
echo "sweep_changes = $changes"
echo "monotonic = $&monotonic"

* trip point of the sweep, half a step before its first change, against the tap node
meas tran vtap_sweep find v($tapnode) at=$t_read
let sweep_trip_mv = ($trip + $approach * ($first_change - 5.5) * $sweep_step - vtap_sweep) * 1000
if $first_change = 0
  echo "sweep read one value only"
  let sweep_trip_mv = 1000
end
echo "sweep_trip_mv = $&sweep_trip_mv"
.endc

.end
