* tobra_bias.spice
* ----------------------------------------------------------------------------
* tobra_bias.spice    beta-multiplier reference with start-up and boost
* ----------------------------------------------------------------------------
*
* Power-down (bias_en low, pre high):
*   en_b          driven to vdd by the enable inverter
*   pg, pgb       clamped to vdd by xmcp1 and xmcp2, so every PMOS is off
*   vbn, vbff     clamped to vss by xmcn1 and xmcn2
*   src           to vss through Rs
*   kick          clamped to vss by xmsn2, so the injector is off
*   sup           to kick through xmsp2, whose gate is at vss
*   nbn           to vbff through xmsb

.subckt tobra_bias vdd vss bias_en pre vbn vbff

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------

* long channels to keep power-down leakage low
xmip   en_b bias_en vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
xmin   en_b bias_en vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 nf=1
+      ad=0.145  as=0.145  pd=1.58   ps=1.58

* ----------------------------------------------------------------------------
* Beta multiplier core
* ----------------------------------------------------------------------------

* PMOS mirror unit w=32 l=2 in four fingers of 8, in finger pairs round
* their drains. Four times the area of w=16 l=1 halves the legs' mismatch,
* which set most of the reference's spread, and W/L 16 keeps Vsg at 1.23 V
* at ss_cold.
xmp1   vbn  pg      vdd  vdd  sky130_fd_pr__pfet_01v8 w=32   l=2   nf=4
+      ad=4.64   as=6.96   pd=33.16  ps=49.74
xmp2   pg   pg      vdd  vdd  sky130_fd_pr__pfet_01v8 w=32   l=2   nf=4
+      ad=4.64   as=6.96   pd=33.16  ps=49.74

* vbn diode, the unit that the amplifier's tail repeats. Four times the
* area of w=8 l=1 at the same W/L halves its threshold spread.
xmn1   vbn  vbn     vss  vss  sky130_fd_pr__nfet_01v8 w=16   l=2   nf=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58

* K = 8 units of the diode, four on each side of it
xmn2a  pg   vbn     src  vss  sky130_fd_pr__nfet_01v8 w=16   l=2   nf=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn2b  pg   vbn     src  vss  sky130_fd_pr__nfet_01v8 w=16   l=2   nf=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn2c  pg   vbn     src  vss  sky130_fd_pr__nfet_01v8 w=16   l=2   nf=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn2d  pg   vbn     src  vss  sky130_fd_pr__nfet_01v8 w=16   l=2   nf=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn2e  pg   vbn     src  vss  sky130_fd_pr__nfet_01v8 w=16   l=2   nf=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn2f  pg   vbn     src  vss  sky130_fd_pr__nfet_01v8 w=16   l=2   nf=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn2g  pg   vbn     src  vss  sky130_fd_pr__nfet_01v8 w=16   l=2   nf=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn2h  pg   vbn     src  vss  sky130_fd_pr__nfet_01v8 w=16   l=2   nf=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58

* Rs about 8.4 kOhm for 10 uA at tt, since the vbn unit runs in moderate
* inversion. One strip, because each strip adds its contact resistance.
xrs    src  vss     vss       sky130_fd_pr__res_high_po_1p41 l=35.1

* ----------------------------------------------------------------------------
* Start-up injector
* ----------------------------------------------------------------------------

* kick pull-up, enabled by bias_en and weakened as vbn rises
xmsp1  sup  en_b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1   nf=1
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsp2  kick vbn     sup  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10  nf=1
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* vbn sense, drops the kick once the vbn diode carries 0.2 to 3.7 uA
xmsn1  kick vbn     vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=1   nf=1
+      ad=0.58   as=0.58   pd=4.58   ps=4.58
xmsn2  kick en_b    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Injector, pulls the PMOS gate line down by 50 to 150 uA. It sinks to vss
* rather than into vbn, because a pg-to-vbn short can hold both diodes in a
* stable low-current state at ss_cold. w=1 brings pg down in time with the
* larger mirror and vbn units.
xminj  pg   kick    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1   nf=1
+      ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* vbff leg
* ----------------------------------------------------------------------------

* two PMOS units, 20 uA for two vbff fingers
xmp3   vbff pg      vdd  vdd  sky130_fd_pr__pfet_01v8 w=64   l=2   nf=8
+      ad=9.28   as=11.6   pd=66.32  ps=82.9

* Two fingers of the unit that M6 repeats, at 10 uA each, in the middle of
* the boost units' row. One finger alone spread M6's current by 6.6 %
* (sigma) at ss_cold.
xmnf   vbff vbff    vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5 nf=2
+      ad=0.58   as=1.16   pd=4.58   ps=9.16

* ----------------------------------------------------------------------------
* Boost leg, ten units while pre is high
* ----------------------------------------------------------------------------

* The boost PMOS is switched at its gate and the NMOS units at their drains,
* so no switch drop sits in either current's Vgs. An NMOS switch in the PMOS
* drain was tried and starved the boost at ss_cold, which moved vbff.
* l=1 rather than the unit's l=2 keeps pg light during start-up. w=128
* gives 100 uA at tt and holds vbff within 4 mV of its unboosted level.
xmpb   vbff pgb     vdd  vdd  sky130_fd_pr__pfet_01v8 w=128  l=1   nf=16
+      ad=18.56  as=20.88  pd=132.64 ps=149.22
xmnb   nbn  vbff    vss  vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5 nf=10
+      ad=2.9    as=3.48   pd=22.9   ps=27.48

* drain switch, under 40 mV at 100 uA and ss_cold
xmsb   nbn  pre     vbff vss  sky130_fd_pr__nfet_01v8 w=10   l=0.15 nf=1
+      ad=2.9    as=2.9    pd=20.58  ps=20.58

* gate pass and pull-up, long channels to keep leakage off pg
xmsg   pgb  pre     pg   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 nf=1
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
xmsu   pgb  pre     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1
+      ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

* long channels, off while bias_en is high
xmcp1  pg   bias_en vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcp2  pgb  bias_en vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcn1  vbn  en_b    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 nf=1
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcn2  vbff en_b    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5 nf=1
+      ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends tobra_bias
