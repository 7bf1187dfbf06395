* hiz.sp
* ----------------------------------------------------------------------------
* hiz.sp    output current of the buffer in power-down
* ----------------------------------------------------------------------------

* Trim code, set by the rows that take it
.param trim=64

* Supply and controls, all off
vdd     vdd     0       {vdd}
vbias   bias_s  0       0
rbias   bias_s  bias_en 50
vouten  outen_s 0       0
routen  outen_s out_en  50
vpre    pre_s   0       {vdd}
rpre    pre_s   pre     50
vlight  light_s 0       0
rlight  light_s light_en 50

* Trim inputs
.include trim_code.spice

* Input at 1.15 V
vin     in_s    0       1.15
rin     in_s    inp     50

* Blocks, with the feedback wire
xbias   vdd 0 bias_en pre vbn vbff tobra_bias
xamp    vdd 0 inp out out vbn vbff out_en light_en pre
+       trim6 trim5 trim4 trim3 trim2 trim1 trim0 tobra_amp

* Output held at VSS, then at VDD from 10 us
vhold   hold_s  0       pwl(0 0 10u 0 10.002u {vdd})
rhold   hold_s  out     50

.control
save i(vhold)
tran 10n 20u 0 10n

* Read each level 9.5 us after it was set, when Cc has settled
let at_vss = 1e9
let at_vdd = 1e9
meas tran at_vss find i(vhold) at=9.5u
meas tran at_vdd find i(vhold) at=19.5u
let at_vss_ua = abs(at_vss)*1e6
let at_vdd_ua = abs(at_vdd)*1e6
echo "leak_vss_ua = $&at_vss_ua"
echo "leak_vdd_ua = $&at_vdd_ua"
if at_vss_ua > at_vdd_ua
  let leak_ua = at_vss_ua
else
  let leak_ua = at_vdd_ua
end
echo "leak_ua = $&leak_ua"
.endc

.end
