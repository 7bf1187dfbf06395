* loop.sp
* ----------------------------------------------------------------------------
* loop.sp    loop gain and offset of the unity-gain buffer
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
vin     in_s    0       1.15
rin     in_s    inp     50

* Blocks
xbias   vdd 0 bias_en pre vbn vbff tobra_bias
xamp    vdd 0 inp inn out vbn vbff out_en pre tobra_amp

* Load
cload   out     0       50p
rload   out     0       20k

* Injection in the feedback wire, out to inn
vinj    inn     out     dc 0 ac 1
iinj    0       inn     dc 0 ac 0

.nodeset v(vbn)=0.65 v(vbff)=0.75 v(xbias.pg)=0.7 v(xbias.kick)=0

.control
save v(out) v(inn) v(inp) i(vinj) @m.xamp.xmt1.msky130_fd_pr__nfet_01v8[id]
op
let iref_ua = @m.xamp.xmt1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"
let offset_mv = (v(out) - v(inp))*1e3
echo "offset_mv = $&offset_mv"

* Voltage injection
ac dec 40 1 1g
let tv = -v(out)/v(inn)

* Current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g
let idrive = -i(vinj)
let tiv = -idrive/(idrive + 1)

* Middlebrook combination
let t = (ac1.tv*tiv - 1)/(ac1.tv + tiv + 2)
let tdb = db(t)
let tph = cph(t)*180/pi

let ugb_hz = -1
let ph_ugb = -999
meas ac ugb_hz when tdb=0 fall=1
meas ac ph_ugb find tph at=ugb_hz

if ugb_hz > 0
  let ugb_mhz = ugb_hz/1e6
  let pm_deg = 180 + ph_ugb
else
  echo "loop gain never falls through 0 dB"
  let ugb_mhz = 0
  let pm_deg = 0
end
let gain_db = tdb[0]
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
echo "gain_db = $&gain_db"

* Mismatch sample within both limits
if pm_deg >= 45 and abs(op1.offset_mv) <= 10
  let within = 1
else
  let within = 0
end
echo "within = $&within"
.endc

.end
