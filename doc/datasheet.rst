..
   --------------------------------------------------------------------------
   datasheet.rst    datasheet of the tobra-drive buffer macro
   --------------------------------------------------------------------------

======================
tobra-drive datasheet
======================

1. Description
==============

tobra-drive is a unity-gain buffer hard macro on the SKY130 1.8 V devices. It
drives 50 pF in parallel with 20 kOhm to VSS with at least 10 MHz of
unity-gain bandwidth from a 1.62 V to 1.98 V supply over -40 C to 125 C. It
powers down to microamps with a high-impedance output, and a wake-up
sequencer brings it back to a settled output in under 2 us, after
which ready is asserted.

The amplifier (tobra_amp) is a two-stage Miller amplifier with a feed-forward
push-pull output. An NMOS input pair (M1, M2) with a low-Vt PMOS mirror load
drives node A, and the low-Vt PMOS M5 drives the output from A through a
regular-Vt header that is off in power-down. The NMOS sink M6 is the
feed-forward device. Its gate G is coupled to A through Cf and biased from
vbff through Rb, so the output transconductance is gm5 + gm6 above the
Rb Cf corner while the quiescent current is set by the mirror. Rz in series
with Cc compensates from A to the output, and the output is wired to the
inverting input inside the macro. A beta-multiplier reference (tobra_bias)
with a start-up injector supplies vbn and vbff. The sequencer (tobra_seq)
gates the 16 MHz clock with en and steps the analog blocks through their
start-up phases.

The block diagram shows the three blocks and the control lines between them.

::

                 +----------------+ bias_en, pre  +--------------+  vbn, vbff  +------------------------------+
  en ----------->| tobra_seq      |-------------->| tobra_bias   |------------>| tobra_amp                    |
  clk 16 MHz --->| clock gate     |               | beta mult.   |             | vin > M1/M2 - A - hdr/M5 -+--> vout
  ready <--------| synchroniser   |               | start-up     |             |       A - Rz - Cc --------+    |
                 | counter, FSM   |------------------------------------------->|       A - Cf - G - M6 ----+    |
                 +----------------+ out_en, pre   +--------------+             | vout > inn (wire)            |
                  each control line through a kit buffer (buf_2) on VDD        +------------------------------+

The main devices of the core are listed below.

========= ================= =============================
Device    Type              Size
========= ================= =============================
M1, M2    nfet_01v8         180/1.5 um, 16 fingers each
M3, M4    pfet_01v8_lvt     42/1.5 um, 4 fingers each
Tail      nfet_01v8         six units of 16/2 um (60 uA)
M5        pfet_01v8_lvt     768/1.2 um, 32 fingers
Header    pfet_01v8         500/0.25 um, 20 fingers
M6        nfet_01v8         100/0.5 um, 50 fingers
Cc        cap_mim_m3_1      8.5 pF in nine units
Rz        res_high_po_1p41  1.73 kOhm
Cf        cap_mim_m3_1      2.48 pF in four units
Rb        res_high_po_0p35  204 um in six strips of 34 um
Driver    pfet_01v8         20/0.15 um, header's pull-up
G pull    nfet_01v8         16/0.5 um, on the header's gate
========= ================= =============================

The main devices of the reference are listed below. The vbn unit is the one
that the six tail units copy, and the vbff fingers are those that M6 repeats
fifty times.

=========== ================= ==========================================
Device      Type              Size
=========== ================= ==========================================
PMOS legs   pfet_01v8         units of 32/2 um in four fingers, one each
                              for vbn and pg and two for vbff
vbn diode   nfet_01v8         one unit of 16/2 um
K device    nfet_01v8         eight units of 16/2 um (K = 8)
Rs          res_high_po_1p41  8.4 kOhm in one strip of 35.1 um
vbff        nfet_01v8         two fingers of 2/0.5 um (20 uA)
Boost       pfet_01v8         128/1 um (100 uA while pre is high)
Injector    nfet_01v8         1/1 um
=========== ================= ==========================================

2. Pins
=======

The macro has the following pins.

