* tobra_amp.spice
* ----------------------------------------------------------------------------
* tobra_amp.spice    two-stage feed-forward amplifier core
* ----------------------------------------------------------------------------
*
* Power-down (out_en low, pre high, vbn and vbff clamped to vss by tobra_bias):
*   a, mirror     pulled to vdd by mca and mcm, so m3, m4 and m5 are off
*   g             pulled to vss by mgd, and tied to vbff (at vss) through
*                 mpre, so m6 is off
*   zc            through rz to a
*   rb1 to rb5    along rb between vbff and g
*   tail          through the input pair to the clamped drains
*   en_n          driven to vdd by the out_en inverter, so the header is off
*   rest_n        driven to vdd by the range gate, so the rest's header is off
*   rest_on       driven to vss, so the rest's gate switch is open
*   gr            pulled to vss by mgr, so m6r is off
*   full, rmid    driven by the light_en inverter, and through mrn2
*   hsrcl, hsrcr  through the channels of the off m5l and m5r to out
*   out           left to the load, with both m5 stacks and m6 off
*   dac6 to dac0  through each bit's on switch to a or mirror, with every
*                 trim unit off since vbff is at vss
*   dac1s, dac0s1 to dac0s3
*                 inner nodes of the stacks of bits 1 and 0, off
*   trim6_n to trim0_n
*                 driven by their inverters from the static trim inputs
*
* light_en high (the light range, latched by the sequencer) leaves only the
* light segment of m5, its header and m6 in the loop.

.subckt tobra_amp vdd vss inp inn out vbn vbff out_en light_en pre trim6 trim5
+ trim4 trim3 trim2 trim1 trim0

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* Input pair, 270 um^2 each for flicker noise and offset. Sixteen fingers
* give four units of four for ABBA over BAAB.
xm1    mirror inn  tail vss  sky130_fd_pr__nfet_01v8 w=180 l=1.5 nf=16
+      ad=26.1  as=29.36 pd=184.64 ps=207.72
xm2    a      inp  tail vss  sky130_fd_pr__nfet_01v8 w=180 l=1.5 nf=16
+      ad=26.1  as=29.36 pd=184.64 ps=207.72

* Dummy fingers at both ends of both rows of the pair, held off
xmd1   tail   vss  tail vss  sky130_fd_pr__nfet_01v8 w=11.25 l=1.5 nf=1
+      ad=1.63  as=1.63  pd=11.54  ps=11.54
xmd2   tail   vss  tail vss  sky130_fd_pr__nfet_01v8 w=11.25 l=1.5 nf=1
+      ad=1.63  as=1.63  pd=11.54  ps=11.54
xmd3   tail   vss  tail vss  sky130_fd_pr__nfet_01v8 w=11.25 l=1.5 nf=1
+      ad=1.63  as=1.63  pd=11.54  ps=11.54
xmd4   tail   vss  tail vss  sky130_fd_pr__nfet_01v8 w=11.25 l=1.5 nf=1
+      ad=1.63  as=1.63  pd=11.54  ps=11.54

* Mirror load, low Vt for the pair's headroom at 1.3 V input. Four fingers
* each, so the two devices interleave as ABBA in pairs of fingers.
xm3    mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=1.5 nf=4
+      ad=6.09  as=9.135 pd=43.16  ps=64.74
xm4    a      mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=1.5 nf=4
+      ad=6.09  as=9.135 pd=43.16  ps=64.74

