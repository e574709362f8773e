emeref acquisition of full-scale steps with a short track

.include ../spice/emeref.spice
.include bench_network.spice

.param step_max=1n
.param lsb=12.5m
.param duty=0.45

* converter under test
xdut vin vrefp vrefn clk test_en msb_force
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vddh vss emeref

* normal conversion, no test mode
vtest_en test_en 0 0
vmsb_force msb_force 0 0

* codes 0 and 63, each held for two conversions
vin_supply vin_source 0 pwl(
+ 0 {0.2+(63+0.5)*lsb}
+ {clock_delay+0*clock_period+5n} {0.2+(63+0.5)*lsb}
+ {clock_delay+0*clock_period+6n} {0.2+(0+0.5)*lsb}
+ {clock_delay+1*clock_period+5n} {0.2+(0+0.5)*lsb}
+ {clock_delay+1*clock_period+6n} {0.2+(0+0.5)*lsb}
+ {clock_delay+2*clock_period+5n} {0.2+(0+0.5)*lsb}
+ {clock_delay+2*clock_period+6n} {0.2+(63+0.5)*lsb}
+ {clock_delay+3*clock_period+5n} {0.2+(63+0.5)*lsb}
+ {clock_delay+3*clock_period+6n} {0.2+(63+0.5)*lsb}
+ {clock_delay+4*clock_period+5n} {0.2+(63+0.5)*lsb}
+ {clock_delay+4*clock_period+6n} {0.2+(0+0.5)*lsb}
+ {clock_delay+5*clock_period+5n} {0.2+(0+0.5)*lsb}
+ {clock_delay+5*clock_period+6n} {0.2+(0+0.5)*lsb}
+ {clock_delay+6*clock_period+5n} {0.2+(0+0.5)*lsb}
+ {clock_delay+6*clock_period+6n} {0.2+(63+0.5)*lsb}
+ {clock_delay+7*clock_period+5n} {0.2+(63+0.5)*lsb}
+ {clock_delay+7*clock_period+6n} {0.2+(63+0.5)*lsb}
+ )

* SR latches start with d low, as in the staircase bench
.include latch_start.spice

* stop after the last LSB read, 47.5 ns past the last hold edge
.tran 20p 480n 0 {step_max}

.option klu
* Gear with trtol=14, as in the staircase bench, which shares this converter, step and clock
.option method=gear trtol=14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(clk) v(vin_source) v(xdut.vhold) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31)
save v(vdd) v(vddh) v(vrefp_source) v(vrefn_source) v(vdd) v(vddh) v(vrefp_source) v(vrefn_source) vdd_supply#branch vddh_supply#branch vrefp_supply#branch vrefn_supply#branch
run
wrdata acquisition.txt v(clk) v(vin_source) v(xdut.vhold) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31) v(vdd) v(vddh) v(vrefp_source) v(vrefn_source) vdd_supply#branch vddh_supply#branch vrefp_supply#branch vrefn_supply#branch
.endc

.end
