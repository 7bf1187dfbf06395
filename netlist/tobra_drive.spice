* tobra_drive.spice
* ----------------------------------------------------------------------------
* tobra_drive.spice    buffer macro top level
* ----------------------------------------------------------------------------
*
* Power-down (en low):
*   bias_en, out_en, ready   driven low by the sequencer's kit buffers
*   light_en                 driven low by its kit buffer, the latch cleared
*   pre                      driven high by its kit buffer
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
* (build/flow/tobra_seq.spice). Either view drives each control through its
* own kit buf_2.
xseq vdd vss clk en light bias_en pre out_en light_en ready tobra_seq

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------

xbias vdd vss bias_en pre vbn vbff tobra_bias

* The feedback wire ties inn to vout
xamp  vdd vss vin vout vout vbn vbff out_en light_en pre
+     trim6 trim5 trim4 trim3 trim2 trim1 trim0 tobra_amp

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

cw_vdd           vdd           vss  100f
cw_vin           vin           vss  20f
cw_vout          vout          vss  50f
cw_en            en            vss  10f
cw_light         light         vss  10f
cw_clk           clk           vss  10f
cw_ready         ready         vss  10f
cw_trim6         trim6         vss  10f
cw_trim5         trim5         vss  10f
cw_trim4         trim4         vss  10f
cw_trim3         trim3         vss  10f
cw_trim2         trim2         vss  10f
cw_trim1         trim1         vss  10f
cw_trim0         trim0         vss  10f
cw_bias_en       bias_en       vss  15f
cw_pre           pre           vss  25f
cw_out_en        out_en        vss  15f
cw_light_en      light_en      vss  15f
cw_vbn           vbn           vss  15f
cw_vbff          vbff          vss  20f

.ends tobra_drive