====== ========= ======================================================
Pin    Direction Function
====== ========= ======================================================
vdd    supply    1.62 V to 1.98 V
vss    supply    ground
vin    input     buffer input, 1.0 V to 1.3 V
vout   output    buffer output, high impedance while en is low
en     input     enable, active high, core-domain logic level
clk    input     16 MHz clock (62.5 ns), gated inside by en
ready  output    asserted once the output has settled after en rose
====== ========= ======================================================

3. Electrical characteristics
=============================

3.1 Conditions and sources
--------------------------

The figures are taken at the five corners below, with 50 pF in parallel with
20 kOhm on the output. Slow corners take the kit's high resistor and
capacitor corners, fast corners the low ones.

======= ======= ========== ======== ===================
Corner  Process Supply (V) Temp (C) Resistors and caps
======= ======= ========== ======== ===================
tt      tt      1.80       27       typical
ss_cold ss      1.62       -40      high
ss_hot  ss      1.62       125      high
ff_cold ff      1.98       -40      low
ff_hot  ff      1.98       125      low
======= ======= ========== ======== ===================

Minimum and maximum are taken over the five corners, and typical is the
figure at tt. A row judged at one corner gives its figure under Typ if that
corner is tt, and under Min and Max otherwise. The source column gives what
was simulated, as listed below.

============ ==================================================================
Source       Netlists
============ ==================================================================
Layout       tobra_amp and tobra_bias extracted from their layouts
Layout, RTL  as Layout, with tobra_seq as RTL in Icarus through d_cosim and the
             four kit buffers as transistors
Layout, GL   as Layout, with tobra_seq as the flow's routed kit cells in
             transistors and the four kit buffers as transistors
RTL          tobra_seq in Icarus
Flow         tobra_seq as routed by the OpenROAD flow
Model        the Python model, fed from simulations at the same corner
============ ==================================================================

The runs that made the figures are listed below. Run A gives the minimum,
typical and maximum of every row, from the figures that signoff keeps for
each corner (spec/values.csv of the run) and from each bench's log, and its
model bench gives the model's figures. Run P draws the curves of Section 4
on the same design.

=== ===========================================================================
Run Command
=== ===========================================================================
A   bash .ci/run on a clean clone of commit 24d9f1d, which runs make test
    (signoff run on signoff/tobra_amp.toml, signoff/tobra_bias.toml and
    signoff/tobra_drive.toml)
P   make plots (doc/plots.py) at commit 24d9f1d, which runs signoff sim
    signoff/tobra_drive.toml BENCH --corner C -j 1 for loop at the five
    corners, for step, wake and noise at tt, and for model and mismatch at
    ss_cold
=== ===========================================================================

3.2 Small-signal characteristics
--------------------------------

The loop testbench breaks the loop at the feedback wire by double injection
and takes each figure as the worst of 1.0, 1.15 and 1.3 V input. Noise comes
from .noise at tt and 1.15 V input, and the offset is the untrimmed offset at
1.15 V input. The mismatch figures come from 40 fixed-seed samples at each
corner named. The small-signal figures are listed below.

=================================== =========== ====== ====== ====== ======= ======== ====== ====
Parameter                           Limit       Min    Typ    Max    Unit    Worst at Source Runs
=================================== =========== ====== ====== ====== ======= ======== ====== ====
Phase margin                        >= 50       56.58  63.48  75.57  deg     ff_hot   Layout A
Unity-gain bandwidth                >= 10       18.72  21.42  24.34  MHz     ss_cold  Layout A
DC open-loop gain (stretch)         >= 66       60.51  69.31  71.06  dB      ss_hot   Layout A
Input noise at 1 MHz (stretch)      <= 12              11.22         nV/rtHz tt only  Layout A
Mismatch yield at ss_cold           >= 0.95     1             1              ss_cold  Layout A
UGB of 40 samples, ss_cold          >= 10       15.87         22.53  MHz     ss_cold  Layout A
UGB of 40 samples, ss_hot           >= 10       17.79         21.05  MHz     ss_hot   Layout A
Offset, nominal devices                         0.026  0.142  0.402  mV      ff_hot   Layout A
Offset sigma, 40 samples at ss_cold                    0.77          mV      ss_cold  Layout A
Bias reference current                          7.03   9.99   14.91  uA               Layout A
=================================== =========== ====== ====== ====== ======= ======== ====== ====

