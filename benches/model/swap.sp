model preamp residue after a tap swap

.include {{header}}
.include {{netlist}}

* supplies
vdd_supply vdd 0 {vdd}
vddh_supply vddh 0 {vddh}
vlow_supply sel_low 0 0
xbias vbias vddh 0 bias

* one ladder for each slice, references through 5 ohm
vrefp_supply vrefp_source 0 1.0
vrefn_supply vrefn_source 0 0.2
{{ladders}}

* select lines of the swapping slices through 50 ohm with 200 ps edges
vup_sel up_sel_source 0 pwl(0 0 {{select_time}} 0 {{select_end}} {vdd})
vup_selb up_selb_source 0 pwl(0 {vdd} {{select_time}} {vdd} {{select_end}} 0)
rup_sel up_sel_source up_sel 50
rup_selb up_selb_source up_selb 50
vdown_sel down_sel_source 0 pwl(0 {vdd} {{select_time}} {vdd} {{select_end}} 0)
vdown_selb down_selb_source 0 pwl(0 0 {{select_time}} 0 {{select_end}} {vdd})
rdown_sel down_sel_source down_sel 50
rdown_selb down_selb_source down_selb 50

* held inputs through 1 kohm, latches idle
{{slices}}

.option reltol=1e-4 method=gear
.option klu

.control
set num_threads=1
save {{saves}}
tran 20p {{stop}} 0 100p
{{measures}}
.endc

.end
