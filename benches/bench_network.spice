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

* output loads: one flip-flop D input each, held in reset on a bench supply
vload_supply vdd_load 0 {vdd}
xload0 q_load0 vss d0 vss vdd_load vss sg13g2_dfrbpq_1
xload1 q_load1 vss d1 vss vdd_load vss sg13g2_dfrbpq_1
xload2 q_load2 vss d2 vss vdd_load vss sg13g2_dfrbpq_1
xload3 q_load3 vss d3 vss vdd_load vss sg13g2_dfrbpq_1
xload4 q_load4 vss d4 vss vdd_load vss sg13g2_dfrbpq_1
xload5 q_load5 vss d5 vss vdd_load vss sg13g2_dfrbpq_1
xload6 q_load6 vss d6 vss vdd_load vss sg13g2_dfrbpq_1
xload7 q_load7 vss d7 vss vdd_load vss sg13g2_dfrbpq_1
xload8 q_load8 vss d8 vss vdd_load vss sg13g2_dfrbpq_1
xload9 q_load9 vss d9 vss vdd_load vss sg13g2_dfrbpq_1
xload10 q_load10 vss d10 vss vdd_load vss sg13g2_dfrbpq_1
xload11 q_load11 vss d11 vss vdd_load vss sg13g2_dfrbpq_1
xload12 q_load12 vss d12 vss vdd_load vss sg13g2_dfrbpq_1
xload13 q_load13 vss d13 vss vdd_load vss sg13g2_dfrbpq_1
xload14 q_load14 vss d14 vss vdd_load vss sg13g2_dfrbpq_1
xload15 q_load15 vss d15 vss vdd_load vss sg13g2_dfrbpq_1
xload16 q_load16 vss d16 vss vdd_load vss sg13g2_dfrbpq_1
xload17 q_load17 vss d17 vss vdd_load vss sg13g2_dfrbpq_1
xload18 q_load18 vss d18 vss vdd_load vss sg13g2_dfrbpq_1
xload19 q_load19 vss d19 vss vdd_load vss sg13g2_dfrbpq_1
xload20 q_load20 vss d20 vss vdd_load vss sg13g2_dfrbpq_1
xload21 q_load21 vss d21 vss vdd_load vss sg13g2_dfrbpq_1
xload22 q_load22 vss d22 vss vdd_load vss sg13g2_dfrbpq_1
xload23 q_load23 vss d23 vss vdd_load vss sg13g2_dfrbpq_1
xload24 q_load24 vss d24 vss vdd_load vss sg13g2_dfrbpq_1
xload25 q_load25 vss d25 vss vdd_load vss sg13g2_dfrbpq_1
xload26 q_load26 vss d26 vss vdd_load vss sg13g2_dfrbpq_1
xload27 q_load27 vss d27 vss vdd_load vss sg13g2_dfrbpq_1
xload28 q_load28 vss d28 vss vdd_load vss sg13g2_dfrbpq_1
xload29 q_load29 vss d29 vss vdd_load vss sg13g2_dfrbpq_1
xload30 q_load30 vss d30 vss vdd_load vss sg13g2_dfrbpq_1
xload31 q_load31 vss d31 vss vdd_load vss sg13g2_dfrbpq_1
