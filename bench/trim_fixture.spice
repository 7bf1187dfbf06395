* ----------------------------------------------------------------------------
* trim_fixture.spice    buffer at 1.15 V with its trim bits
* ----------------------------------------------------------------------------

* Range, load and trim code, set by the rows that take them
.param light=0 cload=50p rload=20k trim=64

* Supply and controls
vdd     vdd     0       {vdd}
vbias   bias_s  0       {vdd}
rbias   bias_s  bias_en 50
vouten  outen_s 0       {vdd}
routen  outen_s out_en  50
vpre    pre_s   0       0
rpre    pre_s   pre     50
vlight  light_s 0       {light*vdd}
rlight  light_s light_en 50

* Trim inputs, altered bit by bit in the control sections
.include trim_code.spice

* Input at 1.15 V
vin     in_s    0       1.15
rin     in_s    inp     50

* Blocks in the order of the loop testbench, so a mismatch sample draws the
* same devices there and here
xbias   vdd 0 bias_en pre vbn vbff tobra_bias
xamp    vdd 0 inp out out vbn vbff out_en light_en pre
+       trim6 trim5 trim4 trim3 trim2 trim1 trim0 tobra_amp

* Load
cload   out     0       {cload}
rload   out     0       {rload}

.nodeset v(vbn)=0.65 v(vbff)=0.75 v(xbias.pg)=0.7 v(xbias.kick)=0