The DC gain stretch goal is missed at ss_hot and ss_cold at 1.3 V input, where
M5 is left about 0.31 V at a 1.3 V output on a 1.62 V supply and nears
triode. Three attempts to win the gain back did not hold 66 dB at every
corner (design notes, Section 1.11). The mismatch yield is the share of the
40 samples at ss_cold with at least 45 deg of phase margin and an offset
within 10 mV, and all 40 pass. Their offsets span -1.44 mV to 1.78 mV.

Every one of the 40 samples must cross unity gain at 10 MHz or more at
ss_cold and at ss_hot (row mismatch_bandwidth). The unity-gain frequency
spreads with a sigma of 1.52 MHz at ss_cold (mean 18.88 MHz) and 0.71 MHz at
ss_hot (mean 19.35 MHz), and the phase margin of the samples is 65.6 deg or
more at ss_cold and 60.6 deg or more at ss_hot. The reference is matched for
this (design notes, 2.6). Its current, read from a copy of the vbn unit on
the testbench's side, spreads with a sigma of 3.8 % at ss_cold, which
includes the copy's own mismatch.

The table below gives the loop figures at each corner and input level from
run A.

======= ========= ======== ========= ========
Corner  Input (V) PM (deg) UGB (MHz) Gain (dB)
======= ========= ======== ========= ========
tt      1.0       67.49    21.42     70.26
tt      1.15      65.24    22.23     70.10
tt      1.3       63.48    22.86     69.31
ss_cold 1.0       81.04    18.72     69.57
ss_cold 1.15      77.67    19.85     68.89
ss_cold 1.3       75.57    20.46     65.99
ss_hot  1.0       67.91    19.29     68.21
ss_hot  1.15      66.02    19.84     66.83
ss_hot  1.3       68.01    19.43     60.51
ff_cold 1.0       64.95    24.34     71.21
ff_cold 1.15      63.02    25.24     71.22
ff_cold 1.3       61.28    26.02     71.06
ff_hot  1.0       59.34    23.09     66.42
ff_hot  1.15      57.80    23.75     66.62
ff_hot  1.3       56.58    24.28     66.44
======= ========= ======== ========= ========

3.3 Transient characteristics
-----------------------------

Settling is measured from the input edge (2 ns, through 50 Ohm) to the last
time that the output is more than 1 mV from its value at the end of a 7 us
window. Wake-up runs from the en edge to the output settled within 1 mV, on
the whole macro, and is the worst of 1.0 V and 1.3 V input. The ready margin
is the time from that instant to the rise of ready. The output error is the
largest abs(vout - vin) 5 ns before the end of each of three 2.5 us input
levels after ready. The transient figures are listed below.

=================================== =========== ====== ====== ====== ==== ======== =========== ====
Parameter                           Limit       Min    Typ    Max    Unit Worst at Source      Runs
=================================== =========== ====== ====== ====== ==== ======== =========== ====
Settling, 1.0 V to 1.3 V            <= 300      89.1   131.5  179.7  ns   ss_cold  Layout      A
Settling, 1.3 V to 1.0 V            <= 300      103.4  138.9  191.3  ns   ss_cold  Layout      A
Wake-up                             <= 2        0.662  0.815  1.202  us   ff_cold  Layout, RTL A
Ready after settling                >= 0        368.9  756.3  909.3  ns   ff_cold  Layout, RTL A
Wake-up after en toggles            <= 2        0.646  0.797  1.236  us   ff_cold  Layout, RTL A
Ready after settling, en toggles    >= 0        368.2  768.2  919.7  ns   ff_cold  Layout, RTL A
Output error after ready            <= 10       0.073  0.173  0.447  mV   ff_hot   Layout, RTL A
Bias start-up                       <= 1000     244.7  296.6  359.9  ns   ss_hot   Layout      A
Output glitch at power-down                     71.0   89.2   94.8   mV   ss_cold  Layout, RTL A
=================================== =========== ====== ====== ====== ==== ======== =========== ====

