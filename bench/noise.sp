* noise.sp
* ----------------------------------------------------------------------------
* noise.sp    input-referred noise of the buffer
* ----------------------------------------------------------------------------

* Supply and controls
vdd     vdd     0       {vdd}
vbias   bias_s  0       {vdd}
rbias   bias_s  bias_en 50
vouten  outen_s 0       {vdd}
routen  outen_s out_en  50
vpre    pre_s   0       0
rpre    pre_s   pre     50

* Input at 1.15 V
vin     in_s    0       dc 1.15 ac 1
rin     in_s    inp     50

* Blocks, with the feedback wire
xbias   vdd 0 bias_en pre vbn vbff tobra_bias
xamp    vdd 0 inp out out vbn vbff out_en pre tobra_amp

* Load
cload   out     0       50p
rload   out     0       20k

.nodeset v(vbn)=0.65 v(vbff)=0.75 v(xbias.pg)=0.7 v(xbias.kick)=0

.control
op
let iref_ua = @m.xamp.xmt1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* One point at 1 MHz, with each device's share
noise v(out) vin lin 1 1meg 1meg 1
let gain = onoise_spectrum/inoise_spectrum
let vn_1mhz_nv = inoise_spectrum*1e9
echo "vn_1mhz_nv = $&vn_1mhz_nv"

* Input pair, flicker and thermal apart
let m1f = onoise.m.xamp.xm1.msky130_fd_pr__nfet_01v8.1overf/gain*1e9
let m1t = onoise.m.xamp.xm1.msky130_fd_pr__nfet_01v8.id/gain*1e9
let m1 = onoise.m.xamp.xm1.msky130_fd_pr__nfet_01v8/gain*1e9
let m2f = onoise.m.xamp.xm2.msky130_fd_pr__nfet_01v8.1overf/gain*1e9
let m2t = onoise.m.xamp.xm2.msky130_fd_pr__nfet_01v8.id/gain*1e9
let m2 = onoise.m.xamp.xm2.msky130_fd_pr__nfet_01v8/gain*1e9
echo "vn_m1_nv = $&m1"
echo "vn_m1_flicker_nv = $&m1f"
echo "vn_m1_thermal_nv = $&m1t"
echo "vn_m2_nv = $&m2"
echo "vn_m2_flicker_nv = $&m2f"
echo "vn_m2_thermal_nv = $&m2t"

* Mirror load
let m3 = onoise.m.xamp.xm3.msky130_fd_pr__pfet_01v8_lvt/gain*1e9
let m4 = onoise.m.xamp.xm4.msky130_fd_pr__pfet_01v8_lvt/gain*1e9
echo "vn_m3_nv = $&m3"
echo "vn_m4_nv = $&m4"

* Tail, six units
let tail2 = onoise.m.xamp.xmt1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xamp.xmt2.msky130_fd_pr__nfet_01v8^2
let tail2 = tail2 + onoise.m.xamp.xmt3.msky130_fd_pr__nfet_01v8^2 + onoise.m.xamp.xmt4.msky130_fd_pr__nfet_01v8^2
let tail2 = tail2 + onoise.m.xamp.xmt5.msky130_fd_pr__nfet_01v8^2 + onoise.m.xamp.xmt6.msky130_fd_pr__nfet_01v8^2
let tail = sqrt(tail2)/gain*1e9
echo "vn_tail_nv = $&tail"

* Output stage and passives
let m5 = onoise.m.xamp.xm5.msky130_fd_pr__pfet_01v8_lvt/gain*1e9
let m6 = onoise.m.xamp.xm6.msky130_fd_pr__nfet_01v8/gain*1e9
let mh = onoise.m.xamp.xmh.msky130_fd_pr__pfet_01v8/gain*1e9
let rb = sqrt(onoise_r.xamp.xrb.rbody^2 + onoise_r.xamp.xrb.rhead^2)/gain*1e9
let rz = sqrt(onoise_r.xamp.xrz.rbody^2 + onoise_r.xamp.xrz.rhead^2)/gain*1e9
let source = onoise_rin/gain*1e9
echo "vn_m5_nv = $&m5"
echo "vn_m6_nv = $&m6"
echo "vn_header_nv = $&mh"
echo "vn_rb_nv = $&rb"
echo "vn_rz_nv = $&rz"
echo "vn_source_nv = $&source"

* Everything else, mostly the bias block through vbn and vbff
let listed = m1^2 + m2^2 + m3^2 + m4^2 + tail^2 + m5^2 + m6^2 + mh^2 + rb^2 + rz^2 + source^2
let rest = sqrt(abs(vn_1mhz_nv^2 - listed))
echo "vn_rest_nv = $&rest"
.endc

.end
