emeref trip check, converter bisection at one tap in one transient

.include ../spice/emeref.spice
.include bench_network.spice
.include latch_start.spice

.param tap=32
.param step_max=1n
.param lsb=12.5m
.param vtap_ideal={0.2+tap*lsb}
.param window=3.2m

* converter under test
xdut vin vrefp vrefn clk test_en msb_force
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vddh vss emeref

* test mode holds the half of the ladder that the tap is in, slice 0 decides at tap 32
vtest_en test_en 0 {tap == 32 ? 0 : vdd}
vmsb_force msb_force 0 {tap > 32 ? vdd : 0}

* DC input, moved by the search between conversions
vin_supply vin_source 0 dc {vtap_ideal}

* The staircase's integration: at taps 16, 32 and 63 the trip point moved by one bisection step at most
* against reltol=1e-4, a fifth of the agreement's margin, in a third of the time
.option klu method=gear trtol=14

.csparam tap={tap}
.csparam step_max={step_max}
.csparam vtap_ideal={vtap_ideal}
.csparam window={window}
.csparam clock_delay={clock_delay}
.csparam clock_period={clock_period}
.csparam duty={duty}

.control
set num_threads=1
option noinit

* slice and tap node of this tap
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

* keep only what is read
save v($out) v($tapnode) v(vin) v(vdd) v(xdut.vhold) v(xdut.stb_msb) v(xdut.stb_lsb) v(xdut.trk)
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save v(d$j)
end
if tap = 32
  save v(xdut.xslice0.pre_p) v(xdut.xslice0.pre_m)
end

* read times, 20 ns after the edge that follows the hold edge
let hold0 = clock_delay
let read_lsb = (1 - duty) * clock_period + 20n
let read_after = read_lsb
if tap = 32
  let read_after = 20n
end
let t_read = hold0 + read_lsb
let t_end = hold0 + 5 * clock_period + read_after + 0.1n
set t_read = "$&t_read"
set t_end = "$&t_end"
set step_max = "$&step_max"

* warm-up conversion at the ideal tap, up to its LSB read at every tap
stop when time = $t_read
tran 20p $t_end 0 $step_max
let half = v(vdd)[0] / 2
meas tran t_msb when v(xdut.stb_msb)=half rise=1 td=$&hold0
meas tran t_lsb when v(xdut.stb_lsb)=half rise=1 td=$&hold0
meas tran t_track when v(xdut.trk)=half rise=1 td=$&t_lsb
echo "warm-up: hold edge $&hold0 s, MSB strobe $&t_msb s, LSB strobe $&t_lsb s, track $&t_track s"

* Each decision is read when its conversion stops, and the input moves at once. For the LSB
* taps that is 0.3 ns before the track starts, because after the read 20 ns past the rising
* edge only 5 ns of track would remain. The read 20 ns past the edge checks it at the end.
let read_early = read_after
if tap <> 32
  let read_early = t_track - hold0 - 0.3n
end
let t_decide = t_lsb - hold0
if tap = 32
  let t_decide = t_msb - hold0
end

* bisection over the window, one conversion a step, the first at the ideal tap
let edge = vtap_ideal - window
set lo = "$&edge"
set low_edge = "$&edge"
let edge = vtap_ideal + window
set hi = "$&edge"
set high_edge = "$&edge"
set highs = 0
set lows = 0
set bits = ( )
foreach step 1 2 3 4 5
  let mid = ($lo + $hi) / 2
  set vmid = "$&mid"
  alter vin_supply dc = $vmid
  let t_stop = hold0 + $step * clock_period + read_early
  set t_stop = "$&t_stop"
  stop when time = $t_stop
  resume
  let dread = v($out)[length(v($out)) - 1]
  let at = hold0 + $step * clock_period + t_decide - 0.2n
  meas tran hold_step find v(xdut.vhold) at=$&at
  let held = (hold_step - mid) * 1000
  if dread > half
    set hi = "$vmid"
    set bits = ( $bits 1 )
    let count = $highs + 1
    set highs = "$&count"
  else
    set lo = "$vmid"
    set bits = ( $bits 0 )
    let count = $lows + 1
    set lows = "$&count"
  end
  echo "step $step: vin $vmid V, held $&held mV from it at the strobe, reads $&dread V"
end

