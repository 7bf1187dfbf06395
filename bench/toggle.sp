enable glitches in every phase of the wake-up sequence
* ----------------------------------------------------------------------------
* toggle.sp    wake-up after enable glitches, and undefined sequencer outputs
* ----------------------------------------------------------------------------

.include ../netlist/tobra_seq_cosim.spice
.include ../netlist/tobra_drive.spice

* Range, load and trim code, set by the rows that take them
.param light=0 cload=50p rload=20k trim=64

* ----------------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------------

* Each segment starts 5 us after the last, so en always rises at the same clock
* phase, 7.5 ns ahead of a clock edge. en drops at the offset below and rises
* again, then stays high until 4.5 us into the segment. Segments 5 to 9 hold
* 20 ns glitches, each at its own clock phase (edge of the glitch against the
* middle of the nearest clock rise). A 20 ns high pulse, again at its own
* clock phase, sits in the power-down gap after each of segments 4 to 8.
*
*   segment   phase hit   start    low at      high again   clock phase
*   0         synchron.    0.2 us   0.2300 us   0.3300 us
*   1         BIAS         5.2 us   5.4500 us   5.5500 us
*   2         DRIVE       10.2 us  11.0000 us  11.1000 us
*   3         COUPLE      15.2 us  16.5800 us  16.6800 us
*   4         READY       20.2 us  22.2000 us  22.3000 us
*   5         synchron.   25.2 us  25.2690 us  25.2890 us   -1 ns
*   6         BIAS        30.2 us  30.4585 us  30.4785 us   +1 ns
*   7         DRIVE       35.2 us  35.9735 us  35.9935 us   +16 ns
*   8         COUPLE      40.2 us  41.6760 us  41.6960 us   +31 ns
*   9         READY       45.2 us  47.7545 us  47.7745 us   +47 ns (high to the end)
*
*   high pulse after segment   4          5          6          7          8
*   rises at (us)              24.9565    29.9585    34.9735    39.9885    45.0045
*   clock phase                -1 ns      +1 ns      +16 ns     +31 ns     +47 ns

vdd      vdd    0       {vdd}
vgnd     vss    0       0

vclk     clk_in 0       pulse(0 {vdd} 20n 2n 2n 29.25n 62.5n)
rclk     clk_in clk     50
ven      en_in  0       pwl(0 0
+                            0.2000u 0   0.2020u {vdd}   0.2300u {vdd}   0.2320u 0
+                            0.3300u 0   0.3320u {vdd}   4.7000u {vdd}   4.7020u 0
+                            5.2000u 0   5.2020u {vdd}   5.4500u {vdd}   5.4520u 0
+                            5.5500u 0   5.5520u {vdd}   9.7000u {vdd}   9.7020u 0
+                           10.2000u 0  10.2020u {vdd}  11.0000u {vdd}  11.0020u 0
+                           11.1000u 0  11.1020u {vdd}  14.7000u {vdd}  14.7020u 0
+                           15.2000u 0  15.2020u {vdd}  16.5800u {vdd}  16.5820u 0
+                           16.6800u 0  16.6820u {vdd}  19.7000u {vdd}  19.7020u 0
+                           20.2000u 0  20.2020u {vdd}  22.2000u {vdd}  22.2020u 0
+                           22.3000u 0  22.3020u {vdd}  24.7000u {vdd}  24.7020u 0
+                           24.9565u 0  24.9585u {vdd}  24.9765u {vdd}  24.9785u 0
+                           25.2000u 0  25.2020u {vdd}  25.2690u {vdd}  25.2710u 0
+                           25.2890u 0  25.2910u {vdd}  29.7000u {vdd}  29.7020u 0
+                           29.9585u 0  29.9605u {vdd}  29.9785u {vdd}  29.9805u 0
+                           30.2000u 0  30.2020u {vdd}  30.4585u {vdd}  30.4605u 0
+                           30.4785u 0  30.4805u {vdd}  34.7000u {vdd}  34.7020u 0
+                           34.9735u 0  34.9755u {vdd}  34.9935u {vdd}  34.9955u 0
+                           35.2000u 0  35.2020u {vdd}  35.9735u {vdd}  35.9755u 0
+                           35.9935u 0  35.9955u {vdd}  39.7000u {vdd}  39.7020u 0
+                           39.9885u 0  39.9905u {vdd}  40.0085u {vdd}  40.0105u 0
+                           40.2000u 0  40.2020u {vdd}  41.6760u {vdd}  41.6780u 0
+                           41.6960u 0  41.6980u {vdd}  44.7000u {vdd}  44.7020u 0
+                           45.0045u 0  45.0065u {vdd}  45.0245u {vdd}  45.0265u 0
+                           45.2000u 0  45.2020u {vdd}  47.7545u {vdd}  47.7565u 0
+                           47.7745u 0  47.7765u {vdd})
ren      en_in  en      50
vsig     sig_in 0       1.15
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
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* The 0.25 ns step sets the grid on which mid-rail outputs are timed
.control
save v(vout) v(en) v(ready) v(xdut.bias_en) v(xdut.pre) v(xdut.out_en)
+    v(xdut.xseq.bias_en_logic) v(xdut.xseq.pre_logic) v(xdut.xseq.out_en_logic)
+    v(xdut.xseq.light_en_logic) v(xdut.xseq.ready_logic)
tran 0.25n 56u 0 2n
set tran_plot = $curplot

