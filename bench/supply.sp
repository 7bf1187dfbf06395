supply current of the whole macro, active and in power-down
* ----------------------------------------------------------------------------
* supply.sp    active and power-down VDD current
* ----------------------------------------------------------------------------

* The flow's gate-level sequencer, so the logic draws its own current
.include ../build/flow/tobra_seq.spice
.include ../netlist/tobra_drive.spice

* Range, load and trim code, set by the rows that take them
.param light=0 cload=50p rload=20k trim=64

* ----------------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------------

* Active from 0.2 us at 1.3 V input, enable low from 5.5 us
vdd      vdd    0       {vdd}
vgnd     vss    0       0

vclk     clk_in 0       pulse(0 {vdd} 20n 2n 2n 29.25n 62.5n)
rclk     clk_in clk     50
ven      en_in  0       pwl(0 0 200n 0 202n {vdd} 5.5u {vdd} 5.502u 0)
ren      en_in  en      50
vsig     sig_in 0       1.3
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

* Both windows span whole clock periods. The active window lies in READY,
* where the sequencer's clock gate is shut, so it holds no clock edge. The
* off window opens 6.1 us after en falls, once the output has decayed through
* the load and Cc has stopped drawing current through the clamped
* first-stage output.
.control
* The gate-level sequencer miscounted under ngspice's default truncation
* tolerance (trtol 7), which let its flops switch within one long step, so
* the tolerance is tightened to 1.
option trtol=1
save v(vout) v(ready) v(xdut.xseq.gated_clk) i(vdd)
tran 1n 12.1u 0 2n

let t_ready = -1
meas tran t_ready when v(ready)=vhalf rise=1
meas tran i_on    avg i(vdd) from=4.0u  to=5.0u
meas tran i_peak  min i(vdd) from=4.0u  to=5.0u
meas tran i_off   avg i(vdd) from=11.6u to=12.1u

* Gated clock in the active window
let clock_peak = 1e3
meas tran clock_peak max v(xdut.xseq.gated_clk) from=4.0u to=5.0u

let idd_on_ma         = -i_on * 1e3
let idd_ready_peak_ma = -i_peak * 1e3
let idd_off_ua        = -i_off * 1e6
let gated_clock_v     = clock_peak

* Active current only counts once the macro is ready. ready must rise on
* the 26th clock edge after en (1.77 us), so a sequencer that miscounts
* voids the figure too.
if t_ready gt 1.85u
  let idd_on_ma = 1e3
end
if t_ready < 1.7u
  let idd_on_ma = 1e3
end

* Nor does it count if the gated clock still toggles in READY
if gated_clock_v gt vhalf
  let idd_on_ma         = 1e3
  let idd_ready_peak_ma = 1e3
end
echo "idd_on_ma and idd_ready_peak_ma: READY, 4 to 5 us, with the sequencer's clock stopped"
print idd_on_ma idd_ready_peak_ma gated_clock_v idd_off_ua
.endc

.end
