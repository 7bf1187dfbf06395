* noise_split.sp
* ----------------------------------------------------------------------------
* noise_split.sp    input-referred noise of each amplifier device
* ----------------------------------------------------------------------------

.include noise_fixture.spice

* Devices are read by instance name, so this deck runs on the schematic only
.control
op
let iref_ua = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* One point at 1 MHz, with each device's share
noise v(out) vin lin 1 1meg 1meg 1
let gain = onoise_spectrum/inoise_spectrum
let vn_1mhz_nv = inoise_spectrum*1e9
echo "vn_1mhz_nv = $&vn_1mhz_nv"

* ----------------------------------------------------------------------------
* Input pair, flicker and thermal apart
* ----------------------------------------------------------------------------

let m1f = onoise.m.xamp.xm1.msky130_fd_pr__nfet_01v8.1overf/gain*1e9
let m1t = onoise.m.xamp.xm1.msky130_fd_pr__nfet_01v8.id/gain*1e9
let m1  = onoise.m.xamp.xm1.msky130_fd_pr__nfet_01v8/gain*1e9
let m2f = onoise.m.xamp.xm2.msky130_fd_pr__nfet_01v8.1overf/gain*1e9
let m2t = onoise.m.xamp.xm2.msky130_fd_pr__nfet_01v8.id/gain*1e9
let m2  = onoise.m.xamp.xm2.msky130_fd_pr__nfet_01v8/gain*1e9
echo "vn_m1_nv = $&m1"
echo "vn_m1_flicker_nv = $&m1f"
echo "vn_m1_thermal_nv = $&m1t"
echo "vn_m2_nv = $&m2"
echo "vn_m2_flicker_nv = $&m2f"
echo "vn_m2_thermal_nv = $&m2t"

* ----------------------------------------------------------------------------
* Mirror load and tail
* ----------------------------------------------------------------------------

let m3 = onoise.m.xamp.xm3.msky130_fd_pr__pfet_01v8_lvt/gain*1e9
let m4 = onoise.m.xamp.xm4.msky130_fd_pr__pfet_01v8_lvt/gain*1e9
echo "vn_m3_nv = $&m3"
echo "vn_m4_nv = $&m4"

let tail2 = 0
foreach unit 1 2 3 4 5 6
  let tail2 = tail2 + onoise.m.xamp.xmt{$unit}.msky130_fd_pr__nfet_01v8^2
end
let tail = sqrt(tail2)/gain*1e9
echo "vn_tail_nv = $&tail"

* ----------------------------------------------------------------------------
* Output stage and passives
* ----------------------------------------------------------------------------

* Each segment's share, light and rest, added in power
let m5 = sqrt(onoise.m.xamp.xm5l.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xamp.xm5r.msky130_fd_pr__pfet_01v8_lvt^2)/gain*1e9
let m6 = sqrt(onoise.m.xamp.xm6l.msky130_fd_pr__nfet_01v8^2 + onoise.m.xamp.xm6r.msky130_fd_pr__nfet_01v8^2)/gain*1e9
let mh = sqrt(onoise.m.xamp.xmhl.msky130_fd_pr__pfet_01v8^2 + onoise.m.xamp.xmhr.msky130_fd_pr__pfet_01v8^2)/gain*1e9
echo "vn_m5_nv = $&m5"
echo "vn_m6_nv = $&m6"
echo "vn_header_nv = $&mh"

* The kit models each strip as a body and a head resistor
let rb2 = 0
foreach unit 1 2 3 4 5 6
  let rb2 = rb2 + onoise_r.xamp.xrb{$unit}.x0.rbody^2 + onoise_r.xamp.xrb{$unit}.x0.rhead^2
end
let rb = sqrt(rb2)/gain*1e9
let rz = sqrt(onoise_r.xamp.xrz.x0.rbody^2 + onoise_r.xamp.xrz.x0.rhead^2)/gain*1e9
let source = onoise_rin/gain*1e9
echo "vn_rb_nv = $&rb"
echo "vn_rz_nv = $&rz"
echo "vn_source_nv = $&source"

* MIM capacitors make no noise, so their units are only totalled
let cc = 0
foreach unit 1 2 3 4 5 6 7
  let cc = cc + @c.xamp.xcc{$unit}.c1[capacitance]
end
let cf = 0
foreach unit 1 2 3 4
  let cf = cf + @c.xamp.xcf{$unit}.c1[capacitance]
end
let cc_pf = cc*1e12
let cf_pf = cf*1e12
echo "cc_pf = $&cc_pf"
echo "cf_pf = $&cf_pf"

* Everything else, mostly the bias block through vbn and vbff
let listed = m1^2 + m2^2 + m3^2 + m4^2 + tail^2 + m5^2 + m6^2 + mh^2 + rb^2 + rz^2 + source^2
let rest = sqrt(abs(vn_1mhz_nv^2 - listed))
echo "vn_rest_nv = $&rest"
.endc

.end
