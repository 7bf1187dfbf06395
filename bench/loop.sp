* loop.sp
* ----------------------------------------------------------------------------
* loop.sp    loop gain and offset of the unity-gain buffer
* ----------------------------------------------------------------------------

* Range, load and trim code, set by the rows that take them
.param light=0 cload=50p rload=20k trim=64

* Supply and controls
vdd     vdd     0       {vdd}
vbias   bias_s  0       {vdd}
rbias   bias_s  bias_en 50
vouten  outen_s 0       {vdd}
routen  outen_s out_en  50
vpre    pre_s   0       0
rpre    pre_s   pre     50
vlight  light_s 0       {light*vdd}
rlight  light_s light_en 50

* Trim inputs
.include trim_code.spice

* Input, stepped to 1.0, 1.15 and 1.3 V in the control section
vin     in_s    0       1.15
rin     in_s    inp     50

.include ../netlist/tobra_bias.spice

* Blocks
xbias   vdd 0 bias_en pre vbn vbff tobra_bias
xamp    vdd 0 inp inn out vbn vbff out_en light_en pre
+       trim6 trim5 trim4 trim3 trim2 trim1 trim0 tobra_amp

* Load
cload   out     0       {cload}
rload   out     0       {rload}

* Injection in the feedback wire, out to inn
vinj    inn     out     dc 0 ac 1
iinj    0       inn     dc 0 ac 0

.include reference_copy.spice

.nodeset v(vbn)=0.65 v(vbff)=0.75 v(xbias.pg)=0.7 v(xbias.kick)=0

.control
save v(out) v(inn) v(inp) i(vinj) @m.xmcopy.msky130_fd_pr__nfet_01v8[id]
let pm_worst   = 1e3
let ugb_worst  = 1e3
let gain_worst = 1e3

* ----------------------------------------------------------------------------
* Each input level
* ----------------------------------------------------------------------------

foreach level 1.0 1.15 1.3
  if $level eq 1.0
    set name = "1v0"
  end
  if $level eq 1.15
    set name = "1v15"
  end
  if $level eq 1.3
    set name = "1v3"
  end
  alter vin dc = $level

  op
  let iref_ua = @m.xmcopy.msky130_fd_pr__nfet_01v8[id]*1e6
  let offset_mv = (v(out) - v(inp))*1e3
  echo "offset_mv_$name = $&offset_mv"
  if $level eq 1.15
    echo "iref_ua = $&iref_ua"
    echo "offset_mv = $&offset_mv"
    set offset_mid = $&offset_mv
  end

  * Voltage injection
  ac dec 40 1 1g
  let tv = -v(out)/v(inn)
  set voltage_plot = $curplot

  * Current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1 1g
  let idrive = -i(vinj)
  let tiv = -idrive/(idrive + 1)
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0

  * Middlebrook combination
  let tvv = {$voltage_plot}.tv
  let t = (tvv*tiv - 1)/(tvv + tiv + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  wrdata loop_$name tdb tph

  * Reset ahead of each measure, which keeps its old value when it fails
  let ugb_hz = -1
  let ph_ugb = -999
  meas ac ugb_hz when tdb=0 fall=1
  if ugb_hz > 0
    meas ac ph_ugb find tph at=ugb_hz
  end
  if ugb_hz > 0 and ph_ugb > -900
    let ugb_mhz = ugb_hz/1e6
    let pm_deg = 180 + ph_ugb
  else
    echo "loop gain never falls through 0 dB at $level V"
    let ugb_mhz = 0
    let pm_deg = 0
  end
  let gain_db = tdb[0]
  echo "pm_deg_$name = $&pm_deg"
  echo "ugb_mhz_$name = $&ugb_mhz"
  echo "gain_db_$name = $&gain_db"

  set pm_now = $&pm_deg
  set ugb_now = $&ugb_mhz
  set gain_now = $&gain_db
  setplot const
  if $pm_now < pm_worst
    let pm_worst = $pm_now
  end
  if $ugb_now < ugb_worst
    let ugb_worst = $ugb_now
  end
  if $gain_now < gain_worst
    let gain_worst = $gain_now
  end
end

* ----------------------------------------------------------------------------
* Worst of the three levels
* ----------------------------------------------------------------------------

setplot const
let pm_deg  = pm_worst
let ugb_mhz = ugb_worst
let gain_db = gain_worst
echo "pm_deg = $&pm_deg"
echo "ugb_mhz = $&ugb_mhz"
echo "gain_db = $&gain_db"

* Mismatch sample, worst margin against the offset at 1.15 V
let offset_check = 1e3
if $?offset_mid
  let offset_check = $offset_mid
end
if pm_deg >= 45 and abs(offset_check) <= 10
  let within = 1
else
  let within = 0
end
echo "within = $&within"
.endc

.end
