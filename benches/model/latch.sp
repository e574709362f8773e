model latch offset by bisection, latch alone

.include {{header}}
.include {{netlist}}

* latch of the extracted slice, without its preamp, loads and selector
{{latch_cell}}

vdd_supply vdd 0 {vdd}

* latch inputs at the preamp's output common mode, each through a load-sized rppd
vcm_supply cm_source 0 {{common_mode}}

* strobe with 200 ps edges through 50 ohm for every latch
vstb stb_source 0 pulse(0 {vdd} 0.3n 200p 200p 20n 40n)
vstbb stbb_source 0 pulse({vdd} 0 0.3n 200p 200p 20n 40n)

{{latches}}

.option reltol=1e-4 method=gear
.option klu

.control
set num_threads=1
{{search}}
.endc

.end
