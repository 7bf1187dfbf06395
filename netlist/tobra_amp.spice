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
*   hsrc          through the channel of the off m5 to out
*   out           left to the load, with the m5 stack and m6 off

.subckt tobra_amp vdd vss inp inn out vbn vbff out_en pre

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

* Source, low Vt so that a stays above the pair's tail at 1.3 V input.
* l=1.2 holds the second-stage gain at 27 or more for the DC gain.
xm5    out    a    hsrc vdd  sky130_fd_pr__pfet_01v8_lvt w=768 l=1.2 nf=32
+      ad=111.36 as=118.32 pd=777.28 ps=825.86

* Header for m5, which leaks about 3 uA at ff_hot when off. Regular Vt at
* l=0.25 leaks nanoamps and drops under 15 mV at 1.1 mA at ss_cold.
xmh    hsrc   en_n vdd  vdd  sky130_fd_pr__pfet_01v8 w=500 l=0.25 nf=20
+      ad=72.5  as=79.75 pd=505.8  ps=556.38

* Sink, 50 fingers of the vbff unit for 0.5 mA
xm6    out    g    vss  vss  sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=50
+      ad=14.5  as=15.08 pd=114.5  ps=119.08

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

* Rz, 1.73 kOhm, puts the zero below the unity-gain frequency. The loop gain
* is nearly flat between the two, so Rz sets how far the crossing sits above
* 10 MHz under mismatch at the slow corners, and 2 kOhm cost phase margin at
* ff_hot.
xrz    a      zc   vss   sky130_fd_pr__res_high_po_1p41 l=6.3

* Cc, 8.5 pF in nine units of 21.54 um, the model total of the former 65 um
* plate, for 60 deg at ff_hot with the 60 uA tail. The bottom plate is on out.
xcc1   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc2   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc3   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc4   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc5   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc6   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc7   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc8   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcc9   zc     out        sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54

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

.ends tobra_amp
