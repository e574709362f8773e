model sampler tracking a full-scale sine into the slices

.include {{header}}
.include {{netlist}}

* supplies and references through 5 ohm
vdd_supply vdd 0 {vdd}
vddh_supply vddh 0 {vddh}
vss_supply vss 0 0
vrefp_supply vrefp_source 0 1.0
rrefp vrefp_source vrefp 5
vrefn_supply vrefn_source 0 0.2
rrefn vrefn_source vrefn 5

* clock through 50 ohm, 200 ps edges, high at the start (tracking)
.param clock_delay=10n
.param clock_period=50n
.param duty={{duty}}
vclk clk_source 0 pulse({vdd} 0 {clock_delay} 200p 200p {(1-duty)*clock_period-200p} {clock_period})
rclk clk_source clk 50

* sine through 1 kohm
vin_supply vin_source 0 sin({{centre}} {{amplitude}} {{frequency}} 0 0 0)
rin vin_source vin 1k

* sampler, ladder, bias and phases of the converter
xsampler vin vhold trk trkb vdd vss sampler
xladder vrefp vrefn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vss ladder
xbias vbias vddh vss bias
xclockgen clk trk trkb stb_msb stb_msbb stb_lsb stb_lsbb vdd vss clockgen

* The 32 slices as the hold node sees them while tracking, select lines at MSB 0. With the twin
* pairs the hold node faces every tap whatever the MSB, so the select lines can stay put.
{{load_cell}}
vsel sel 0 0
vselb selb 0 {vdd}
{{slices}}

.tran 20p {{stop}} 0 1n
.option klu
* The staircase's integration, as in the converter's own decks
.option method=gear trtol=14

.control
set num_threads=1
save v(clk) v(vin_source) v(vhold) v(trk) v(stb_msb) v(stb_lsb) v(vdd) v(vddh)
run
let half = v(vdd)[0] / 2
{{measures}}
.endc

.end