* Tail, six copies of the vbn diode for 60 uA, for the pair's thermal noise
xmt1   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=16  l=2   nf=1
+      ad=4.64  as=4.64  pd=32.58  ps=32.58
xmt2   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=16  l=2   nf=1
+      ad=4.64  as=4.64  pd=32.58  ps=32.58
xmt3   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=16  l=2   nf=1
+      ad=4.64  as=4.64  pd=32.58  ps=32.58
xmt4   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=16  l=2   nf=1
+      ad=4.64  as=4.64  pd=32.58  ps=32.58
xmt5   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=16  l=2   nf=1
+      ad=4.64  as=4.64  pd=32.58  ps=32.58
xmt6   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=16  l=2   nf=1
+      ad=4.64  as=4.64  pd=32.58  ps=32.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* M5, M6 and the header are split into a light segment, always in the loop,
* and the rest, which only the full range uses. The light segment holds
* 28 % of M6 for 0.14 mA of the 0.5 mA at tt, within the light range's
* current, and 31 % of M5, which carries the load's current as well. A
* quarter of each left the light range 0.9 MHz above 10 MHz at ss_hot.

* Source, low Vt so that a stays above the pair's tail at 1.3 V input.
* l=1.2 holds the second-stage gain at 27 or more for the DC gain. 10 of 32
* fingers in the light segment.
xm5l   out    a    hsrcl vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.2 nf=10
+      ad=34.8  as=41.76 pd=242.9  ps=291.48
xm5r   out    a    hsrcr vdd sky130_fd_pr__pfet_01v8_lvt w=528 l=1.2 nf=22
+      ad=76.56 as=83.52 pd=534.38 ps=582.96

* Header for m5, which leaks about 3 uA at ff_hot when off. Regular Vt at
* l=0.25 leaks nanoamps and drops under 15 mV at 1.1 mA at ss_cold. The light
* segment takes 6 of the 20 fingers, so its drop stays below the full one's.
xmhl   hsrcl  en_n   vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=6
+      ad=21.75 as=29.0  pd=151.74 ps=202.32
xmhr   hsrcr  rest_n vdd vdd sky130_fd_pr__pfet_01v8 w=350 l=0.25 nf=14
+      ad=50.75 as=58.0  pd=354.06 ps=404.64

* Sink, 50 fingers of the vbff unit for 0.5 mA, 14 of them in the light
* segment. The rest's gates gr follow g through msw in the full range.
xm6l   out    g    vss  vss  sky130_fd_pr__nfet_01v8 w=28  l=0.5 nf=14
+      ad=4.06  as=4.64  pd=32.06  ps=36.64
xm6r   out    gr   vss  vss  sky130_fd_pr__nfet_01v8 w=72  l=0.5 nf=36
+      ad=10.44 as=11.02 pd=82.44  ps=87.02

* Gate switch of the rest. g sits near 0.8 V at ss_cold, so the switch has
* little overdrive there, and w=40 keeps the gain margin with a 10 pF load.
xmsw   gr     rest_on g  vss  sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=4
+      ad=5.8   as=8.7   pd=41.16  ps=61.74

* Holds gr at vss while the rest is off. l=0.5 keeps its leakage out of g,
* which Rb biases through about 1.2 MOhm.
xmgr   gr     rest_n vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.5 nf=1
+      ad=1.16  as=1.16  pd=8.58   ps=8.58

* Precharge switch. w=4 settles g within DRIVE at ss_cold, where vbff leaves
* it under 0.9 V of gate drive; its charge moves g by well under 1 mV.
xmpre  g      pre  vbff vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1
+      ad=1.16  as=1.16  pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Feed-forward coupling and gate bias
* ----------------------------------------------------------------------------

* Cf, 2.48 pF (ten times Cgs6) in four units of 17.405 um, the model total of
* the former 35 um plate
xcf1   a      g          sky130_fd_pr__cap_mim_m3_1 w=17.405 l=17.405
xcf2   a      g          sky130_fd_pr__cap_mim_m3_1 w=17.405 l=17.405
xcf3   a      g          sky130_fd_pr__cap_mim_m3_1 w=17.405 l=17.405
xcf4   a      g          sky130_fd_pr__cap_mim_m3_1 w=17.405 l=17.405

