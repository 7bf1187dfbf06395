enable pulsed low in every phase of the wake-up sequence
* ----------------------------------------------------------------------------
* toggle.sp    wake-up after an enable glitch in each phase
* ----------------------------------------------------------------------------

.include ../netlist/tobra_drive.spice

* ----------------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------------

* Each segment starts 5 us after the last, so en always rises at the same clock
* phase. en rises at start, drops for 100 ns at the offset below, then stays high
* for a full wake until 4.5 us into the segment.
*
*   segment   phase hit   start    low at    high again
*   0         synchron.   0.2 us   0.23 us   0.33 us
*   1         BIAS        5.2 us   5.45 us   5.55 us
*   2         DRIVE      10.2 us  11.00 us  11.10 us
*   3         COUPLE     15.2 us  16.58 us  16.68 us
*   4         READY      20.2 us  22.20 us  22.30 us (high to the end)

vdd      vdd    0       {vdd}
vgnd     vss    0       0

vclk     clk_in 0       pulse(0 {vdd} 20n 2n 2n 29.25n 62.5n)
rclk     clk_in clk     50
ven      en_in  0       pwl(0 0
+                           0.200u 0  0.202u {vdd}  0.230u {vdd}  0.232u 0
+                           0.330u 0  0.332u {vdd}  4.700u {vdd}  4.702u 0
+                           5.200u 0  5.202u {vdd}  5.450u {vdd}  5.452u 0
+                           5.550u 0  5.552u {vdd}  9.700u {vdd}  9.702u 0
+                          10.200u 0 10.202u {vdd} 11.000u {vdd} 11.002u 0
+                          11.100u 0 11.102u {vdd} 14.700u {vdd} 14.702u 0
+                          15.200u 0 15.202u {vdd} 16.580u {vdd} 16.582u 0
+                          16.680u 0 16.682u {vdd} 19.700u {vdd} 19.702u 0
+                          20.200u 0 20.202u {vdd} 22.200u {vdd} 22.202u 0
+                          22.300u 0 22.302u {vdd})
ren      en_in  en      50
vsig     sig_in 0       1.15
rsig     sig_in vin     50

xdut     vdd vss vin vout en clk ready tobra_drive

cload    vout   vss     50p
rload    vout   vss     20k

.csparam vhalf={vdd/2}

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
save v(vout) v(en) v(ready) v(xdut.bias_en) v(xdut.pre) v(xdut.out_en)
tran 1n 30.5u 0 2n

* Segment times
compose low_at   values 0.230u 5.450u 11.000u 16.580u 22.200u
compose high_at  values 0.330u 5.550u 11.100u 16.680u 22.300u
compose seg_end  values 4.700u 9.700u 14.700u 19.700u 30.500u

* Control code bias_en + 2 pre + 4 out_en + 8 ready expected in each phase
compose expected values 2 3 7 5 13

* Settled value from the end of the run, at least 6 us after the last ready
meas tran v_final find v(vout) at=30.5u
let error = abs(v(vout) - v_final)

let wake      = vector(5)
let margin    = vector(5)
let misplaced = 0
let k = 0
while k < 5
  let t_low   = low_at[k] - 1n
  let t_high  = high_at[k] - 1n
  let t_end   = seg_end[k]

  * Phase at the glitch
  meas tran bias_now   find v(xdut.bias_en) at=t_low
  meas tran pre_now    find v(xdut.pre)     at=t_low
  meas tran out_now    find v(xdut.out_en)  at=t_low
  meas tran ready_now  find v(ready)        at=t_low
  let code = (bias_now gt vhalf) + 2 * (pre_now gt vhalf) + 4 * (out_now gt vhalf) + 8 * (ready_now gt vhalf)
  if code ne expected[k]
    let misplaced = misplaced + 1
  end

  * Wake from the second rise
  let t_en     = -1
  let t_ready  = -1
  let t_settle = -1
  meas tran t_en    when v(en)=vhalf    rise=1 td=t_high
  meas tran t_ready when v(ready)=vhalf rise=1 td=t_high

  * The error is cut to zero outside the segment, so an output still unsettled
  * at its end reads as settling there
  let segment_error = error * (time ge t_high) * (time le t_end)
  meas tran t_settle when segment_error=1m cross=last

  let wake[k]   = (t_settle - t_en) * 1e6
  let margin[k] = (t_ready - t_settle) * 1e9
  if t_ready gt t_end
    let margin[k] = -1e6
  end
  let k = k + 1
end

* Figures
let wake_us         = vecmax(wake)
let ready_margin_ns = vecmin(margin)
let window = 30.5u - t_ready
if window < 6u
  let wake_us         = 1e3
  let ready_margin_ns = -1e6
end
if misplaced > 0
  let wake_us         = 1e3
  let ready_margin_ns = -1e6
end
echo wake by segment $&wake
echo margin by segment $&margin
echo glitches outside their phase $&misplaced
print wake_us ready_margin_ns
.endc

.end
