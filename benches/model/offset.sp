model nominal slice offset and kick share by bisection

.include {{header}}
.include {{netlist}}

* supplies
vdd_supply vdd 0 {vdd}
vddh_supply vddh 0 {vddh}
vsel_supply sel_low 0 0
xbias vbias vddh 0 bias

* one ladder for each slice, references through 5 ohm
vrefp_supply vrefp_source 0 1.0
vrefn_supply vrefn_source 0 0.2
{{ladders}}

* strobe with 200 ps edges, through 50 ohm for every slice
vstb stb_source 0 pulse(0 {vdd} 0.3n 200p 200p 20n 40n)
vstbb stbb_source 0 pulse({vdd} 0 0.3n 200p 200p 20n 40n)

* slices on taps 1, 32 and 63, and a second slice on tap 32 for the kick
{{slices}}

* kick on the hold node of the last slice, 0.35 ns after the strobe
* The coupling capacitor gives the fast step. The same step on the input source keeps it from
* decaying through the 1 kohm while the slice regenerates.
vkick_supply kick_source 0 pulse(0 {vdd} 0.7n 100p 100p 20n 40n)
rkick kick_source kick 50
ckick kick hold3 {{kick_cap}}

.option reltol=1e-4 method=gear
.option klu

.control
set num_threads=1
save {{saves}}
{{search}}
{{measures}}
.endc

.end