* run on to the last read, 20 ns past the edge, and check every decision there
resume
set index = 0
set late = 0
foreach bit $bits
  let count = $index + 1
  set index = "$&count"
  let at = hold0 + $index * clock_period + read_after
  meas tran dlate find v($out) at=$&at
  set bit_late = 0
  if dlate > half
    set bit_late = 1
  end
  if $bit_late <> $bit
    echo "step $index: d changed after it was read"
    let count = $late + 1
    set late = "$&count"
  end
end

* trip point against the ideal tap, the middle of the final interval
let trip = ($lo + $hi) / 2
let trip_mv = (trip - vtap_ideal) * 1000
echo "tap $tapnumber: decisions $bits, final interval $lo to $hi V"

* A dead comparator reads one value only, and its search ends on an edge of the window
if ($highs = 0) | ($lows = 0) | ($lo = $low_edge) | ($hi = $high_edge) | ($late > 0)
  echo "no trip point: the search ended on an edge of its window, read one value only or read too early"
  let trip_mv = 1000
end

* The systematic terms come from step 1, at the ideal tap like the warm-up. The warm-up
* starts from the operating point, and its held input lacked the residue of a previous
* track (0.11 mV at tap 32), so it is only logged.
foreach conversion 0 1
  let hold = hold0 + $conversion * clock_period
  meas tran strobe_msb when v(xdut.stb_msb)=half rise=1 td=$&hold
  meas tran strobe_lsb when v(xdut.stb_lsb)=half rise=1 td=$&hold
  let at = strobe_msb - 0.2n
  meas tran hold_msb find v(xdut.vhold) at=$&at
  meas tran in_msb find v(vin) at=$&at
  meas tran node_msb find v($tapnode) at=$&at
  let at = strobe_lsb - 0.2n
  meas tran hold_lsb find v(xdut.vhold) at=$&at
  meas tran in_lsb find v(vin) at=$&at
  meas tran node_lsb find v($tapnode) at=$&at
  let at = strobe_lsb + 2n
  meas tran hold_kick find v(xdut.vhold) at=$&at
  let held_msb_mv = (hold_msb - in_msb) * 1000
  let held_lsb_mv = (hold_lsb - in_lsb) * 1000
  let kick_mv = (hold_kick - hold_lsb) * 1000
  echo "conversion $conversion: held $&held_msb_mv mV at the MSB strobe, $&held_lsb_mv mV at the LSB strobe, kick $&kick_mv mV"
end

* The kick is read 2 ns after the LSB strobe, as the kick bench reads it. It peaks within
* half a nanosecond and decays until the track starts, so the log gives it at other delays.
let track_delay = t_track - t_lsb - 0.3n
set track_delay = "$&track_delay"
foreach delay 0.35n 0.5n 1n 1.5n 3n $track_delay
  let at = strobe_lsb + $delay
  meas tran hold_after find v(xdut.vhold) at=$&at
  let step_after = (hold_after - hold_lsb) * 1000
  echo "conversion 1: vhold $delay s after the LSB strobe moved by $&step_after mV"
end

* Slice 0's preamp output and input from just before the hold edge to its strobe
* The latch's decision kicks the preamp outputs after the strobe, so the settled output is not used.
if tap = 32
  let out0 = v(xdut.xslice0.pre_p) - v(xdut.xslice0.pre_m)
  let at = strobe_msb - 0.2n
  meas tran out_strobe find out0 at=$&at
  let at = hold - 0.3n
  meas tran out_before find out0 at=$&at
  meas tran hold_before find v(xdut.vhold) at=$&at
  meas tran node_before find v($tapnode) at=$&at
  let slice0_out_mv = (out_strobe - out_before) * 1000
  let slice0_in_mv = ((hold_msb - node_msb) - (hold_before - node_before)) * 1000
  echo "slice0_out_mv = $&slice0_out_mv"
  echo "slice0_in_mv = $&slice0_in_mv"
end

* tap node at the strobe that decides
let tap_node_mv = (node_lsb - vtap_ideal) * 1000
if tap = 32
  let tap_node_mv = (node_msb - vtap_ideal) * 1000
end

* LSB slices that read 1
set ones = 0
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let at = hold0 + clock_period + read_lsb
  meas tran dslice find v(d$j) at=$&at
  if dslice > half
    let count = $ones + 1
    set ones = "$&count"
  end
end

* time points and iterations, for the time budget
rusage tranpoints traniter

echo "trip_mv = $&trip_mv"
echo "tap_node_mv = $&tap_node_mv"
echo "held_msb_mv = $&held_msb_mv"
echo "held_lsb_mv = $&held_lsb_mv"
echo "kick_mv = $&kick_mv"
echo "ones = $ones"
.endc

.end
