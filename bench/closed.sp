* closed.sp
* ----------------------------------------------------------------------------
* closed.sp    closed-loop response, PSRR and output impedance
* ----------------------------------------------------------------------------

* Range, load and trim code, set by the rows that take them
.param light=0 cload=50p rload=20k trim=64

* Supply and controls. The high controls follow vdd, as the kit buffers on
* VDD make them do, so the supply ripple reaches their gates as in the macro.
vdd     vdd     0       dc {vdd} ac 0
ebias   bias_s  0       vdd     0       1
rbias   bias_s  bias_en 50
eouten  outen_s 0       vdd     0       1
routen  outen_s out_en  50
vpre    pre_s   0       0
rpre    pre_s   pre     50
elight  light_s 0       vdd     0       {light}
rlight  light_s light_en 50

* Trim code, offset binary, one source a bit
etrim6  trim6   0       vdd     0       {floor(trim/64)-2*floor(trim/128)}
etrim5  trim5   0       vdd     0       {floor(trim/32)-2*floor(trim/64)}
etrim4  trim4   0       vdd     0       {floor(trim/16)-2*floor(trim/32)}
etrim3  trim3   0       vdd     0       {floor(trim/8)-2*floor(trim/16)}
etrim2  trim2   0       vdd     0       {floor(trim/4)-2*floor(trim/8)}
etrim1  trim1   0       vdd     0       {floor(trim/2)-2*floor(trim/4)}
etrim0  trim0   0       vdd     0       {trim-2*floor(trim/2)}

* Input at 1.15 V
vin     in_s    0       dc 1.15 ac 1
rin     in_s    inp     50

.include ../netlist/tobra_bias.spice

* Blocks, with the feedback wire
xbias   vdd 0 bias_en pre vbn vbff tobra_bias
xamp    vdd 0 inp out out vbn vbff out_en light_en pre
+       trim6 trim5 trim4 trim3 trim2 trim1 trim0 tobra_amp

* Load behind a sense source, so the buffer's own current is known
vsense  out     load    0
cload   load    0       {cload}
rload   load    0       {rload}

* Test current into the output
itest   0       out     dc 0 ac 0

.include reference_copy.spice

.nodeset v(vbn)=0.65 v(vbff)=0.75 v(xbias.pg)=0.7 v(xbias.kick)=0

.control
save v(out) v(inp) i(vsense) @m.xmcopy.msky130_fd_pr__nfet_01v8[id]

op
let iref_ua = @m.xmcopy.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* ----------------------------------------------------------------------------
* Closed-loop gain from the input pin
* ----------------------------------------------------------------------------

ac dec 40 1 1g
let gain = v(out)/v(inp)
let gain_db = db(gain)
let low_db = gain_db[0]
let corner_db = low_db - 3
let peak_db = vecmax(gain_db)

* Reset ahead of each measure, which keeps its old value when it fails
let f3db_hz = -1
meas ac f3db_hz when gain_db=$&corner_db fall=1
if f3db_hz > 0
  let bw_3db_mhz = f3db_hz/1e6
  let peaking_db = peak_db - low_db
  echo "gain_lf_db = $&low_db"
  echo "bw_3db_mhz = $&bw_3db_mhz"
  echo "peaking_db = $&peaking_db"
else
  echo "closed-loop gain never falls 3 dB below its low-frequency value"
end

* ----------------------------------------------------------------------------
* Supply rejection, output against vdd
* ----------------------------------------------------------------------------

alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac dec 40 1 1g
let rejection_db = -db(v(out))
let psrr_dc = -1e3
let psrr_100k = -1e3
let psrr_1m = -1e3
meas ac psrr_dc find rejection_db at=1
meas ac psrr_100k find rejection_db at=100k
meas ac psrr_1m find rejection_db at=1meg
if psrr_dc > -900 and psrr_100k > -900 and psrr_1m > -900
  echo "psrr_dc_db = $&psrr_dc"
  echo "psrr_100k_db = $&psrr_100k"
  echo "psrr_1m_db = $&psrr_1m"
else
  echo "supply rejection not found at 1 Hz, 100 kHz or 1 MHz"
end

* ----------------------------------------------------------------------------
* Output impedance, with the load's share of the test current taken out
* ----------------------------------------------------------------------------

alter @vdd[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 1meg 1meg
let zbuffer = v(out)/(1 - i(vsense))
let zout_1m_ohm = mag(zbuffer)
echo "zout_1m_ohm = $&zout_1m_ohm"
.endc

.end
