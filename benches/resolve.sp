slice decision time after the strobe, 6.25 mV overdrive

.param selv = 0
.param vwrong = 0.4
.param vright = 0.4

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* reference network and ladder
vrefp refp 0 1.0
vrefn refn 0 0.2
rrefp refp vrefp 5
rrefn refn vrefn 5
xladder vrefp vrefn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ 0 ladder

* bias cell
xbias vbias vddh 0 bias

* LSB slice 16 on taps 16 and 48
xslice vhold t16 t48 sel selb stb stbb vbias d vdd vddh 0 slice

* select lines from kit inverters
vselin selin 0 {vdd * (1 - selv)}
xinvsel sel selin vdd 0 sg13g2_inv_2
xinvselb selb sel vdd 0 sg13g2_inv_2

* next stage on d
xload dload d vdd 0 sg13g2_inv_1

* input, first on the wrong side of the tap for a prior decision the other way
vin in 0 pwl(0 {vwrong} 7n {vwrong} 7.2n {vright})
rin in vhold 1k
xchold vhold 0 cap_cmim w=30u l=30u m=1

* two strobes with 200 ps edges through 50 ohm
vstb stbsrc 0 pulse(0 {vdd} 1n 200p 200p 5n 31n)
vstbb stbbsrc 0 pulse({vdd} 0 1n 200p 200p 5n 31n)
rstb stbsrc stb 50
rstbb stbbsrc stbb 50

.option reltol=1e-4 method=gear
.option klu

.control
set num_threads=1
save d stb vdd t16 t48
set worst = 0

* four cases: both MSB values, both signs
foreach selcase 0 1
  foreach sign 1 -1
    alterparam selv = 0
    if $selcase = 1
      alterparam selv = 1
    end
    reset
    op
    if $selcase = 1
      let vtap = v(t48)
    else
      let vtap = v(t16)
    end
    let right = vtap + $sign * 0.00625
    let wrong = vtap - $sign * 0.00625
    set tapv = "$&vtap"
    alterparam vright = $&right
    alterparam vwrong = $&wrong
    reset
    tran 20p 42n 0 20p

    let half = v(vdd)[0] / 2
    meas tran tstrobe when v(stb)=half rise=2
    * a failed measure leaves this value, so a missing decision reads 25 ns
    let tdecide = 0
    if $sign = 1
      meas tran tdecide when v(d)=half rise=1 td=30n
    else
      meas tran tdecide when v(d)=half fall=1 td=30n
    end
    let tresolve = 25
    if length(tdecide) > 0
      if tdecide > tstrobe
        let tresolve = (tdecide - tstrobe) * 1e9
      end
    end
    let dfinal = d[length(d) - 1]
    if $sign = 1
      if dfinal < half
        let tresolve = 25
      end
    else
      if dfinal > half
        let tresolve = 25
      end
    end
    echo "sel $selcase, overdrive $sign x 6.25 mV about $tapv V: $&tresolve ns"
    let w = $worst
    if tresolve > w
      set worst = "$&tresolve"
    end
    destroy all
  end
end

echo "resolve_ns = $worst"
.endc
.end
