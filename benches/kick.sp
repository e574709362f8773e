emeref held-input disturbance at the tap swap and the strobes

.include ../spice/emeref.spice
.include bench_network.spice

.param step_max=1n
.param lsb=12.5m

* converter under test
xdut vin vrefp vrefn clk test_en msb_force
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vddh vss emeref

* normal conversion, no test mode
vtest_en test_en 0 0
vmsb_force msb_force 0 0

* codes 32 and 31 in turn, so the taps swap at every conversion
vin_supply vin_source 0 pwl(
+ 0 {0.2+(31+0.5)*lsb}
+ {clock_delay+0*clock_period+5n} {0.2+(31+0.5)*lsb}
+ {clock_delay+0*clock_period+6n} {0.2+(32+0.5)*lsb}
+ {clock_delay+1*clock_period+5n} {0.2+(32+0.5)*lsb}
+ {clock_delay+1*clock_period+6n} {0.2+(31+0.5)*lsb}
+ {clock_delay+2*clock_period+5n} {0.2+(31+0.5)*lsb}
+ {clock_delay+2*clock_period+6n} {0.2+(32+0.5)*lsb}
+ {clock_delay+3*clock_period+5n} {0.2+(32+0.5)*lsb}
+ {clock_delay+3*clock_period+6n} {0.2+(31+0.5)*lsb}
+ )

* four conversions after the warm-up
.tran 20p 262n 0 200p

* Steps of a tenth of a millivolt need reltol=1e-4, as in the trip-point bench
.option klu reltol=1e-4

.control
set num_threads=1
save v(clk) v(xdut.vhold) v(xdut.sel) v(xdut.stb_msb) v(xdut.stb_lsb) v(vdd)
run
let half = v(vdd)[0] / 2
set swap_worst = 0
set msb_worst = 0
set lsb_worst = 0

* step of vhold across each event of conversions 1 to 4
* The swap figure is the held input before the LSB strobe against its value before the MSB strobe,
* because slice 0's own decision kicks vhold after the MSB strobe and that kick decays before the swap ends.
foreach k 1 2 3 4
  let after_fall = 30n + $k * 50n
  meas tran t_msb when v(xdut.stb_msb)=half rise=1 td=$&after_fall
  meas tran t_sel when v(xdut.sel)=half cross=1 td=$&after_fall
  meas tran t_lsb when v(xdut.stb_lsb)=half rise=1 td=$&after_fall
  let at = t_msb - 0.2n
  meas tran v_msb find v(xdut.vhold) at=$&at
  let at = t_sel - 0.1n
  meas tran v_sel find v(xdut.vhold) at=$&at
  let at = t_lsb - 0.2n
  meas tran v_lsb find v(xdut.vhold) at=$&at
  let at = t_lsb + 2n
  meas tran v_end find v(xdut.vhold) at=$&at
  let step_msb = abs(v_sel - v_msb) * 1000
  let step_swap = abs(v_lsb - v_msb) * 1000
  let step_lsb = abs(v_end - v_lsb) * 1000
  let recovery = abs(v_lsb - v_sel) * 1000
  echo "conversion $k: MSB strobe $&step_msb mV, hold to LSB strobe $&step_swap mV, LSB strobe $&step_lsb mV, recovery after the MSB decision $&recovery mV"
  if step_msb > $msb_worst
    set msb_worst = "$&step_msb"
  end
  if step_swap > $swap_worst
    set swap_worst = "$&step_swap"
  end
  if step_lsb > $lsb_worst
    set lsb_worst = "$&step_lsb"
  end
end
echo "msb_strobe_step_mv = $msb_worst"
echo "swap_step_mv = $swap_worst"
echo "lsb_strobe_step_mv = $lsb_worst"
.endc

.end
