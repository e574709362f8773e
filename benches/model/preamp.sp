model preamp outputs at DC, latch idle

.include {{header}}
.include {{netlist}}

* supplies
vdd_supply vdd 0 {vdd}
vddh_supply vddh 0 {vddh}
vsel_supply sel_low 0 0

* tap and hold input, the hold input a set step above the tap
vtap_supply tap_source 0 0.6
rtap tap_source tap 5
vstep_supply hold_source tap_source 0
rhold hold_source hold 1k

* one bias cell for every slice, as in the converter
xbias vbias vddh 0 bias

* slices with the main pair on tlo (sel low), strobe low
{{slices}}

.option klu

.control
set num_threads=1
set filetype=ascii
{{steps}}
.endc

.end
