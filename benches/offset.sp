slice offset by bisection of the trip point

.param vtest = {vref}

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

* slice on the tap nearest vref, with its twin on the tap half a range away
.if (vref < 0.59)
xslice vhold tap far 0 selb stb stbb vbias d vdd vddh 0 slice
vsel selb 0 {vdd}
.elseif (vref < 0.61)
xslice vhold tap tap 0 selb stb stbb vbias d vdd vddh 0 slice
vsel selb 0 {vdd}
.else
xslice vhold far tap sel 0 stb stbb vbias d vdd vddh 0 slice
vsel sel 0 {vdd}
.endif

* tap and twin tap picked from the ladder
.if (vref < 0.25)
rtap t1 tap 0.001
rfar t33 far 0.001
.elseif (vref < 0.59)
rtap t31 tap 0.001
rfar t63 far 0.001
.elseif (vref < 0.61)
rtap t32 tap 0.001
rfar t32 far 0.001
.elseif (vref < 0.95)
rtap t33 tap 0.001
rfar t1 far 0.001
.else
rtap t63 tap 0.001
rfar t31 far 0.001
.endif

* next stage on d
xload dload d vdd 0 sg13g2_inv_1

* input through the source resistance onto the hold capacitor
vin in 0 {vtest}
rin in vhold 1k
xchold vhold 0 cap_cmim w=30u l=30u m=1

* strobe with 200 ps edges through 50 ohm
vstb stbsrc 0 pulse(0 {vdd} 0.3n 200p 200p 20n 40n)
vstbb stbbsrc 0 pulse({vdd} 0 0.3n 200p 200p 20n 40n)
rstb stbsrc stb 50
rstbb stbbsrc stbb 50

.ic v(d)=0 v(xslice.db)={vdd}
.option reltol=1e-4 method=gear
.option klu
.csparam vref_search = {vref}

.control
set num_threads=1
save d tap vdd

* search window of 25 mV either side of vref
let edge = vref_search - 0.025
set lo = "$&edge"
set window_lo = "$&edge"
let edge = vref_search + 0.025
set hi = "$&edge"
set window_hi = "$&edge"
set highs = 0
set steps = 0

* bisect the trip point, each step a fresh strobe
* The input is set with alter, so the circuit is not parsed again at each step. The operating point
* holds the input, so the strobe comes at 0.3 ns, and 3.7 ns covers the slowest decision.
foreach step 1 2 3 4 5 6 7 8 9 10
  let mid = ($lo + $hi) / 2
  set vmid = "$&mid"
  alter vin = $vmid
  tran 20p 4n 0 100p
  let dfinal = d[length(d) - 1]
  let half = v(vdd)[0] / 2
  if dfinal > half
    set hi = "$vmid"
    let count = $highs + 1
    set highs = "$&count"
  else
    set lo = "$vmid"
  end
  let count = $steps + 1
  set steps = "$&count"
  echo "step $step: vin $vmid V, d $&dfinal V"
end

let trip = ($lo + $hi) / 2
let vtap = tap[0]
let offset = (trip - vtap) * 1000
echo "tap $&vtap V, trip $&trip V"

* dead comparator guard
* A search that ends on an edge of its window, or a d that never changes, gives no trip point.
* Print 1000 mV in its place so that the sigma row fails.
let at_edge = (abs($lo - $window_lo) lt 1e-9) + (abs($hi - $window_hi) lt 1e-9)
let one_value = ($highs eq 0) + ($highs eq $steps)
if at_edge > 0
  echo "no trip point: the search ended on an edge of its window, $window_lo to $window_hi V"
  let offset = 1000
end
if one_value > 0
  echo "no trip point: d read the same value at all $steps steps"
  let offset = 1000
end
echo "offset_mv = $&offset"
.endc
.end
