select swap of slice 1 from tap 1 to tap 33

.include ../spice/emeref.spice
.include bench_network.spice

.param vhold_in=0.6
.param lsb=12.5m

* converter in test mode, so the select lines follow msb_force
xdut vin vrefp vrefn clk test_en msb_force
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vddh vss emeref
vtest_en test_en 0 {vdd}

* msb_force from a kit inverter, up at 10 ns and down at 60 ns
vforce_source force_in 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 60n 0 60.2n {vdd})
rforce force_in force_drive 50
xforce msb_force force_drive vdd vss sg13g2_inv_2

* input held in track, clock high all through
vin_supply vin_source 0 {vhold_in}
.param clock_delay=1u

.tran 20p 110n 0 200p

.option klu

.control
set num_threads=1
save v(msb_force) v(xdut.t1) v(xdut.t33) v(xdut.xslice1.ref_main) v(xdut.xslice1.ref_twin) v(vdd)
run
let half = v(vdd)[0] / 2
let main_up = abs(v(xdut.xslice1.ref_main) - v(xdut.t33))
let twin_up = abs(v(xdut.xslice1.ref_twin) - v(xdut.t1))
let main_down = abs(v(xdut.xslice1.ref_main) - v(xdut.t1))
let twin_down = abs(v(xdut.xslice1.ref_twin) - v(xdut.t33))

* time of each select edge
meas tran t_up when v(msb_force)=half rise=1
meas tran t_down when v(msb_force)=half fall=1

* last time each gate is more than 0.1 LSB from its new tap
meas tran main_up_last when main_up=1.25m cross=last from=10n to=60n
meas tran twin_up_last when twin_up=1.25m cross=last from=10n to=60n
meas tran main_down_last when main_down=1.25m cross=last from=60n to=110n
meas tran twin_down_last when twin_down=1.25m cross=last from=60n to=110n

let main_to_t33 = (main_up_last - t_up) * 1e9
let twin_to_t1 = (twin_up_last - t_up) * 1e9
let main_to_t1 = (main_down_last - t_down) * 1e9
let twin_to_t33 = (twin_down_last - t_down) * 1e9
echo "main_to_t33_ns = $&main_to_t33"
echo "twin_to_t1_ns = $&twin_to_t1"
echo "main_to_t1_ns = $&main_to_t1"
echo "twin_to_t33_ns = $&twin_to_t33"
.endc

.end