The output error at tt is also a row of its own, judged at tt alone ahead of
the corners, with the same 0.173 mV. At ss_cold and ff_cold the kick at the
pre edge (1.09 and 1.00 mV) lifts the output's error just above 1 mV, so
wake-up ends about 5 ns after the pre edge that closes DRIVE, at 1.20 us, and
the ready margin is 369 ns (design notes, 3.5). At the other corners the
output settles ahead of the edge.

The output glitch at power-down is the largest departure of vout from the
load's own decay in the 200 ns after en falls, with the output at 1.3 V
before. No row judges it, and it is above the goal of about 10 mV. M5 and M6
stop within about 1 ns of each other, and what remains is the charge that
the clamp on node A puts through Rz and Cc onto the output (design notes,
1.13 and 1.14).

3.4 Supply current and power-down
---------------------------------

The supply testbench runs the sequencer as the flow's routed kit cells in
transistors, with the 16 MHz clock running at the clk pin throughout, so both
currents include the logic and its clock gate. The active current is read
with 1.3 V input once ready has risen, so it includes the 65 uA of the load.
The power-down current is averaged from 6.1 us to 6.6 us after en falls, and
the output current in power-down is read with the output held at VSS and at
VDD. The supply figures are listed below.

=================================== =========== ======= ======= ======= ==== ======== ========== ====
Parameter                           Limit       Min     Typ     Max     Unit Worst at Source     Runs
=================================== =========== ======= ======= ======= ==== ======== ========== ====
Active supply current               <= 2.2              0.694           mA   tt only  Layout, GL A
Power-down current                  <= 10               0.210   0.679   uA   ff_hot   Layout, GL A
Output current with en low          <= 1        0.00047 0.0020  0.0050  uA   ff_cold  Layout     A
=================================== =========== ======= ======= ======= ==== ======== ========== ====

The active current row is judged at tt and the power-down row at ff_hot; run
A simulates the supply testbench at those two corners only. At ff_hot the
active current is 1.003 mA, and the same run gives the power-down current at
tt. ready rose 1.772 us after en at both corners. While the sequencer ran by
d_cosim and drew nothing from VDD, the power-down current read 0.067 uA at
tt and 0.070 uA at ff_hot (design notes, 3.7).

3.5 Model and logic
-------------------

The model's settling time is compared with the transistors' at every corner,
and the sequencer is judged by its own self-checking testbench, its reset
run and its flow. The figures are listed below.

=================================== =========== ====== ====== ====== ==== ======== ============= ====
Parameter                           Limit       Min    Typ    Max    Unit Worst at Source        Runs
=================================== =========== ====== ====== ====== ==== ======== ============= ====
Model settling against transistors  <= 15       2.70   2.70   9.25   %    ff_hot   Model, Layout A
Model noise against .noise          -15 to 15   -2.04  -1.88  -1.76  %    ff_cold  Model, Layout A
Sequencer testbench, failed checks  <= 0               0                           RTL           A
Sequencer reset run, unknown output <= 0               0                           RTL           A
Setup slack, slow and fast          >= 0        5.911         7.353  ns   slow     Flow          A
Hold slack, slow and fast           >= 0        0.117         0.588  ns   fast     Flow          A
Routing and DRC violations          <= 0               0                           Flow          A
=================================== =========== ====== ====== ====== ==== ======== ============= ====

The model's settling error is the larger of its rising and falling
disagreements with the step testbench. The sequencer's testbench made 14162
checks over 12000 cycles with 1115 rises of en (seed 20261225), and none
failed; its reset run counts failures and unknown outputs together with it.
The flow's slacks come from OpenSTA on the routed sequencer at the kit's slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty views with a 5 %
derate. Min is the worse of the two corners and Max the better. The
violations count the routing DRC, antenna nets, the kit's KLayout DRC of the
routed GDS and the slew, capacitance and fanout limits, each 0.

