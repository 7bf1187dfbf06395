wake-up of the whole macro from power-down
* ----------------------------------------------------------------------------
* wake.sp    enable edge to settled output and ready
* ----------------------------------------------------------------------------

.include ../netlist/tobra_seq_cosim.spice
.include ../netlist/tobra_drive.spice

* Range, load and trim code, set by the rows that take them
.param light=0 cload=50p rload=20k trim=64

* ----------------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------------

* Wake at 1.3 V input from the operating point, power-down from 8.5 us, then
* wake at 1.0 V input. The second en edge keeps the first one's clock phase,
* and 8.2 us of power-down leave the output within 0.3 mV of VSS. ngspice can
* run the sequencer's VVP only once, so both wakes share one transient.
vdd      vdd    0       {vdd}
vgnd     vss    0       0

vclk     clk_in 0       pulse(0 {vdd} 20n 2n 2n 29.25n 62.5n)
rclk     clk_in clk     50
ven      en_in  0       pwl(0 0 0.200u 0 0.202u {vdd} 8.500u {vdd} 8.502u 0
+                           16.700u 0 16.702u {vdd})
ren      en_in  en      50
vsig     sig_in 0       pwl(0 1.3 12.000u 1.3 12.002u 1.0)
rsig     sig_in vin     50
vlight   light_in 0     {light*vdd}
rlight   light_in light 50

* Trim inputs
.include trim_code.spice

xdut     vdd vss vin vout en light clk ready
+        trim6 trim5 trim4 trim3 trim2 trim1 trim0 tobra_drive

* Top-level wire loads, outside the LVS schematic
.include tobra_drive_wires.spice

cload    vout   vss     {cload}
rload    vout   vss     {rload}

.csparam vhalf={vdd/2}

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
save v(vout) v(en) v(ready) v(xdut.pre) v(xdut.xamp.g) v(xdut.vbff)
tran 1n 25u 0 2n
wrdata wake.dat v(vout) v(en) v(ready) v(xdut.pre)

* Segment times
compose start   values 0.150u 16.650u
compose seg_end values 8.495u 24.995u

let wake   = vector(2)
let margin = vector(2)
let g_err  = vector(2)
let k = 0
foreach name 1v3 1v0
  let t_start = start[k]
  let t_end   = seg_end[k]

  * Settled value from the end of the segment, at least 6 us after ready
  let t_en     = -1
  let t_ready  = -1
  let t_pre    = -1
  let t_settle = -1
  let v_final  = -1
  meas tran t_en    when v(en)=vhalf    rise=1 td=t_start
  meas tran t_ready when v(ready)=vhalf rise=1 td=t_start
  meas tran t_pre   when v(xdut.pre)=vhalf fall=1 td=t_start
  meas tran v_final find v(vout) at=t_end

  * Last time the error exceeds 1 mV. The error is cut to zero outside the
  * segment, so an output still unsettled at its end reads as settling there.
  let error = abs(v(vout) - v_final)
  let segment_error = error * (time ge t_start) * (time le t_end)
  meas tran t_settle when segment_error=1m cross=last

  * Precharge error 5 ns ahead of the pre edge, because the switches' own
  * charge injection kicks vbff within the edge and would be read as error
  let t_sample    = t_pre - 5n
  let t_kick      = t_pre + 300n
  let g_at_pre    = 0
  let vbff_at_pre = 1
  let error_pre   = 1
  let kick        = 1
  if t_pre > t_start
    meas tran g_at_pre    find v(xdut.xamp.g) at=t_sample
    meas tran vbff_at_pre find v(xdut.vbff)   at=t_sample
    meas tran error_pre   find error          at=t_sample
    meas tran kick        max  error          from=t_pre to=t_kick
  end

  let wake_us         = (t_settle - t_en) * 1e6
  let ready_margin_ns = (t_ready - t_settle) * 1e9
  let g_error_mv      = (g_at_pre - vbff_at_pre) * 1e3
  let error_pre_mv    = error_pre * 1e3
  let kick_mv         = kick * 1e3

  * A missing edge or a window shorter than 6 us after ready voids the level
  let window = t_end - t_ready
  if window < 6u or t_ready < t_start or t_en < t_start or t_settle < t_start
    let wake_us         = 1e3
    let ready_margin_ns = -1e6
  end
  if t_pre < t_start
    let g_error_mv = 1e3
  end

  echo "wake_us_$name = $&wake_us"
  echo "ready_margin_ns_$name = $&ready_margin_ns"
  echo "g_error_mv_$name = $&g_error_mv"
  echo "error_pre_mv_$name = $&error_pre_mv"
  echo "kick_mv_$name = $&kick_mv"
  let wake[k]   = wake_us
  let margin[k] = ready_margin_ns
  let g_err[k]  = abs(g_error_mv)
  let k = k + 1
end

* Worst of the two levels
let wake_us         = vecmax(wake)
let ready_margin_ns = vecmin(margin)
let g_error_mv      = vecmax(g_err)
print wake_us ready_margin_ns g_error_mv

* ----------------------------------------------------------------------------
* Power-down glitch
* ----------------------------------------------------------------------------

* Departure of vout from the load's own decay in the 200 ns after en falls.
* The decay starts from vout 5 ns ahead of the edge. Its time constant is
* fitted between 1 us and 3 us after the edge, where every device of the
* output stage is off, because Cc's share of the load moves with the cap
* corner; the fit must land between 0.8 us and 2 us.
let t_off  = -1
let v_off  = -1
let v_one  = -1
let v_three = -1
meas tran t_off when v(en)=vhalf fall=1 td=seg_end[0]-1u
let pd_glitch_mv = 1e3
let pd_tau_us    = -1
if t_off > seg_end[0] - 1u and t_off < start[1] - 3.5u
  meas tran v_off   find v(vout) at=t_off-5n
  meas tran v_one   find v(vout) at=t_off+1u
  meas tran v_three find v(vout) at=t_off+3u
  if v_three > 1m and v_one > v_three and v_off > v_one
    let tau = 2u / ln(v_one / v_three)
    let pd_tau_us = tau * 1e6
    if tau > 0.8u and tau < 2u
      let decay     = v_off * exp(-(time - t_off) / tau)
      let departure = abs(v(vout) - decay) * (time ge t_off) * (time le t_off + 200n)
      let pd_glitch = 1
      meas tran pd_glitch max departure from=t_off to=t_off+200n
      let pd_glitch_mv = pd_glitch * 1e3
    end
  end
end
echo "pd_tau_us = $&pd_tau_us"
echo "pd_glitch_mv = $&pd_glitch_mv"
.endc

.end
