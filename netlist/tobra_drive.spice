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
*
* The top's wiring is extracted from the drawn macro. The whole-macro
* testbenches add its estimated wire loads from their own file, after this
* one, because LVS refuses ideal capacitors here.

.include tobra_bias.spice
.include tobra_amp.spice

.subckt tobra_drive vdd vss vin vout en light clk ready trim6 trim5 trim4
+ trim3 trim2 trim1 trim0

* ----------------------------------------------------------------------------
* Sequencer, with a kit buffer on each control output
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

.ends tobra_drive
