emeref ladder testbench

* references through the bench network
Vrefp refp_source 0 1.0
Rrefp refp_source vrefp 5
Vrefn refn_source 0 0.2
Rrefn refn_source vrefn 5

Xladder vrefp vrefn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ 0 ladder

* select lines of slice 16, swapped at 2 ns with 200 ps edges
Vsel sel_source 0 pwl(0 0 2n 0 2.2n {vdd})
Rsel sel_source sel 50
Vselb selb_source 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
Rselb selb_source selb 50

* crossbar of slice 16, 15k in series with each lv gate for a select switch near its 20k limit
.subckt tgate a b on onb
Rseries a mid 15k
XMn mid on b 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp mid onb b vdd_node sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vwell vdd_node 0 {vdd}
.ends
Xmain_lo t16 gate_main selb sel tgate
Xmain_hi t48 gate_main sel selb tgate
Xtwin_lo t16 gate_twin sel selb tgate
Xtwin_hi t48 gate_twin selb sel tgate

* preamp input devices, 22 um2 hv PMOS biased near 18 uA from vddh
Vddh vddh 0 {vddh}
.subckt gateload g vddh
Rtail vddh s 100k
XMp d g s vddh sg13_hv_pmos w=10u l=2.2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Rload d 0 10k
.ends
Xload_main gate_main vddh gateload
Xload_twin gate_twin vddh gateload

.control
set num_threads=1
save v(t1) v(t16) v(t32) v(t48) v(t63) i(Vrefp)
tran 10p 30n 0 20p

* static taps against 0.2 V + k x 12.5 mV
meas tran tap1 find v(t1) at=1.9n
meas tran tap32 find v(t32) at=1.9n
meas tran tap63 find v(t63) at=1.9n
meas tran current find i(Vrefp) at=1.9n
let t1_error_mv = (tap1 - 0.2125) * 1000
let t32_error_mv = (tap32 - 0.6) * 1000
let t63_error_mv = (tap63 - 0.9875) * 1000
let ladder_ua = -current * 1e6
echo "t1_error_mv = $&t1_error_mv"
echo "t32_error_mv = $&t32_error_mv"
echo "t63_error_mv = $&t63_error_mv"
echo "ladder_ua = $&ladder_ua"

* settling of the swapped taps to 0.1 LSB
meas tran tap16_final find v(t16) at=29.9n
meas tran tap48_final find v(t48) at=29.9n
let index = vector(length(time))
let late16 = (abs(v(t16) - tap16_final) gt 1.25m) * index
let late48 = (abs(v(t48) - tap48_final) gt 1.25m) * index
let last16 = vecmax(late16)
let last48 = vecmax(late48)
let settle16_ns = (time[last16] - 2n) * 1e9
let settle48_ns = (time[last48] - 2n) * 1e9
let bump16_mv = vecmax(abs(v(t16) - tap16_final)) * 1000
let tap_settle_ns = settle16_ns
if settle48_ns > settle16_ns
  let tap_settle_ns = settle48_ns
end
echo "tap_bump_mv = $&bump16_mv"
echo "tap_settle_ns = $&tap_settle_ns"
.endc

.end
