* step.sp
* ----------------------------------------------------------------------------
* step.sp    settling of the buffer, 1.0 V to 1.3 V and back
* ----------------------------------------------------------------------------

* Range and load, set by the rows that take them
.param light=0 cload=50p rload=20k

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

* Input steps at 1 us and 8 us, 2 ns edges. Each window is 7 us, more than
* five time constants of the Rb Cf doublet at ss_hot.
vin     in_s    0       pwl(0 1.0 1u 1.0 1.002u 1.3 8u 1.3 8.002u 1.0)
rin     in_s    inp     50

* Blocks, with the feedback wire
xbias   vdd 0 bias_en pre vbn vbff tobra_bias
xamp    vdd 0 inp out out vbn vbff out_en light_en pre tobra_amp

* Load
cload   out     0       {cload}
rload   out     0       {rload}

.control
save v(out) v(inp)
tran 0.5n 15u 0 1n
wrdata step.dat v(inp) v(out)

* Final values at the end of each window
let final_rise = -1
let final_fall = -1
meas tran final_rise find v(out) at=7.99u
meas tran final_fall find v(out) at=14.99u

* Rising step
let error_rise = abs(v(out) - final_rise)*1e3
let t_rise = -1
let e300r = -1
let e1ur = -1
meas tran t_rise when error_rise=1 cross=last from=1u to=7.99u
meas tran e300r find error_rise at=1.3u
meas tran e1ur find error_rise at=2u

* Falling step
let error_fall = abs(v(out) - final_fall)*1e3
let t_fall = -1
let e300f = -1
let e1uf = -1
meas tran t_fall when error_fall=1 cross=last from=8u to=14.99u
meas tran e300f find error_fall at=8.3u
meas tran e1uf find error_fall at=9u

* A failed measure leaves -1, which prints as a failure
if t_rise > 0
  let settle_rise_ns = (t_rise - 1u)*1e9
else
  echo "rising error never falls through 1 mV"
  let settle_rise_ns = 1e6
end
if t_fall > 0
  let settle_fall_ns = (t_fall - 8u)*1e9
else
  echo "falling error never falls through 1 mV"
  let settle_fall_ns = 1e6
end
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "err300_rise_mv = $&e300r"
echo "err1us_rise_mv = $&e1ur"
echo "err300_fall_mv = $&e300f"
echo "err1us_fall_mv = $&e1uf"
.endc

.end
