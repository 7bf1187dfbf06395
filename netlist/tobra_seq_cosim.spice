* tobra_seq_cosim.spice
* ----------------------------------------------------------------------------
* tobra_seq_cosim.spice    sequencer RTL by d_cosim
* ----------------------------------------------------------------------------
*
* Draws nothing from vdd. The supply bench includes the flow's gate-level
* netlist under the same name instead.

.subckt tobra_seq vdd vss clk en light bias_en pre out_en light_en ready

* Bridges take their levels from the deck's vdd parameter and refer them to
* node 0, so a deck must tie vss to ground
apins   [clk en light] [digital_clk digital_en digital_light] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+      rise_delay=10p fall_delay=10p

* RTL by d_cosim, with about the clock-to-output delay of a kit flop
aseq [digital_clk digital_en digital_light]
+    [digital_bias_en digital_pre digital_out_en digital_light_en digital_ready]
+    sequencer
.model sequencer d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/rtl/tobra_seq.vvp"] delay=300p

* Output bridges stand in for the sequencer's own output cells, and show an
* unknown state as mid-rail
aseq_out [digital_bias_en digital_pre digital_out_en digital_light_en
+         digital_ready] [bias_en pre out_en light_en ready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+      t_rise=100p t_fall=100p

.ends tobra_seq
