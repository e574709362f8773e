bias cell start-up and current

* vddh ramps from zero with no start-up aid
vddh vddh 0 pwl(0 0 5u {vddh})

* bias cell loaded by the tails of 64 preamps
xbias vbias vddh 0 bias
xtail tail vbias vddh vddh sg13_hv_pmos w=16u l=2u ng=1 m=64 as=5.44p ad=5.44p ps=32.68u pd=32.68u
vtail tail 0 1.5

.option reltol=1e-4 method=gear

.control
set num_threads=1
save vbias vddh vddh#branch vtail#branch
tran 10n 20u 0 10n uic
let ibias = -vddh#branch - vtail#branch
let vsg = v(vddh) - v(vbias)
meas tran vsg_end find vsg at=20u
meas tran ibias_end find ibias at=20u
meas tran itail_end find vtail#branch at=20u
let itail_ua = itail_end / 64 * 1e6
let pbias = ibias_end * v(vddh)[length(vddh) - 1] * 1e3
let itail = vtail#branch
let target = 0.9 * itail_end
meas tran tsettle when itail=target rise=1
echo "bias_vsg_v = $&vsg_end"
echo "tail_ua = $&itail_ua"
echo "bias_mw = $&pbias"
let startup = tsettle * 1e6
echo "startup_us = $&startup"
.endc
.end
