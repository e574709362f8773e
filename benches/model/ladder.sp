model ladder operating point

.include {{header}}
.include {{netlist}}

* references through 5 ohm into every ladder
vrefp_supply vrefp_source 0 1.0
vrefn_supply vrefn_source 0 0.2
{{ladders}}

.control
set num_threads=1
set filetype=ascii
op
write {{raw}}
.endc

.end
