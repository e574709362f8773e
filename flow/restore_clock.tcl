# Restore the clock waveform
# The flow's reference-period step redefines the clock with its period alone, which puts the
# fall back at 25 ns. Read the constraints again so routing and the final reports keep 22.5 ns.
read_sdc $::env(CONSTRAINT_SDC)
set_propagated_clock [all_clocks]
