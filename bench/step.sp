* step.sp
* ----------------------------------------------------------------------------
* step.sp    settling of the buffer, 1.0 V to 1.3 V and back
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

* Input steps at 1 us and 8 us, 2 ns edges. Each window is 7 us, more than
* five time constants of the Rb Cf doublet at ss_hot.
vin     in_s    0       pwl(0 1.0 1u 1.0 1.002u 1.3 8u 1.3 8.002u 1.0)
rin     in_s    inp     50

* Blocks, with the feedback wire
xbias   vdd 0 bias_en pre vbn vbff tobra_bias
xamp    vdd 0 inp out out vbn vbff out_en light_en pre
+       trim6 trim5 trim4 trim3 trim2 trim1 trim0 tobra_amp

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

* Slew rate from 20 % to 80 % of each output step
let start_rise = -1
meas tran start_rise find v(out) at=0.99u
let low20 = start_rise + 0.2*(final_rise - start_rise)
let low80 = start_rise + 0.8*(final_rise - start_rise)
let high80 = final_rise - 0.2*(final_rise - final_fall)
let high20 = final_rise - 0.8*(final_rise - final_fall)
let t20r = -1
let t80r = -1
let t80f = -1
let t20f = -1
meas tran t20r when v(out)=$&low20 rise=1 from=1u to=7.99u
meas tran t80r when v(out)=$&low80 rise=1 from=1u to=7.99u
meas tran t80f when v(out)=$&high80 fall=1 from=8u to=14.99u
meas tran t20f when v(out)=$&high20 fall=1 from=8u to=14.99u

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

* Left unprinted when a crossing is missing, so no row or table reads a zero
if t20r > 0 and t80r > t20r
  let slew_rise_vus = (low80 - low20)/(t80r - t20r)/1e6
  echo "slew_rise_vus = $&slew_rise_vus"
else
  echo "rising output never crosses 20 % and 80 % of its step"
end
if t80f > 0 and t20f > t80f
  let slew_fall_vus = (high80 - high20)/(t20f - t80f)/1e6
  echo "slew_fall_vus = $&slew_fall_vus"
else
  echo "falling output never crosses 80 % and 20 % of its step"
end
.endc

.end
