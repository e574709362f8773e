clockgen timing phases

.param duty=0.5
.param period=50n
.param edge=200p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock through 50 ohm, low at the operating point so that every phase starts defined
vclk clk_src 0 pulse(0 {vdd} 5n {edge} {edge} {duty*period-edge} {period})
rclk clk_src clk 50
vhalf half 0 {vdd/2}

xdut clk trk trkb stb_msb stb_msbb stb_lsb stb_lsbb vdd vss clockgen

* slice and sampler gate loads, 8 fF a slice on each strobe phase, 30 fF on each track phase
cl_lsb stb_lsb 0 248f
cl_lsbb stb_lsbb 0 248f
cl_msb stb_msb 0 8f
cl_msbb stb_msbb 0 8f
cl_trk trk 0 30f
cl_trkb trkb 0 30f

.option klu

.save v(clk) v(trk) v(trkb) v(stb_msb) v(stb_msbb) v(stb_lsb) v(stb_lsbb) v(half) i(vdd)

.control
set num_threads=1
tran 10p 90n 0 20p
let h = v(half)[0]

* reference edges, one cycle after the first rising edge
meas tran t_fall when v(clk)=$&h fall=1
meas tran t_rise when v(clk)=$&h rise=1 td=$&t_fall
meas tran t_next when v(clk)=$&h fall=1 td=$&t_rise

* strobes and track
meas tran t_msb_up when v(stb_msb)=$&h rise=1 td=$&t_fall
meas tran t_msb_dn when v(stb_msb)=$&h fall=1 td=$&t_rise
meas tran t_lsb_up when v(stb_lsb)=$&h rise=1 td=$&t_fall
meas tran t_lsb_dn when v(stb_lsb)=$&h fall=1 td=$&t_rise
meas tran t_trk_dn when v(trk)=$&h fall=1 td=$&t_fall
meas tran t_trk_up when v(trk)=$&h rise=1 td=$&t_rise
meas tran t_trk_end when v(trk)=$&h fall=1 td=$&t_next

* complements
meas tran t_msbb_dn when v(stb_msbb)=$&h fall=1 td=$&t_fall
meas tran t_msbb_up when v(stb_msbb)=$&h rise=1 td=$&t_rise
meas tran t_lsbb_dn when v(stb_lsbb)=$&h fall=1 td=$&t_fall
meas tran t_lsbb_up when v(stb_lsbb)=$&h rise=1 td=$&t_rise
meas tran t_trkb_up when v(trkb)=$&h rise=1 td=$&t_fall
meas tran t_trkb_dn when v(trkb)=$&h fall=1 td=$&t_rise

* supply current over one period
meas tran i_vdd avg i(vdd) from=$&t_fall to=$&t_next

let d1_ns = (t_msb_up - t_fall)*1e9
let later = t_lsb_dn
if t_msb_dn > t_lsb_dn
  let later = t_msb_dn
end
let d2_ns = (later - t_rise)*1e9
let lsb_strobe_ns = (t_lsb_up - t_fall)*1e9
let hold_delay_ns = (t_trk_dn - t_fall)*1e9
let track_ns = (t_trk_end - t_trk_up)*1e9
let reset_to_track_ns = (t_trk_up - later)*1e9
let skew_msb_ps = max(abs(t_msbb_dn - t_msb_up), abs(t_msbb_up - t_msb_dn))*1e12
let skew_lsb_ps = max(abs(t_lsbb_dn - t_lsb_up), abs(t_lsbb_up - t_lsb_dn))*1e12
let skew_trk_ps = max(abs(t_trkb_up - t_trk_dn), abs(t_trkb_dn - t_trk_up))*1e12
let power_uw = -i_vdd*2*h*1e6

echo "d1_ns = $&d1_ns"
echo "d2_ns = $&d2_ns"
echo "lsb_strobe_ns = $&lsb_strobe_ns"
echo "hold_delay_ns = $&hold_delay_ns"
echo "track_ns = $&track_ns"
echo "reset_to_track_ns = $&reset_to_track_ns"
echo "skew_msb_ps = $&skew_msb_ps"
echo "skew_lsb_ps = $&skew_lsb_ps"
echo "skew_trk_ps = $&skew_trk_ps"
echo "power_uw = $&power_uw"
.endc

.end