The model's figures at each corner are given beside the transistors' below,
from the model bench of run A. Phase margin and UGB are the worst of 1.0,
1.15 and 1.3 V input for both, and noise is taken at 1 MHz and 1.15 V input,
the transistors' from .noise.

======= ====== ====== ====== ====== ===== ===== ===== ===== ===== ===== =====
Corner  Rise M Rise T Fall M Fall T Error PM M  PM T  UGB M UGB T Noise Noise
        (ns)   (ns)   (ns)   (ns)   (%)   (deg) (deg) (MHz) (MHz) M     T
======= ====== ====== ====== ====== ===== ===== ===== ===== ===== ===== =====
tt      135.03 131.48 137.65 138.95 2.70  62.7  63.5  21.49 21.42 11.01 11.22
ss_cold 187.61 179.67 191.24 191.27 4.42  70.3  75.6  20.03 18.72 10.19 10.40
ss_hot  177.50 175.58 176.46 183.14 3.65  71.6  66.0  17.86 19.29 13.97 14.22
ff_cold 103.52 95.47  105.49 105.13 8.43  58.5  61.3  25.15 24.34 8.91  9.09
ff_hot  91.15  89.11  93.82  103.39 9.25  59.9  56.6  21.88 23.09 12.19 12.40
======= ====== ====== ====== ====== ===== ===== ===== ===== ===== ===== =====

M is the model and T the transistors; noise is in nV/rtHz. The model's
thermal term takes the excess-noise factor gamma of the pair and the mirror
from .noise of one lone finger of each at its own operating point. The kit
gives the pair 1.44 (ss_cold) to 1.81 (ff_hot) and the mirror 0.90 to 0.99,
and the model's noise reads 1.8 to 2.0 % below .noise (design notes, 6.3).

4. Typical curves
=================

The curves are drawn by doc/plots.py (make plots) from the files that the
loop, step, wake and noise testbenches write into their run folders. They
come from run P, with both analog blocks extracted, and the wake-up curve
also has the sequencer by d_cosim.

The loop gain and phase at 1.15 V input at the five corners are shown below.
The legend gives each corner's unity-gain frequency and phase margin at that
input level.

.. figure:: plot_loop_gain.png

   Loop gain and phase at 1.15 V input (run P).

The step response at tt is shown below for the rising and the falling step.
The lower panels give the output's distance from its final value against
the 1 mV band, and the red line marks the printed settling time.

.. figure:: plot_step.png

   Step response, 1.0 V to 1.3 V and back, at tt (run P).

The wake-up at tt with 1.3 V input is shown below, with en, pre and ready.
The output starts to slew once DRIVE enables the output stage, settles
within 1 mV at 0.815 us, and ready rises 756 ns later.

.. figure:: plot_wake.png

   Wake-up at tt and 1.3 V input (run P).

The input-referred noise spectrum at tt and 1.15 V input comes from .noise.
It falls with the flicker noise to its lowest value, 10.8 nV/rtHz near
3.2 MHz, and rises again toward the unity-gain frequency.

.. figure:: plot_noise.png

   Input-referred noise at tt, from .noise (run P).

The offset at 1.15 V input at ss_cold is shown below: 100,000 samples of
the model's mismatch population (seed 1, as the offset record) beside the 40
transistor samples of the mismatch row. The model's sigma is 0.95 mV and the
transistors' 0.77 mV. With 40 samples, the 95 % interval of the transistors'
sigma is 0.63 to 0.99 mV, which holds the model's figure.

.. figure:: plot_offset.png

   Offset at ss_cold and 1.15 V input, model and transistor samples
   (run P).

5. Operating sequence
=====================

The sequencer counts the rising edges of the gated 62.5 ns clock after en
rises. The clock gate (sky130_fd_sc_hd__dlclkp_1) passes the first clock
rise after en, so the first gated edge comes 0 to 62.5 ns after en. The
phase lengths are parameters of tobra_seq (BIAS_CYCLES, DRIVE_CYCLES and
COUPLE_CYCLES). The table gives the controls asserted in each phase, its
length in cycles, the gated edge that ends it and the time from en to that
edge.

