model preamp gain and noise without mismatch

.include {{header}}
.include {{netlist}}

* supplies
vdd_supply vdd 0 {vdd}
vddh_supply vddh 0 {vddh}
vsel_supply sel_low 0 0

* tap and hold input, the hold input a set step above the tap
* The source resistors are noiseless, so that the noise figure is the slice's own.
vtap_supply tap_source 0 0.6
rtap tap_source tap 5 noisy=0
vstep_supply hold_source tap_source dc 0 ac 1
rhold hold_source hold 1k noisy=0

xbias vbias vddh 0 bias
{{slices}}

* one load resistor of the preamp fed from a current source, for the thermal noise check
itest 0 rnoise dc 10u ac 1
xrnoise rnoise 0 0 rppd w=1u l=73u m=1 b=0

.control
set num_threads=1
set filetype=ascii

* gain at every common mode
{{sweep}}
write {{raw}}

* output noise at 0.6 V, integrated
alter vtap_supply dc = 0.6
alter vstep_supply dc = 0
noise v(xn0.pre_p, xn0.pre_m) vstep_supply dec 20 1k 100G
let total = onoise_total
echo "noise onoise_total = $&total"
let total = inoise_total
echo "noise inoise_total = $&total"

* thermal noise density of the load resistor at 10 MHz against its resistance
op
let ohm = v(rnoise) / 10u
echo "noise rppd_ohm = $&ohm"
noise v(rnoise) itest dec 1 1meg 10meg
setplot noise3
let density = onoise_spectrum[length(onoise_spectrum) - 1]
echo "noise rppd_density = $&density"
.endc

.end