* Segment times
compose low_at   values 0.2300u  5.4500u 11.0000u 16.5800u 22.2000u
+                       25.2690u 30.4585u 35.9735u 41.6760u 47.7545u
compose high_at  values 0.3300u  5.5500u 11.1000u 16.6800u 22.3000u
+                       25.2890u 30.4785u 35.9935u 41.6960u 47.7745u
compose seg_end  values 4.7000u  9.7000u 14.7000u 19.7000u 24.7000u
+                       29.7000u 34.7000u 39.7000u 44.7000u 56.0000u

* Control code bias_en + 2 pre + 4 out_en + 8 ready expected in each phase
compose expected values 2 3 7 5 13 2 3 7 5 13

* Settled value from the end of the run, at least 6 us after the last ready
meas tran v_final find v(vout) at=56u
let error = abs(v(vout) - v_final)

let segments  = length(low_at)
let wake      = vector(segments)
let margin    = vector(segments)
let misplaced = 0
let k = 0
while k < segments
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
  if t_ready gt t_end or t_ready < t_high or t_en < t_high or t_settle < t_high
    let margin[k] = -1e6
    let wake[k]   = 1e3
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Sequencer outputs between 10 % and 90 % of VDD for more than 5 ns
* ----------------------------------------------------------------------------

* Taken at the bridges ahead of the sequencer's kit buffers, because a buffer
* restores a mid-rail input to a clean rail. An episode counts once it fills
* 21 points of the 0.25 ns grid.
linearize v(xdut.xseq.bias_en_logic) v(xdut.xseq.pre_logic)
+          v(xdut.xseq.out_en_logic) v(xdut.xseq.light_en_logic)
+          v(xdut.xseq.ready_logic)
set grid_plot = $curplot
let span = 21
let undefined_outputs = 0
foreach line bias_en_logic pre_logic out_en_logic light_en_logic ready_logic
  let level  = v(xdut.xseq.$line)
  let middle = (level gt vlow) * (level lt vhigh)
  let points = length(middle)
  let full   = middle[0,points-span]
  let j = 1
  while j < span
    let full = full * middle[j,points-span+j]
    let j = j + 1
  end
  let last     = length(full) - 1
  let episodes = full[0] + mean(full[1,last] * (1 - full[0,last-1])) * last
  let episodes = floor(episodes + 0.5)
  echo "undefined_$line = $&episodes"
  let undefined_outputs = undefined_outputs + episodes
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

setplot $tran_plot
let wake_us         = vecmax(wake)
let ready_margin_ns = vecmin(margin)
let window = 56u - t_ready
if window < 6u
  let wake_us         = 1e3
  let ready_margin_ns = -1e6
end
if misplaced > 0
  let wake_us         = 1e3
  let ready_margin_ns = -1e6
end
let undefined_outputs = {$grid_plot}.undefined_outputs
if undefined_outputs > 0
  let wake_us         = 1e3
  let ready_margin_ns = -1e6
end
echo wake by segment $&wake
echo margin by segment $&margin
echo glitches outside their phase $&misplaced
print undefined_outputs wake_us ready_margin_ns
.endc

.end