=========== ====================== ====== ==== ==================
Phase       Asserted               Cycles Edge Ends after en (us)
=========== ====================== ====== ==== ==================
Synchronise pre                    2      2    0.0625 to 0.125
BIAS        bias_en, pre           6      8    0.4375 to 0.5
DRIVE       bias_en, pre, out_en   12     20   1.1875 to 1.25
COUPLE      bias_en, out_en        6      26   1.5625 to 1.625
READY       bias_en, out_en, ready
=========== ====================== ====== ==== ==================

The synchroniser takes en through two flip-flops, so the second gated edge
starts BIAS, and READY lasts until en falls. In BIAS the reference starts up while the precharge switch
holds G at vbff, with the boost leg of tobra_bias on. In DRIVE the output
stage is enabled and slews the output to the input with G still held, so
the swing of A is not stored on Cf. pre falls at the end of DRIVE, which
releases G to follow A through Cf and turns the boost leg off. ready is
asserted six cycles later. In the wake-up testbench at tt, pre fell 1.196 us
and ready rose 1.571 us after en (run P).

en low clears every register asynchronously, and each analog control is
also gated by the raw en, so bias_en, out_en and ready fall and pre rises
without a clock edge. A new rise of en restarts the sequence from
Synchronise. The toggle testbench pulses en low for 20 ns at five clock
phases (-1, +1, +16, +31 and +47 ns from a clock rise), one in each phase of
the sequence, and high for 20 ns at the same clock phases in power-down. It
counts every sequencer output held between 10 % and 90 % of VDD for more
than 5 ns. No output was undefined at any
corner in run A, and every wake-up after a toggle met the wake-up and ready
rows (Section 3.3).

6. Power-down and power-up
==========================

With en low the macro is in power-down. The table gives the state of the
internal nodes.

================ ==========================================================
Node             State with en low
================ ==========================================================
bias_en, out_en  low
pre              high, so the precharge switch ties G to vbff
vbn, vbff        clamped to VSS, so no bias current flows
A, mirror        clamped to VDD, so M3, M4 and M5 are off
Header           off, in series with M5
G                pulled to VSS by its pull-down and held through the
                 precharge switch, so M6 is off
vout             high impedance, held by the external load
ready            low
clk              gated off at the clock gate
================ ==========================================================

When en falls, one inverter on out_en turns the header off and pulls G down,
so M5 and M6 stop within about 1 ns of each other. The output then decays
through the load from its last level, with a time constant of 1.18 to
1.23 us with the 50 pF and 20 kOhm load. The clamp on node A puts a step of
71 to 95 mV on top of that decay in the first 200 ns (Section 3.3), because
node A rises to VDD and its charge reaches the output through Rz and Cc.

en must stay low while VDD ramps and until VDD is within its range
(1.62 V or more). The sequencer has no power-on clear of its own, so with en
high during the ramp its registers can start in any state and ready can be
high while the reference is still off (design review, finding DR-2). en
belongs to the chip's core domain, whose power-on reset holds it low. The
reset run, which starts eight copies of the sequencer in Icarus with every
register unknown and en low, checks that en low alone brings every output to
a known state, and that each copy whose en then rises runs the sequence. In
run A it counted no failure and no unknown or high-impedance output (row
sequencer_reset, Section 3.5).

7. Layout
=========

Both analog blocks are drawn with klayout.db from layer rectangles, by
layout/tobra_amp.py and layout/tobra_bias.py, which share the primitives of
layout/primitives.py. The table gives their sizes, the area_um2 and
wiring_fF figures of run A. The sequencer is placed and routed on its own by
the stock OpenROAD flow for sky130hd, in a 60 um by 60 um block
(flow/config.mk, make flow). The four kit buffers are not drawn, and the
macro has no top-level layout yet.