* Rb, 204 um of 0.35 um poly in six strips of 34 um, for a corner far below
* the unity-gain frequency
xrb1   vbff   rb1  vss   sky130_fd_pr__res_high_po_0p35 l=34
xrb2   rb1    rb2  vss   sky130_fd_pr__res_high_po_0p35 l=34
xrb3   rb2    rb3  vss   sky130_fd_pr__res_high_po_0p35 l=34
xrb4   rb3    rb4  vss   sky130_fd_pr__res_high_po_0p35 l=34
xrb5   rb4    rb5  vss   sky130_fd_pr__res_high_po_0p35 l=34
xrb6   rb5    g    vss   sky130_fd_pr__res_high_po_0p35 l=34

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------

* Rz, 1.2 kOhm, with Cc of 6.6 pF. Above the zero the loop gain flattens at
* about gm1 (Rz - 1/gm_out) until the output pole, which a 10 pF load moves
* past 100 MHz, so this product is held below 0 dB. A larger Rz gave more
* bandwidth with 50 pF but a second crossing near 60 MHz with 10 pF.
xrz    a      zc   vss   sky130_fd_pr__res_high_po_1p41 l=4

* Cc, 6.6 pF in seven units of 21.54 um, for 55 deg at ff_hot with 50 pF. The
* bottom plate is on out.
xcc1   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc2   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc3   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc4   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc5   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc6   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc7   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------

* Trim code: offset binary on trim6 .. trim0, static from the chip's trim
* register. Every unit current always flows, and a set bit steers its 2^k LSB
* of current from mirror to a, so the correction is (2 code - 127) LSB and
* vout - vin rises by about 0.1 mV a code. Codes 63 and 64 sit half a step
* either side of the offset with the units split evenly.

* Units, w=0.42 l=17.5 on the gate of the M6 unit (vbff), 130 nA or 4 LSB at
* tt. The long unit gains on the short vbff unit as the temperature falls,
* while the pair's I/gm1 rises, so the step stays within 0.09 to 0.12 mV over
* the corners, where a copy of the tail current would spread it by 1.6. The
* long gates (290 um^2) load vbff rather than vbn, and leave the middle code
* 0.34 LSB of mismatch (sigma at tt). Bits 6 to 2 hold 16, 8, 4, 2 and 1
* units, interleaved about the middle of one row. Each unit is an instance
* of its own: the kit moves an instance's corner threshold with its total
* width, so one nf=16 device differs from 16 units by up to 8 % at ss_cold.
xmu6a   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6b   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6c   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6d   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6e   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6f   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6g   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6h   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6i   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6j   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6k   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6l   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6m   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6n   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6o   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu6p   dac6      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04

xmu5a   dac5      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu5b   dac5      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu5c   dac5      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu5d   dac5      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu5e   dac5      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu5f   dac5      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu5g   dac5      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu5h   dac5      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04

xmu4a   dac4      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu4b   dac4      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu4c   dac4      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu4d   dac4      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04

xmu3a   dac3      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmu3b   dac3      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04

xmu2a   dac2      vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04

* Bits 1 and 0 as two and four strips in series under the same plate. A stack
* passes less than its share, so its strips are widened (0.455 and 0.48 um,
* within the width bin of the unit) to keep every step within 0.1 LSB.
xmu1a   dac1      vbff     dac1s   vss sky130_fd_pr__nfet_01v8 w=0.455 l=17.5 nf=1
+       ad=0.273 as=0.273 pd=2.11 ps=2.11
xmu1b   dac1s     vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.455 l=17.5 nf=1
+       ad=0.273 as=0.273 pd=2.11 ps=2.11

xmu0a   dac0      vbff     dac0s1  vss sky130_fd_pr__nfet_01v8 w=0.48 l=17.5 nf=1
+       ad=0.288 as=0.288 pd=2.16 ps=2.16
xmu0b   dac0s1    vbff     dac0s2  vss sky130_fd_pr__nfet_01v8 w=0.48 l=17.5 nf=1
+       ad=0.288 as=0.288 pd=2.16 ps=2.16
xmu0c   dac0s2    vbff     dac0s3  vss sky130_fd_pr__nfet_01v8 w=0.48 l=17.5 nf=1
+       ad=0.288 as=0.288 pd=2.16 ps=2.16
xmu0d   dac0s3    vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.48 l=17.5 nf=1
+       ad=0.288 as=0.288 pd=2.16 ps=2.16

