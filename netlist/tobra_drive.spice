* tobra_drive.spice
* ----------------------------------------------------------------------------
* tobra_drive.spice    buffer macro top level
* ----------------------------------------------------------------------------
*
* Power-down (en low):
*   bias_en, out_en, ready   driven low by their kit buffers
*   light_en                 driven low by its kit buffer, the latch cleared
*   pre                      driven high by its kit buffer
*   seq_*                    driven by the sequencer, low but seq_pre
*   vbn, vbff                clamped to vss in tobra_bias
*   vout                     high impedance, held by the external load
*   vin, en, light, clk      driven from outside the macro
*   trim6 .. trim0           static, from the chip's trim register
*   vdd, vss                 supply pins

.include tobra_bias.spice
.include tobra_amp.spice

.subckt tobra_drive vdd vss vin vout en light clk ready trim6 trim5 trim4
+ trim3 trim2 trim1 trim0

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* The deck includes one view of tobra_seq ahead of this file: the RTL by
* d_cosim (tobra_seq_cosim.spice) or the flow's kit cells
* (build/flow/tobra_seq.spice)
xseq vdd vss clk en light seq_bias_en seq_pre seq_out_en seq_light_en seq_ready
+    tobra_seq

* ----------------------------------------------------------------------------
* Control buffers on VDD
* ----------------------------------------------------------------------------

xbuf_bias_en  seq_bias_en  vss vss vdd vdd bias_en  sky130_fd_sc_hd__buf_2
xbuf_pre      seq_pre      vss vss vdd vdd pre      sky130_fd_sc_hd__buf_2
xbuf_out_en   seq_out_en   vss vss vdd vdd out_en   sky130_fd_sc_hd__buf_2
xbuf_light_en seq_light_en vss vss vdd vdd light_en sky130_fd_sc_hd__buf_2
xbuf_ready    seq_ready    vss vss vdd vdd ready    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------

xbias vdd vss bias_en pre vbn vbff tobra_bias

* The feedback wire ties inn to vout
xamp  vdd vss vin vout vout vbn vbff out_en light_en pre
+     trim6 trim5 trim4 trim3 trim2 trim1 trim0 tobra_amp

.ends tobra_drive
