preamp gain, load voltage and time constant

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* bias cell and one slice, latch held in reset
xbias vbias vddh 0 bias
xslice vhold tap tap sel selb stb stbb vbias d vdd vddh 0 slice
vsel sel 0 0
vselb selb 0 {vdd}
vstb stb 0 0
vstbb stbb 0 {vdd}

* input and tap
vin in 0 dc 0.6 ac 1
rin in vhold 1k
vtap tap 0 0.6

.control
set num_threads=1
set gain_min = 1e9
set tau_max = 0
set vrl_mid = 0

* sweep the common mode over the input range
foreach cm 0.2 0.6 1.0
  alter vtap dc = $cm
  let lo = $cm - 0.002
  let hi = $cm + 0.002
  dc vin $&lo $&hi 0.004
  let vo = v(xslice.pre_p) - v(xslice.pre_m)
  let g = (vo[1] - vo[0]) / 0.004
  let vrl = mean(v(xslice.pre_p) + v(xslice.pre_m)) / 2
  let gmin = $gain_min
  if g < gmin
    set gain_min = "$&g"
  end
  if $cm = 0.6
    set vrl_mid = "$&vrl"
  end
  set g_now = "$&g"
  set vrl_now = "$&vrl"

  alter vin dc = $cm
  ac dec 40 1e5 1e10
  let vac = vdb(xslice.pre_p, xslice.pre_m)
  meas ac gdc find vac at=1e5
  let g3 = gdc - 3
  meas ac f3 when vac=g3
  let tau = 1e9 / (2 * 3.14159265 * f3)
  let tmax = $tau_max
  if tau > tmax
    set tau_max = "$&tau"
  end
  echo "common mode $cm V: gain $g_now, load voltage $vrl_now V, time constant $&tau ns"
end

echo "gain = $gain_min"
echo "vrl_v = $vrl_mid"
echo "tau_ns = $tau_max"
.endc
.end
