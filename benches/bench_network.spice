* emeref bench network

.param clock_period=50n
.param duty=0.5
.param clock_delay=30n

* supplies
vdd_supply vdd 0 {vdd}
vddh_supply vddh 0 {vddh}
vss_supply vss 0 0

* references through 5 ohm each
vrefp_supply vrefp_source 0 1.0
rrefp vrefp_source vrefp 5
vrefn_supply vrefn_source 0 0.2
rrefn vrefn_source vrefn 5

* clock through 50 ohm, 200 ps edges, high at the start (tracking)
vclk clk_source 0 pulse({vdd} 0 {clock_delay} 200p 200p {(1-duty)*clock_period-200p} {clock_period})
rclk clk_source clk 50

* input through 1 kohm from vin_source
rin vin_source vin 1k

* output loads, one kit inverter input each, on a bench supply
* The inverter stands in for the kit flip-flop. Its A pin (2.87 fF) is a heavier gate load than
* the D pin (1.42 fF) in the kit's typical Liberty, with 2 transistors in place of 32.
vload_supply vdd_load 0 {vdd}
xload0 out_load0 d0 vdd_load vss sg13g2_inv_1
xload1 out_load1 d1 vdd_load vss sg13g2_inv_1
xload2 out_load2 d2 vdd_load vss sg13g2_inv_1
xload3 out_load3 d3 vdd_load vss sg13g2_inv_1
xload4 out_load4 d4 vdd_load vss sg13g2_inv_1
xload5 out_load5 d5 vdd_load vss sg13g2_inv_1
xload6 out_load6 d6 vdd_load vss sg13g2_inv_1
xload7 out_load7 d7 vdd_load vss sg13g2_inv_1
xload8 out_load8 d8 vdd_load vss sg13g2_inv_1
xload9 out_load9 d9 vdd_load vss sg13g2_inv_1
xload10 out_load10 d10 vdd_load vss sg13g2_inv_1
xload11 out_load11 d11 vdd_load vss sg13g2_inv_1
xload12 out_load12 d12 vdd_load vss sg13g2_inv_1
xload13 out_load13 d13 vdd_load vss sg13g2_inv_1
xload14 out_load14 d14 vdd_load vss sg13g2_inv_1
xload15 out_load15 d15 vdd_load vss sg13g2_inv_1
xload16 out_load16 d16 vdd_load vss sg13g2_inv_1
xload17 out_load17 d17 vdd_load vss sg13g2_inv_1
xload18 out_load18 d18 vdd_load vss sg13g2_inv_1
xload19 out_load19 d19 vdd_load vss sg13g2_inv_1
xload20 out_load20 d20 vdd_load vss sg13g2_inv_1
xload21 out_load21 d21 vdd_load vss sg13g2_inv_1
xload22 out_load22 d22 vdd_load vss sg13g2_inv_1
xload23 out_load23 d23 vdd_load vss sg13g2_inv_1
xload24 out_load24 d24 vdd_load vss sg13g2_inv_1
xload25 out_load25 d25 vdd_load vss sg13g2_inv_1
xload26 out_load26 d26 vdd_load vss sg13g2_inv_1
xload27 out_load27 d27 vdd_load vss sg13g2_inv_1
xload28 out_load28 d28 vdd_load vss sg13g2_inv_1
xload29 out_load29 d29 vdd_load vss sg13g2_inv_1
xload30 out_load30 d30 vdd_load vss sg13g2_inv_1
xload31 out_load31 d31 vdd_load vss sg13g2_inv_1
