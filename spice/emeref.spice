* emeref converter

.subckt emeref vin vrefp vrefn clk test_en msb_force
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vddh vss

* input sampler and hold node
xsampler vin vhold trk trkb vdd vss sampler

* reference ladder
xladder vrefp vrefn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vss ladder

* preamp tail bias
xbias vbias vddh vss bias

* phases and select lines
xclockgen clk trk trkb stb_msb stb_msbb stb_lsb stb_lsbb vdd vss clockgen
xsteer d0 test_en msb_force sel selb vdd vss steer

* MSB slice, T32 on both tap inputs
xslice0 vhold t32 t32 sel selb stb_msb stb_msbb vbias d0 vdd vddh vss slice

* LSB slices, tap j below the midpoint and 32+j above
xslice1 vhold t1 t33 sel selb stb_lsb stb_lsbb vbias d1 vdd vddh vss slice
xslice2 vhold t2 t34 sel selb stb_lsb stb_lsbb vbias d2 vdd vddh vss slice
xslice3 vhold t3 t35 sel selb stb_lsb stb_lsbb vbias d3 vdd vddh vss slice
xslice4 vhold t4 t36 sel selb stb_lsb stb_lsbb vbias d4 vdd vddh vss slice
xslice5 vhold t5 t37 sel selb stb_lsb stb_lsbb vbias d5 vdd vddh vss slice
xslice6 vhold t6 t38 sel selb stb_lsb stb_lsbb vbias d6 vdd vddh vss slice
xslice7 vhold t7 t39 sel selb stb_lsb stb_lsbb vbias d7 vdd vddh vss slice
xslice8 vhold t8 t40 sel selb stb_lsb stb_lsbb vbias d8 vdd vddh vss slice
xslice9 vhold t9 t41 sel selb stb_lsb stb_lsbb vbias d9 vdd vddh vss slice
xslice10 vhold t10 t42 sel selb stb_lsb stb_lsbb vbias d10 vdd vddh vss slice
xslice11 vhold t11 t43 sel selb stb_lsb stb_lsbb vbias d11 vdd vddh vss slice
xslice12 vhold t12 t44 sel selb stb_lsb stb_lsbb vbias d12 vdd vddh vss slice
xslice13 vhold t13 t45 sel selb stb_lsb stb_lsbb vbias d13 vdd vddh vss slice
xslice14 vhold t14 t46 sel selb stb_lsb stb_lsbb vbias d14 vdd vddh vss slice
xslice15 vhold t15 t47 sel selb stb_lsb stb_lsbb vbias d15 vdd vddh vss slice
xslice16 vhold t16 t48 sel selb stb_lsb stb_lsbb vbias d16 vdd vddh vss slice
xslice17 vhold t17 t49 sel selb stb_lsb stb_lsbb vbias d17 vdd vddh vss slice
xslice18 vhold t18 t50 sel selb stb_lsb stb_lsbb vbias d18 vdd vddh vss slice
xslice19 vhold t19 t51 sel selb stb_lsb stb_lsbb vbias d19 vdd vddh vss slice
xslice20 vhold t20 t52 sel selb stb_lsb stb_lsbb vbias d20 vdd vddh vss slice
xslice21 vhold t21 t53 sel selb stb_lsb stb_lsbb vbias d21 vdd vddh vss slice
xslice22 vhold t22 t54 sel selb stb_lsb stb_lsbb vbias d22 vdd vddh vss slice
xslice23 vhold t23 t55 sel selb stb_lsb stb_lsbb vbias d23 vdd vddh vss slice
xslice24 vhold t24 t56 sel selb stb_lsb stb_lsbb vbias d24 vdd vddh vss slice
xslice25 vhold t25 t57 sel selb stb_lsb stb_lsbb vbias d25 vdd vddh vss slice
xslice26 vhold t26 t58 sel selb stb_lsb stb_lsbb vbias d26 vdd vddh vss slice
xslice27 vhold t27 t59 sel selb stb_lsb stb_lsbb vbias d27 vdd vddh vss slice
xslice28 vhold t28 t60 sel selb stb_lsb stb_lsbb vbias d28 vdd vddh vss slice
xslice29 vhold t29 t61 sel selb stb_lsb stb_lsbb vbias d29 vdd vddh vss slice
xslice30 vhold t30 t62 sel selb stb_lsb stb_lsbb vbias d30 vdd vddh vss slice
xslice31 vhold t31 t63 sel selb stb_lsb stb_lsbb vbias d31 vdd vddh vss slice

.ends emeref
