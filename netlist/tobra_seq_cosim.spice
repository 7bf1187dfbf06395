* tobra_seq_cosim.spice
* ----------------------------------------------------------------------------
* tobra_seq_cosim.spice    sequencer RTL by d_cosim
* ----------------------------------------------------------------------------
*
* Draws nothing from vdd but the control buffers' current. The supply bench
* includes the flow's gate-level netlist under the same name instead.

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

* Output bridges stand in for the logic ahead of the control buffers, and
* show an unknown state as mid-rail
aseq_out [digital_bias_en digital_pre digital_out_en digital_light_en
+         digital_ready] [bias_en_logic pre_logic out_en_logic light_en_logic
+         ready_logic] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+      t_rise=100p t_fall=100p

* Control buffers
* The RTL's buf_2 are logic only in Icarus. These kit cells are the ones
* that drive the analog blocks, as in the routed block.
xbias_en_buffer  bias_en_logic  vss vss vdd vdd bias_en  sky130_fd_sc_hd__buf_2
xpre_buffer      pre_logic      vss vss vdd vdd pre      sky130_fd_sc_hd__buf_2
xout_en_buffer   out_en_logic   vss vss vdd vdd out_en   sky130_fd_sc_hd__buf_2
xlight_en_buffer light_en_logic vss vss vdd vdd light_en sky130_fd_sc_hd__buf_2
xready_buffer    ready_logic    vss vss vdd vdd ready    sky130_fd_sc_hd__buf_2

.ends tobra_seq
