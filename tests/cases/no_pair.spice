* no_pair.spice
* ----------------------------------------------------------------------------
* no_pair.spice    extracted-style core without M2
* ----------------------------------------------------------------------------

* The core of renumbered.spice without the two fingers of M2 (x3, x10), so
* the model must stop on the empty group.
.subckt tobra_amp vdd vss inp inn out vbn vbff out_en light_en pre
X0 out g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X1 mirror inn tail vss sky130_fd_pr__nfet_01v8 ad=1.63 pd=11.54 as=1.63 ps=11.54 w=11.25 l=1.5
X2 vdd mirror a vdd sky130_fd_pr__pfet_01v8_lvt ad=1.52 pd=10.79 as=1.52 ps=10.79 w=10.5 l=1.5
X4 tail inn mirror vss sky130_fd_pr__nfet_01v8 ad=1.63 pd=11.54 as=1.63 ps=11.54 w=11.25 l=1.5
X5 out a hsrcl vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1.2
X6 vss gr out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X7 tail vss tail vss sky130_fd_pr__nfet_01v8 ad=3.26 pd=23.08 as=0 ps=0 w=11.25 l=1.5
X8 hsrcr a out vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1.2
X9 hsrcl en_n vdd vdd sky130_fd_pr__pfet_01v8 ad=3.63 pd=25.29 as=3.63 ps=25.29 w=25 l=0.25
X11 zc a vss sky130_fd_pr__res_high_po_1p41 l=5.9
X12 vdd rest_n hsrcr vdd sky130_fd_pr__pfet_01v8 ad=3.63 pd=25.29 as=3.63 ps=25.29 w=25 l=0.25
X13 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=1
X14 a g sky130_fd_pr__cap_mim_m3_1 l=17.405 w=17.405
X15 zc out sky130_fd_pr__cap_mim_m3_1 l=21.54 w=21.54
X16 net_5_2 vbff vss sky130_fd_pr__res_high_po_0p35 l=34
X17 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X18 a mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.52 pd=10.79 as=1.52 ps=10.79 w=10.5 l=1.5
X19 net_5_2 net_9_7 vss sky130_fd_pr__res_high_po_0p35 l=34
X20 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.52 pd=10.79 as=3.05 ps=21.58 w=10.5 l=1.5
X21 g net_9_7 vss sky130_fd_pr__res_high_po_0p35 l=34
X22 zc out sky130_fd_pr__cap_mim_m3_1 l=21.54 w=21.54
X23 g pre vbff vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X24 a g sky130_fd_pr__cap_mim_m3_1 l=17.405 w=17.405
X25 mirror inn tail vss sky130_fd_pr__nfet_01v8 ad=1.63 pd=11.54 as=1.63 ps=11.54 w=11.25 l=1.5
X26 a out_en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X27 gr rest_on g vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X28 gr rest_n vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
Cw0 a out 4.6e-14
Cw1 a inn 6.2e-16
Cw2 zc out 3.81e-13
Cw3 a vss 2.7e-14
Cw4 g inp 1e-15
Cw5 gr vss 2e-15
.ends tobra_amp

* A second subcircuit, which the reader must skip
.subckt tobra_bias vdd vss bias_en pre vbn vbff
X0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
.ends tobra_bias
