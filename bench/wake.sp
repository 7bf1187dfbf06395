wake-up of the whole macro from power-down
* ----------------------------------------------------------------------------
* wake.sp    enable edge to settled output and ready
* ----------------------------------------------------------------------------

.include ../netlist/tobra_drive.spice

* ----------------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------------

vdd      vdd    0       {vdd}
vgnd     vss    0       0

vclk     clk_in 0       pulse(0 {vdd} 20n 2n 2n 29.25n 62.5n)
rclk     clk_in clk     50
ven      en_in  0       pwl(0 0 200n 0 202n {vdd})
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
save v(vout) v(en) v(ready) v(xdut.pre) v(xdut.xamp.g) v(xdut.vbff)
tran 1n 8.5u 0 2n

* Settled value from the end of the run, at least 6 us after ready
let t_en      = -1
let t_ready   = -1
let t_pre     = -1
let t_settle  = -1
meas tran t_en    when v(en)=vhalf rise=1
meas tran t_ready when v(ready)=vhalf rise=1
meas tran v_final find v(vout) at=8.5u

* Last time the error exceeds 1 mV
let error = abs(v(vout) - v_final)
meas tran t_settle when error=1m cross=last

* Precharge error 5 ns ahead of the pre edge, because the switches' own charge
* injection kicks vbff within the edge and would be read as error
meas tran t_pre       when v(xdut.pre)=vhalf fall=1
let t_sample = t_pre - 5n
meas tran g_at_pre    find v(xdut.xamp.g) at=t_sample
meas tran vbff_at_pre find v(xdut.vbff)   at=t_sample

* A window shorter than 6 us after ready voids the settled value
let window = 8.5u - t_ready
let wake_us         = (t_settle - t_en) * 1e6
let ready_margin_ns = (t_ready - t_settle) * 1e9
let g_error_mv      = (g_at_pre - vbff_at_pre) * 1e3
if window < 6u
  let wake_us         = 1e3
  let ready_margin_ns = -1e6
end
if t_settle < 0
  let wake_us         = 1e3
  let ready_margin_ns = -1e6
end
print wake_us ready_margin_ns g_error_mv
.endc

.end