========== ========== =========== =========== ===========
Block      Width (um) Height (um) Area (um^2) Wiring (fF)
========== ========== =========== =========== ===========
tobra_amp  111.0      278.8       30,953      1,654
tobra_bias 72.7       134.9       9,807       520
========== ========== =========== =========== ===========

The ports of each block are labelled on vertical met3 trunks along its left
edge, as listed below with the origin at the block's lower left corner. The
bias block also labels its inner nets pg and kick, so that the testbenches'
.nodeset and probes reach them under a layout fault.

========== ======= ===== ============ ==============
Block      Port    Layer x (um)       y (um)
========== ======= ===== ============ ==============
tobra_amp  out     met3  1.0 to 3.0   114.2 to 151.1
tobra_amp  vdd     met3  5.4 to 7.4   79.0 to 117.2
tobra_amp  vss     met3  8.2 to 10.2  1.6 to 163.1
tobra_amp  inp     met3  11.0 to 11.8 41.1 to 74.9
tobra_amp  inn     met3  12.6 to 13.4 42.1 to 73.9
tobra_amp  vbn     met3  14.2 to 15.0 36.0 to 37.0
tobra_amp  vbff    met3  15.8 to 16.6 4.5 to 160.1
tobra_amp  out_en  met3  17.4 to 18.2 11.2 to 110.1
tobra_amp  pre     met3  19.0 to 19.8 10.4 to 11.4
tobra_bias vdd     met3  1.0 to 3.0   48.4 to 122.0
tobra_bias vss     met3  3.8 to 5.8   1.6 to 102.3
tobra_bias bias_en met3  6.6 to 7.4   77.2 to 96.4
tobra_bias pre     met3  8.2 to 9.0   78.0 to 116.9
tobra_bias vbff    met3  17.8 to 18.6 51.4 to 123.0
tobra_bias vbn     met3  19.4 to 20.2 3.6 to 94.8
tobra_bias pg      met3  21.0 to 21.8 4.5 to 86.1
tobra_bias kick    met3  22.6 to 23.4 68.8 to 94.0
========== ======= ===== ============ ==============

In the core the out trunk continues upwards in met3 into the bottom plates
of the Cc array. From the bottom, the blocks are the precharge switch and
the G pull-down with the inverter's NMOS, the six tail units, the input pair
in two rows (ABBA over BAAB, with a dummy at each end), the interdigitated
mirror, the clamps with the header's gate driver, the header beside M5, M6,
and the Rb and Rz strips. The Cc and Cf arrays of MIM units are placed at
the top. Each block has its own tap ring. The pictures below are made by
make picture from the GDS files.

.. figure:: tobra_amp_layout.png

   Layout of tobra_amp.

Extraction adds 1.65 pF of wiring capacitance to the core, the largest part
of it between out and the Rz-Cc node (design notes, Section 5.6).

In the reference the vbn diode sits in the middle of one row with the eight
K units and a dummy unit at each end, so the diode and the K device share
one centroid, and Rs is one straight strip beside them. Above them follow
the three PMOS mirror legs, interdigitated in finger pairs with a dummy at
each end, the start-up, clamp and enable devices in two rows, the two vbff
fingers in the middle of the boost leg's NMOS units, and the boost PMOS.

.. figure:: tobra_bias_layout.png

   Layout of tobra_bias.

8. Verification
===============

8.1 Sign-off run
----------------

signoff run judges three configurations in CI. signoff/tobra_amp.toml and
signoff/tobra_bias.toml hold each drawn block to Magic and KLayout DRC,
netgen LVS and its extraction, and to one row of its own at the five corners
(the phase margin of the core, design review DR-13, and the start-up of the
reference). signoff/tobra_drive.toml holds every row of Section 3 at its
corners with both blocks extracted, with the model bench, the sequencer
bench and the flow bench, and plants three faults (Section 8.3). In run A
all three configurations ended SIGNOFF PASS. signoff/tobra_drive.toml passed
its 23 rows, the specification's and the project's own mismatch_bandwidth
and model_noise, and its three faults. The DC gain stretch row is printed as
missed (60.51 dB at ss_hot against 66 dB) and gates nothing. It stands in
signoff/pending as out of reach after three recorded attempts (design notes,
1.11). make test took 366 s of the run, with the flow and the model's 31
unit tests included.

