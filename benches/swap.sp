emeref select swap between codes 32 and 31, gate settling and preamp recovery

.include ../spice/emeref.spice
.include bench_network.spice

.param lsb=12.5m
.param code_high={0.2+(32+0.5)*lsb}
.param code_low={0.2+(31+0.5)*lsb}

* converter under test
xdut vin vrefp vrefn clk test_en msb_force
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vddh vss emeref

* normal conversion, no test mode
vtest_en test_en 0 0
vmsb_force msb_force 0 0

* codes 32, 32, 31, 31, 32 after the warm-up at 32
* Conversions 1 and 3 keep their MSB and give the settled preamp outputs, 2 and 4 follow a swap.
vin_supply vin_source 0 pwl(
+ 0 {code_high}
+ {clock_delay+1*clock_period+5n} {code_high}
+ {clock_delay+1*clock_period+6n} {code_low}
+ {clock_delay+3*clock_period+5n} {code_low}
+ {clock_delay+3*clock_period+6n} {code_high}
+ )

* SR latches start with d low, as in the staircase bench
.include latch_start.spice

* stop 5 ns after the LSB strobe of conversion 4
.tran 20p {clock_delay+4*clock_period+(1-duty)*clock_period+5n} 0 200p

* A preamp residue of a few tenths of a millivolt needs reltol=1e-4, as in the kick bench
.option klu reltol=1e-4
.csparam clock_delay={clock_delay}
.csparam clock_period={clock_period}

.control
set num_threads=1
option noinit
save v(vdd) v(xdut.vhold) v(xdut.sel) v(xdut.stb_lsb) v(xdut.t1) v(xdut.t30) v(xdut.t31) v(xdut.t33) v(xdut.t34)
save v(xdut.xslice1.ref_main) v(xdut.xslice1.ref_twin)
save v(xdut.xslice1.pre_p) v(xdut.xslice1.pre_m) v(xdut.xslice2.pre_p) v(xdut.xslice2.pre_m)
save v(xdut.xslice30.pre_p) v(xdut.xslice30.pre_m) v(xdut.xslice31.pre_p) v(xdut.xslice31.pre_m)
run
let half = v(vdd)[0] / 2
let out1 = v(xdut.xslice1.pre_p) - v(xdut.xslice1.pre_m)
let out2 = v(xdut.xslice2.pre_p) - v(xdut.xslice2.pre_m)
let out30 = v(xdut.xslice30.pre_p) - v(xdut.xslice30.pre_m)
let out31 = v(xdut.xslice31.pre_p) - v(xdut.xslice31.pre_m)

* held input, taps and preamp outputs 0.1 ns before each LSB strobe
foreach k 1 2 3 4
  let after_fall = clock_delay + $k * clock_period
  meas tran t_lsb_$k when v(xdut.stb_lsb)=half rise=1 td=$&after_fall
  let at = t_lsb_$k - 0.1n
  meas tran hold_$k find v(xdut.vhold) at=$&at
  meas tran out1_$k find out1 at=$&at
  meas tran out2_$k find out2 at=$&at
  meas tran out30_$k find out30 at=$&at
  meas tran out31_$k find out31 at=$&at
  meas tran tap1_$k find v(xdut.t1) at=$&at
  meas tran tap30_$k find v(xdut.t30) at=$&at
  meas tran tap31_$k find v(xdut.t31) at=$&at
  meas tran tap33_$k find v(xdut.t33) at=$&at
  meas tran tap34_$k find v(xdut.t34) at=$&at
end

* preamp gain from the neighbouring slice one tap further, in the settled conversions
let gain_high = (out1_1 - out2_1) / (tap34_1 - tap33_1)
let gain_low = (out31_3 - out30_3) / (tap30_3 - tap31_3)

* residue of the swap, input-referred: the preamp output against the settled conversion, less the held-input change
let residue_up = (out1_4 - out1_1) / gain_high - (hold_4 - hold_1)
let residue_down = (out31_2 - out31_3) / gain_low - (hold_2 - hold_3)
let residue_up_mv = residue_up * 1000
let residue_down_mv = residue_down * 1000
let residue_worst = max(abs(residue_up_mv), abs(residue_down_mv))
let out_up_mv = out1_4 * 1000
let out_down_mv = out31_2 * 1000
echo "preamp gain $&gain_high at code 32, $&gain_low at code 31"
echo "slice 1 preamp output at the LSB strobe after T1 to T33: $&out_up_mv mV, settled conversion $&out1_1 V"
echo "slice 31 preamp output at the LSB strobe after T63 to T31: $&out_down_mv mV, settled conversion $&out31_3 V"
echo "recovery_up_mv = $&residue_up_mv"
echo "recovery_down_mv = $&residue_down_mv"
echo "recovery_mv = $&residue_worst"

* gate settling of slice 1 after each select edge, to 0.1 LSB of its new tap before the LSB strobe
let main_up = abs(v(xdut.xslice1.ref_main) - v(xdut.t33))
let twin_up = abs(v(xdut.xslice1.ref_twin) - v(xdut.t1))
let main_down = abs(v(xdut.xslice1.ref_main) - v(xdut.t1))
let twin_down = abs(v(xdut.xslice1.ref_twin) - v(xdut.t33))
let after_fall = clock_delay + 2 * clock_period
meas tran t_down when v(xdut.sel)=half fall=1 td=$&after_fall
let after_fall = clock_delay + 4 * clock_period
meas tran t_up when v(xdut.sel)=half rise=1 td=$&after_fall
let at = t_lsb_2 - 0.1n
meas tran main_down_end find main_down at=$&at
meas tran twin_down_end find twin_down at=$&at
let at = t_lsb_4 - 0.1n
meas tran main_up_end find main_up at=$&at
meas tran twin_up_end find twin_up at=$&at

* A gate still outside the band at the strobe prints the whole time to the strobe plus 100 ns
let main_to_t1 = (t_lsb_2 - t_down) * 1e9 + 100
let twin_to_t33 = main_to_t1
let main_to_t33 = (t_lsb_4 - t_up) * 1e9 + 100
let twin_to_t1 = main_to_t33
if main_down_end < 1.25e-3
  meas tran main_down_last when main_down=1.25m cross=last from=$&t_down to=$&t_lsb_2
  let main_to_t1 = (main_down_last - t_down) * 1e9
end
if twin_down_end < 1.25e-3
  meas tran twin_down_last when twin_down=1.25m cross=last from=$&t_down to=$&t_lsb_2
  let twin_to_t33 = (twin_down_last - t_down) * 1e9
end
if main_up_end < 1.25e-3
  meas tran main_up_last when main_up=1.25m cross=last from=$&t_up to=$&t_lsb_4
  let main_to_t33 = (main_up_last - t_up) * 1e9
end
if twin_up_end < 1.25e-3
  meas tran twin_up_last when twin_up=1.25m cross=last from=$&t_up to=$&t_lsb_4
  let twin_to_t1 = (twin_up_last - t_up) * 1e9
end
let strobe_after_up = (t_lsb_4 - t_up) * 1e9
let strobe_after_down = (t_lsb_2 - t_down) * 1e9
echo "select edges come $&strobe_after_down ns (down) and $&strobe_after_up ns (up) before the LSB strobe"
echo "main_to_t33_ns = $&main_to_t33"
echo "twin_to_t1_ns = $&twin_to_t1"
echo "main_to_t1_ns = $&main_to_t1"
echo "twin_to_t33_ns = $&twin_to_t33"
.endc

.end
