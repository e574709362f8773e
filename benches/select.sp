select switch on-resistance over the input range

* supplies and select lines
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vsel sel 0 0
vselb selb 0 {vdd}

* taps driven directly, selected gates forced 1 mV away
vlo tlo 0 0.6
vhi thi 0 0.6
xselector tlo thi sel selb main twin vdd 0 selector
vmain main 0 0.601
vtwin twin 0 0.601

* unused slice, so that its sub-cells are loaded
xunused 0 0 0 0 0 0 0 0 nc vdd vddh 0 slice

.control
set num_threads=1
set rmax = 0

* step both taps over the input range
foreach level 0.2 0.3 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.8 0.9 1.0
  alter vlo dc = $level
  alter vhi dc = $level
  let shifted = $level + 0.001
  alter vmain dc = $&shifted
  alter vtwin dc = $&shifted
  op
  let rmain = 0.001 / abs(i(vmain)) / 1000
  let rtwin = 0.001 / abs(i(vtwin)) / 1000
  echo "tap $level V: main $&rmain kOhm, twin $&rtwin kOhm"
  let worst = $rmax
  if rmain > worst
    set rmax = "$&rmain"
  end
  let worst = $rmax
  if rtwin > worst
    set rmax = "$&rtwin"
  end
end

echo "ron_max_kohm = $rmax"
.endc
.end
