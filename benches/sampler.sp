emeref sampler testbench

.param vin=0.6
.param full_step = '(vin < 0.6 ? 1.0 : 0.2) - vin - 12.5m'

Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* input through the 1 kohm source, one code up at 3 ns, to the far end at 33 ns
Vlevel level 0 {vin}
Vstep source level pwl(0 0 3n 0 3.2n 12.5m 33n 12.5m 33.2n {full_step + 12.5m})
Rsource source vin 1k

* probe current for the on-resistance, zero during the transient
Iprobe 0 vhold 0

* track phases through 50 ohm with 200 ps edges
Vtrk trk_source 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 10n 0 10.2n {vdd} 27n {vdd} 27.2n 0
+ 40n 0 40.2n {vdd} 57n {vdd} 57.2n 0 90n 0 90.2n {vdd} 107n {vdd} 107.2n 0)
Rtrk trk_source trk 50
Vtrkb trkb_source 0 pwl(0 0 2n 0 2.2n {vdd} 10n {vdd} 10.2n 0 27n 0 27.2n {vdd}
+ 40n {vdd} 40.2n 0 57n 0 57.2n {vdd} 90n {vdd} 90.2n 0 107n 0 107.2n {vdd})
Rtrkb trkb_source trkb 50

Xsampler vin vhold trk trkb vdd 0 sampler

* slice gates on vhold, 64 hv PMOS of 22 um2 near 18 uA each, estimated at 2 pF
XMgates gate_drain vhold gate_source vddh sg13_hv_pmos w=10u l=2.2u ng=1 m=64 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Rtail vddh gate_source 1.5625k
Rload gate_drain 0 156

.control
set num_threads=1
save v(vhold) v(vin) v(source)
option method=gear reltol=1e-4

* on-resistance from a 1 uA probe while tracking
alter Iprobe dc=1u
op
let ron = (v(vhold) - v(vin)) / 1u
set ron_ohm = "$&ron"
alter Iprobe dc=0

tran 10p 110n 0 20p

* one-code acquisition in a 17 ns track
meas tran before find v(vhold) at=26.95n
meas tran target find v(source) at=26.95n
meas tran held find v(vhold) at=32n
let code_error_lsb = (before - target) / 12.5m
let pedestal_mv = (held - before) * 1000

* full-scale step after two 17 ns tracks
meas tran final find v(vhold) at=106.95n
meas tran far_target find v(source) at=106.95n
let full_error_lsb = (final - far_target) / 12.5m

echo "ron_ohm = $ron_ohm"
echo "pedestal_mv = $&pedestal_mv"
echo "code_error_lsb = $&code_error_lsb"
echo "full_error_lsb = $&full_error_lsb"
.endc

.end
