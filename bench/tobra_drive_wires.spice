* ----------------------------------------------------------------------------
* tobra_drive_wires.spice    top-level wire loads of the macro
* ----------------------------------------------------------------------------
*
* Estimates, awaiting the drawn top's extraction (bench/top_wires.py).
*
* Included after the top by the whole-macro decks, so the LVS schematic holds
* no capacitor. The deck must name the instance xdut and give its port nets
* the port names.

* Ports
cw_vdd       vdd        vss  100f
cw_vin       vin        vss  20f
cw_vout      vout       vss  50f
cw_en        en         vss  10f
cw_light     light      vss  10f
cw_clk       clk        vss  10f
cw_ready     ready      vss  10f
cw_trim6     trim6      vss  10f
cw_trim5     trim5      vss  10f
cw_trim4     trim4      vss  10f
cw_trim3     trim3      vss  10f
cw_trim2     trim2      vss  10f
cw_trim1     trim1      vss  10f
cw_trim0     trim0      vss  10f

* Inner nets
cw_pre       xdut.pre       vss  25f
cw_bias_en   xdut.bias_en   vss  15f
cw_out_en    xdut.out_en    vss  15f
cw_light_en  xdut.light_en  vss  15f
cw_vbn       xdut.vbn       vss  15f
cw_vbff      xdut.vbff      vss  20f
