* bias.sp
* ----------------------------------------------------------------------------
* bias.sp    reference start-up under the amplifier load
* ----------------------------------------------------------------------------

* Trim code, set by the rows that take it
.param trim=64

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
VDD  vdd 0 {vdd}
VSS  vss 0 0

* The dc value serves the seeded operating point with the enable high. The
* transient starts from the pulse's low level, which is power-down.
VEN  en_src  0 dc {vdd} pulse(0 {vdd} 100n 2n 2n 10u 20u)
REN  en_src  bias_en 50
VPRE pre_src 0 {vdd}
RPRE pre_src pre     50
VOE  oe_src  0 0
ROE  oe_src  out_en  50
VLT  lt_src  0 0
RLT  lt_src  light_en 50

* Trim inputs
.include trim_code.spice

* ----------------------------------------------------------------------------
* Bias loaded by the amplifier in its BIAS phase
* ----------------------------------------------------------------------------
* The amplifier is held as the sequencer holds it while the reference starts
* (out_en low, pre high). The boost leg then also charges G through the
* precharge switch, the heaviest load that vbff sees.
.include ../netlist/tobra_amp.spice

XBIAS vdd vss bias_en pre vbn vbff tobra_bias
XAMP  vdd vss vin out out vbn vbff out_en light_en pre
+     trim6 trim5 trim4 trim3 trim2 trim1 trim0 tobra_amp

VIN  vin_src 0 1.15
RIN  vin_src vin 50
CL   out 0 50p
RL   out 0 20k

.include reference_copy.spice

.nodeset v(vbn)=0.65 v(xbias.pg)=0.7 v(vbff)=0.75 v(xbias.kick)=0

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
let failing = 99999
let kick_limit_mv = 100

* target from the seeded operating point, enable high
op
let target = @m.xmcopy.msky130_fd_pr__nfet_01v8[id]
set target_value = $&target

save vdd bias_en v(xbias.kick) @m.xmcopy.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 2.1u 0 1n

* start-up from power-down
let target = $target_value
let iref = @m.xmcopy.msky130_fd_pr__nfet_01v8[id]
let ratio = iref / target
let last = length(ratio) - 1
let ratio_end = ratio[last]
let iref_ua = iref[last] * 1e6
let target_ua = target * 1e6
let kick = v(xbias.kick)
let kick_mv = kick[last] * 1e3

* Edge and settling come from vector operations, not meas, so a missing
* crossing can leave no stale value behind.
let en_level = v(bias_en) / v(vdd)
let index = vector(length(time))
let above = en_level gt 0.5
let first_above = vecmin(index * above + last * (1 - above))
let t_edge = time[first_above]
let outside = abs(ratio - 1) gt 0.01
let last_outside = vecmax(index * outside)
let first_inside = last_outside + 1
if first_inside > last
  let first_inside = last
end
let t_settle = time[first_inside]
let startup_ns = (t_settle - t_edge) * 1e9

* a dead, wrong or still-kicked reference fails
if first_above >= last
  let startup_ns = failing
end
if abs(ratio_end - 1) > 0.01
  let startup_ns = failing
end
* The injector's gate must end near vss. At 100 mV it passes far less than
* 1 percent of the reference at every corner.
if kick_mv > kick_limit_mv
  let startup_ns = failing
end
if target_ua < 1
  let startup_ns = failing
end

print target_ua iref_ua kick_mv startup_ns
.endc

.end
