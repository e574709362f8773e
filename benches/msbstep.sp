emeref hold step seen by the MSB slice at its strobe

.include ../spice/emeref.spice
.include bench_network.spice

.param lsb=12.5m

* converter under test
xdut vin vrefp vrefn clk test_en msb_force
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vddh vss emeref

* normal conversion, no test mode
vtest_en test_en 0 0
vmsb_force msb_force 0 0

* input 3 mV above the midpoint, held by the bench
vin_supply vin_source 0 {0.6+3m}

* one conversion after the warm-up
.tran 20p 105n 0 200p

.option klu

.control
set num_threads=1
save v(clk) v(xdut.vhold) v(xdut.t32) v(xdut.stb_msb) v(xdut.xslice0.pre_p) v(xdut.xslice0.pre_m) v(vdd)
run
let half = v(vdd)[0] / 2
let out = v(xdut.xslice0.pre_p) - v(xdut.xslice0.pre_m)

* preamp output before the hold, at the MSB strobe and settled
meas tran t_hold when v(clk)=half fall=2
meas tran t_msb when v(xdut.stb_msb)=half rise=1 td=$&t_hold
let before = t_hold - 0.3n
let at_strobe = t_msb - 50p
let settled = t_hold + 20n
meas tran out_before find out at=$&before
meas tran out_strobe find out at=$&at_strobe
meas tran out_settled find out at=$&settled
meas tran hold_before find v(xdut.vhold) at=$&before
meas tran hold_settled find v(xdut.vhold) at=$&settled
meas tran tap_settled find v(xdut.t32) at=$&settled

* input-referred view of slice 0, with the gain taken from the settled output
let gain = out_settled / (hold_settled - tap_settled)
let seen_mv = (out_strobe - out_before) / gain * 1000
let strobe_error_mv = (out_strobe - out_settled) / gain * 1000

let fraction = (out_strobe - out_before) / (out_settled - out_before)
let step_mv = (hold_settled - hold_before) * 1000
let d1 = (t_msb - t_hold) * 1e9
echo "hold_step_mv = $&step_mv"
echo "d1_ns = $&d1"
echo "step_fraction = $&fraction"
echo "preamp_gain = $&gain"
echo "seen_at_strobe_mv = $&seen_mv"
echo "strobe_error_mv = $&strobe_error_mv"
.endc

.end
