* tobra_amp.spice
* ----------------------------------------------------------------------------
* tobra_amp.spice    two-stage feed-forward amplifier core
* ----------------------------------------------------------------------------
*
* Power-down (out_en low, pre high, vbn and vbff clamped to vss by tobra_bias):
*   a, mirror     pulled to vdd by mca and mcm, so m3, m4 and m5 are off
*   g             tied to vbff (at vss) through mpre, so m6 is off
*   zc            through rz to a
*   tail          through the input pair to the clamped drains
*   en_n          driven to vdd by the out_en inverter, so the header is off
*   hsrc          through the channel of the off m5 to out
*   out           left to the load, with the m5 stack and m6 off

.subckt tobra_amp vdd vss inp inn out vbn vbff out_en pre

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* Input pair, 270 um^2 each for flicker noise and offset
xm1    mirror inn  tail vss  sky130_fd_pr__nfet_01v8 w=180 l=1.5 nf=12
+      ad=26.1  as=30.45 pd=183.48 ps=214.06
xm2    a      inp  tail vss  sky130_fd_pr__nfet_01v8 w=180 l=1.5 nf=12
+      ad=26.1  as=30.45 pd=183.48 ps=214.06

* Mirror load, low Vt for the pair's headroom at 1.3 V input
xm3    mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=1.5 nf=3
+      ad=8.12  as=8.12  pd=57.16  ps=57.16
xm4    a      mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=1.5 nf=3
+      ad=8.12  as=8.12  pd=57.16  ps=57.16

* Tail, six copies of the vbn diode for 60 uA, for the pair's thermal noise
xmt1   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=1
+      ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt2   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=1
+      ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt3   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=1
+      ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt4   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=1
+      ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt5   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=1
+      ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt6   tail   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=1
+      ad=2.32  as=2.32  pd=16.58  ps=16.58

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

* Feed-forward coupling (2.4 pF, ten times Cgs6) and gate bias (200 kOhm)
xcf    a      g          sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xrb    vbff   g    vss   sky130_fd_pr__res_high_po  w=0.35 l=204

* Precharge switch. w=4 settles g within DRIVE at ss_cold, where vbff leaves
* it under 0.9 V of gate drive; its charge moves g by well under 1 mV.
xmpre  g      pre  vbff vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1
+      ad=1.16  as=1.16  pd=8.58   ps=8.58

* Compensation. Rz puts the zero near the unity-gain frequency, and Cc of
* 8.5 pF keeps 60 deg at ff_hot with the 60 uA tail.
xrz    a      zc   vss   sky130_fd_pr__res_high_po  w=1.41 l=5.9
xcc    zc     out        sky130_fd_pr__cap_mim_m3_1 w=65 l=65

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

xmca   a      out_en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58
xmcm   mirror out_en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58

* Header gate driver, long channels for low leakage
xmip   en_n   out_en vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5 nf=1
+      ad=0.58  as=0.58  pd=4.58   ps=4.58
xmin   en_n   out_en vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.5 nf=1
+      ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

cw_inp    inp    vss  10f
cw_inn    inn    vss  10f
cw_tail   tail   vss  10f
cw_mirror mirror vss  8f
cw_a      a      vss  20f
cw_g      g      vss  10f
cw_zc     zc     vss  5f
cw_hsrc   hsrc   vss  30f
cw_en_n   en_n   vss  10f
cw_out    out    vss  30f
cw_vbn    vbn    vss  10f
cw_vbff   vbff   vss  15f
cw_out_en out_en vss  5f
cw_pre    pre    vss  5f
cw_vdd    vdd    vss  40f

.ends tobra_amp