* Dummy strips at both ends of the row, held off at vss
xmud1   vss       vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04
xmud2   vss       vbff     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 nf=1
+       ad=0.252 as=0.252 pd=2.04 ps=2.04

* Steering switches. The dac nodes sit at least 0.5 V above vss at ss_cold,
* so an NMOS switch with its gate at vdd passes 2 uA (bit 6) with the unit
* still saturated. l=0.5 leaves room for a contact on each gate.
xmsa6   a         trim6    dac6    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm6   mirror    trim6_n  dac6    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa5   a         trim5    dac5    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm5   mirror    trim5_n  dac5    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa4   a         trim4    dac4    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm4   mirror    trim4_n  dac4    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa3   a         trim3    dac3    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm3   mirror    trim3_n  dac3    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa2   a         trim2    dac2    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm2   mirror    trim2_n  dac2    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa1   a         trim1    dac1    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm1   mirror    trim1_n  dac1    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa0   a         trim0    dac0    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm0   mirror    trim0_n  dac0    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

* Inverters for the mirror switches, off leakage below 1 nA at ff_hot
xmtp6   trim6_n   trim6    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn6   trim6_n   trim6    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp5   trim5_n   trim5    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn5   trim5_n   trim5    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp4   trim4_n   trim4    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn4   trim4_n   trim4    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp3   trim3_n   trim3    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn3   trim3_n   trim3    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp2   trim2_n   trim2    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn2   trim2_n   trim2    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp1   trim1_n   trim1    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn1   trim1_n   trim1    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp0   trim0_n   trim0    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn0   trim0_n   trim0    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

* Minimum devices, off while out_en is high
xmca   a      out_en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58
xmcm   mirror out_en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58

* Header gate driver. The pull-up charges the header's gate within 1 ns at
* ss_hot, so M5 stops with M6; it is off only while out_en is high, so its
* leakage costs nothing. The pull-down keeps a long channel, because it is
* the one that leaks in power-down.
xmip   en_n   out_en vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=0.15 nf=4
+      ad=2.9   as=4.35  pd=21.16  ps=31.74
xmin   en_n   out_en vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.5 nf=1
+      ad=0.58  as=0.58  pd=4.58   ps=4.58

* G pull-down on en_n, so M6 turns off from the header's own edge and
* neither output device outlives the other. w=16 takes G below threshold
* within 1 ns at ss_hot; l=0.5 keeps its leakage out of G, which Rb biases
* through about 1.2 MOhm.
xmgd   g      en_n   vss vss sky130_fd_pr__nfet_01v8 w=16  l=0.5 nf=4
+      ad=2.32  as=3.48  pd=17.16  ps=25.74

* ----------------------------------------------------------------------------
* Range gate
* ----------------------------------------------------------------------------

* rest_n = not (out_en and not light_en). out_en reaches rest_n through one
* pull-up as it reaches en_n, so both headers stop on the same edge; w=16
* charges the rest's header gate within 1 ns at ss_hot. The pull-downs keep
* long channels, because they leak in power-down.
xmfp   full   light_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58
xmfn   full   light_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58
xmrp1  rest_n out_en vdd vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=4
+      ad=2.32  as=3.48  pd=17.16  ps=25.74
xmrp2  rest_n full   vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+      ad=0.58  as=0.58  pd=4.58   ps=4.58
xmrn1  rest_n out_en rmid vss sky130_fd_pr__nfet_01v8 w=2  l=0.5 nf=1
+      ad=0.58  as=0.58  pd=4.58   ps=4.58
xmrn2  rmid   full   vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.5 nf=1
+      ad=0.58  as=0.58  pd=4.58   ps=4.58

* Drive of the gate switch
xmop   rest_on rest_n vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1
+      ad=0.58  as=0.58  pd=4.58   ps=4.58
xmon   rest_on rest_n vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends tobra_amp
