wake-up of the drawn macro, ready edge and settling checked
* ----------------------------------------------------------------------------
* macro_wake.sp    enable edge to settled output, whole macro
* ----------------------------------------------------------------------------

* The flow's gate-level sequencer and the top schematic. Where tobra_drive is
* a listed cell, its extraction replaces this copy and holds the sequencer's
* kit cells flattened, so the tobra_seq definition goes unused.
.include ../build/flow/tobra_seq.spice
.include ../netlist/tobra_drive.spice

* Range, load and trim code, set by the rows that take them
.param light=0 cload=50p rload=20k trim=64

* ----------------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------------

* Wake at 1.3 V input from power-down at 0.2 us. The output is taken as
* settled from its value at the end of the run, at least 6 us after ready.
vdd      vdd    0       {vdd}
vgnd     vss    0       0

vclk     clk_in 0       pulse(0 {vdd} 20n 2n 2n 29.25n 62.5n)
rclk     clk_in clk     50
ven      en_in  0       pwl(0 0 0.200u 0 0.202u {vdd})
ren      en_in  en      50
vsig     sig_in 0       1.3
rsig     sig_in vin     50
vlight   light_in 0     {light*vdd}
rlight   light_in light 50

* Trim inputs
.include trim_code.spice

xdut     vdd vss vin vout en light clk ready
+        trim6 trim5 trim4 trim3 trim2 trim1 trim0 tobra_drive

cload    vout   vss     {cload}
rload    vout   vss     {rload}

.csparam vhalf={vdd/2}

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
* The gate-level sequencer miscounts under ngspice's default truncation
* tolerance (trtol 7), so it is tightened to 1 as in the supply bench
option trtol=1
save v(vout) v(en) v(clk) v(ready)
tran 1n 8u 0 2n

* Edges
let t_en     = -1
let t_ready  = -1
let t_due    = -1
let t_late   = -1
let t_settle = -1
let v_final  = -1
meas tran t_en    when v(en)=vhalf    rise=1
meas tran t_ready when v(ready)=vhalf rise=1
meas tran v_final find v(vout) at=7.995u

* ready is due on the 26th clock edge after en: 2 cycles to synchronise,
* 6 of BIAS, 12 of DRIVE and 6 of COUPLE
meas tran t_due   when v(clk)=vhalf rise=26 td=t_en
meas tran t_late  when v(clk)=vhalf rise=27 td=t_en

* Last time the error exceeds 1 mV, from the en edge on
let error = abs(v(vout) - v_final) * (time ge t_en)
meas tran t_settle when error=1m cross=last

let wake_us         = (t_settle - t_en) * 1e6
let ready_margin_ns = (t_ready - t_settle) * 1e9
let ready_delay_ns  = (t_ready - t_due) * 1e9

* A ready off its clock edge, a ready ahead of the settled output, or fewer
* than 6 us after ready voids the figure
let window = 7.995u - t_ready
if t_en < 0.1u or t_due < t_en or t_late < t_due
  let wake_us = 1e3
end
if t_ready < t_due or t_ready > t_late
  let wake_us = 1e3
end
if t_settle < t_en or t_ready < t_settle or window < 6u
  let wake_us = 1e3
end
print wake_us ready_margin_ns ready_delay_ns
.endc

.end
