model converter conversions at DC inputs

.include {{header}}
.include {{netlist}}
.include {{root}}/spice/emeref.spice
.include {{root}}/benches/bench_network.spice

* The operating point settles the input, so a short first track is enough
.param clock_delay=10n
.param duty={{duty}}
.param clock_period={{period}}

* converter under test
xdut vin vrefp vrefn clk test_en msb_force
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vddh vss emeref

* normal conversion, no test mode
vtest_en test_en 0 0
vmsb_force msb_force 0 0

* input levels, each set 5 ns after a hold edge
vin_supply vin_source 0 pwl({{input}})

* SR latches start in the state that the first input level leaves, as after a conversion at the same level
{{latch_start}}

.tran 20p {{stop}} 0 1n
.option klu
* The staircase's integration, which keeps its held input within 0.18 mV of a 20 ps run
.option method=gear trtol=14

.control
set num_threads=1
save v(clk) v(vin_source) v(xdut.vhold) v(xdut.t32) v(xdut.sel) v(xdut.trk) v(xdut.stb_msb) v(xdut.stb_lsb) v(vdd)
save v(xdut.xslice0.pre_p) v(xdut.xslice0.pre_m)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
save v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31)
run
let half = v(vdd)[0] / 2
let out = v(xdut.xslice0.pre_p) - v(xdut.xslice0.pre_m)
echo "conv half = $&half"
{{measures}}
.endc

.end