8.2 Crossings
-------------

The shortest benches of each block were run once outside CI at nine
crossings of process, supply, temperature and passives (design notes,
Sections 4.8, 4.9 and 4.11). Every binding row held at every crossing. The
table gives the worst figure at any crossing, on the schematic of both
blocks (make crossings at commit 21743bd, before the reference was matched),
on the extracted core with the bias as a schematic (make crossings-drawn at
commit 635524e), and with both blocks extracted (make crossings-drawn at
commit 24d9f1d, the design of run A).

======================= ======== ========= ========= ========= ================
Figure                  Limit    Schematic Core      Both      Worst crossing,
                                           drawn     drawn     both drawn
======================= ======== ========= ========= ========= ================
Phase margin (deg)      >= 50    65.3      65.9      60.7      ff_hot_1v62
UGB (MHz)               >= 10    16.1      15.6      18.7      ff_hot_1v62_high
Settling (ns)           <= 300   176       184.4     187.4     ff_cold_high
DC gain at 1.3 V (dB)   >= 66    51.76     51.83     51.72     fs_hot_low
Wake-up (us)            <= 2     1.217     not run   1.213     ss_hot_low
Ready margin (ns)       >= 0     353       not run   357.6     ss_hot_low
Output current (uA)     <= 1     0.024     not run   0.0066    ff_hot_1v62_high
Bias start-up (ns)      <= 1000  238       not run   333.2     ff_hot_1v62_high
Power-down glitch (mV)           not run   not run   97.2      sf_cold
======================= ======== ========= ========= ========= ================

The DC gain stretch goal is missed at eight of the nine crossings on the
schematic and at seven with either block drawn, always at 1.3 V input.

8.3 Planted faults
------------------

Each planted fault is a patch applied by signoff to a copy of the project,
and must fail the row that it names. The table lists the faults and what
caught them.

.. list-table::
   :header-rows: 1
   :widths: 18 34 16 32

   * - Fault
     - Slip
     - Fails
     - Result and run
   * - no_startup
     - the start-up injector of tobra_bias removed from the layout script
       and the schematic, built by make -B gds
     - bias_startup
     - fails at all five corners (run A)
   * - pair_drain_to_a
     - half of M1's fingers strapped to node A in the layout script
     - lvs of tobra_amp
     - fails LVS (run A)
   * - vbn_diode_doubled
     - the vbn diode of tobra_bias drawn as two units in the layout script
       and the schematic, built by make -B gds, so K falls from eight to
       four and the tail's six units mirror a diode of two
     - unity_gain_bandwidth
     - fails at all five corners in run A, 2.86 to 5.05 MHz against the
       10 MHz limit
   * - ready_early
     - ready decoded in rtl/tobra_seq.sv from the upper phase bit alone,
       which COUPLE sets too, so ready rises six cycles early
     - sequencer_bench
     - fails in run A with 3562 failed checks of 14162 (design notes, 3.8)

8.4 Long records
----------------

The long records come from the model, not from transistor simulation, and
are run outside CI. Their commands and full results are in doc/records.rst.
Their results are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Record
     - Result
     - Run
   * - Settling over 10,000 random steps within 1.0 V to 1.3 V, at ss_cold
     - mean 120.77 ns, 95 % of steps within 172.25 ns, worst 189.99 ns
       (1.2959 V to 1.0007 V); no step over the 300 ns of the settling
       rows, and every step settled
     - make record-settling at commit 24d9f1d (model records, Section 1)
   * - Offset over 100,000 mismatch samples at ss_cold and 1.15 V input,
       against the 40 transistor samples of the mismatch row
     - model sigma 0.9519 mV against 0.7741 mV for the transistors, whose
       95 % interval is 0.6341 to 0.9939 mV; largest model offset 4.216 mV,
       no sample beyond 10 mV
     - make record-offset at commit 24d9f1d (model records, Section 2)
