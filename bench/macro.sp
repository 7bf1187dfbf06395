whole macro following three input levels after wake-up
* ----------------------------------------------------------------------------
* macro.sp    output error at the end of each input level
* ----------------------------------------------------------------------------

.include ../netlist/tobra_seq_cosim.spice
.include ../netlist/tobra_drive.spice

* Range, load and trim code, set by the rows that take them
.param light=0 cload=50p rload=20k trim=64

* ----------------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------------

* Wake at 1.15 V, then 1.0, 1.15 and 1.3 V for 2.5 us each from 2 us
vdd      vdd    0       {vdd}
vgnd     vss    0       0

vclk     clk_in 0       pulse(0 {vdd} 20n 2n 2n 29.25n 62.5n)
rclk     clk_in clk     50
ven      en_in  0       pwl(0 0 200n 0 202n {vdd})
ren      en_in  en      50
vsig     sig_in 0       pwl(0 1.15 2.000u 1.15 2.002u 1.0 4.500u 1.0 4.502u 1.15
+                           7.000u 1.15 7.002u 1.3)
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
save v(vout) v(vin) v(ready)
tran 1n 9.5u 0 2n

let t_ready = -1
meas tran t_ready when v(ready)=vhalf rise=1

* Error 5 ns before each level ends
let difference = v(vout) - v(vin)
meas tran error_low  find difference at=4.495u
meas tran error_mid  find difference at=6.995u
meas tran error_high find difference at=9.495u

compose errors values error_low error_mid error_high
let error_mv = vecmax(abs(errors)) * 1e3

* Every level must lie after ready
if t_ready gt 2u
  let error_mv = 1e3
end
if t_ready < 0
  let error_mv = 1e3
end
print error_mv
.endc

.end
