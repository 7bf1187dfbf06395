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
Tail      nfet_01v8         six units of 8/1 um (60 uA)
M5        pfet_01v8_lvt     768/1.2 um, 32 fingers
Header    pfet_01v8         500/0.25 um, 20 fingers
M6        nfet_01v8         100/0.5 um, 50 fingers
Cc        cap_mim_m3_1      8.5 pF in nine units
Rz        res_high_po_1p41  1.6 kOhm
Cf        cap_mim_m3_1      2.48 pF in four units
Rb        res_high_po_0p35  204 um in six strips of 34 um
========= ================= =============================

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
Layout       tobra_amp extracted from its layout, tobra_bias as its schematic
Layout, RTL  as Layout, with tobra_seq as RTL in Icarus through d_cosim and the
             four kit buffers as transistors
Layout, GL   as Layout, with tobra_seq as the flow's routed kit cells in
             transistors and the four kit buffers as transistors
RTL          tobra_seq in Icarus
Flow         tobra_seq as routed by the OpenROAD flow
Model        the Python model, fed from simulations at the same corner
============ ==================================================================

The runs that made the figures are listed below. Run A gives the minimum,
typical and maximum of every row of the specification, from the figures that
signoff keeps for each corner (spec/values.csv of the run). Between commit
111eb7c and commit e3c2694 the loop, step, noise and mismatch testbenches
and the amplifier and bias netlists did not change. The wake testbench
changed only in that it includes the d_cosim sequencer from a file of its
own (netlist/tobra_seq_cosim.spice), and run A gives the same wake-up and
ready margin at tt as run P. Run C's 40 offsets equal those of run A's
mismatch row.

=== ===========================================================================
Run Command
=== ===========================================================================
A   bash .ci/run on a clean clone of commit e3c2694, which runs make test
    (signoff run on signoff/tobra_drive.toml and signoff/tobra_amp.toml)
P   make plots (doc/plots.py) with the benches of commit 111eb7c, which runs
    signoff sim signoff/tobra_drive.toml BENCH --corner C -j 1 for loop at
    the five corners and for step, wake and noise at tt; the offset plot
    at commit 6ec7a9c
C   signoff sim signoff/tobra_drive.toml mismatch --corner ss_cold at commit
    111eb7c (40 samples)
=== ===========================================================================

3.2 Small-signal characteristics
--------------------------------

The loop testbench breaks the loop at the feedback wire by double injection
and takes each figure as the worst of 1.0, 1.15 and 1.3 V input. Noise comes
from .noise at tt and 1.15 V input, and the offset is the untrimmed offset at
1.15 V input. The small-signal figures are listed below.

=================================== =========== ====== ====== ====== ======= ======== ======= ========
Parameter                           Limit       Min    Typ    Max    Unit    Worst at Source  Runs
=================================== =========== ====== ====== ====== ======= ======== ======= ========
Phase margin                        >= 50       61.57  69.40  82.52  deg     ff_hot   Layout  A, P
Unity-gain bandwidth                >= 10       16.52  19.66  23.78  MHz     ss_hot   Layout  A, P
DC open-loop gain (stretch)         >= 66       60.67  69.31  71.11  dB      ss_hot   Layout  A, P
Input noise at 1 MHz (stretch)      <= 12              11.28         nV/rtHz tt only  Layout  A, P
Mismatch yield at ss_cold           >= 0.95     1             1              ss_cold  Layout  A
Offset, nominal devices                         0.026  0.140  0.396  mV      ff_hot   Layout  P
Offset sigma, 40 samples at ss_cold             0.93          0.93   mV      ss_cold  Layout  C
Bias reference current                          7.09   9.98   14.74  uA               Layout  P
=================================== =========== ====== ====== ====== ======= ======== ======= ========

The DC gain stretch goal is missed at ss_hot and ss_cold at 1.3 V input, where
M5 is left about 0.31 V at a 1.3 V output on a 1.62 V supply and nears
triode. Three attempts to win the gain back did not hold 66 dB at every
corner (design notes, Section 1.11). The mismatch yield is the share of the
40 fixed-seed samples at ss_cold with at least 45 deg of phase margin and an
offset within 10 mV, and all 40 pass. Their offsets at 1.15 V input span
-2.05 mV to 1.84 mV. Note that the same 40 samples give a unity-gain
bandwidth down to 9.98 MHz at 1.0 V input (run C), while the bandwidth row
itself is judged without mismatch.

The table below gives the loop figures at each corner and input level from
run P.

======= ========= ======== ========= ========
Corner  Input (V) PM (deg) UGB (MHz) Gain (dB)
======= ========= ======== ========= ========
tt      1.0       73.37    19.66     70.25
tt      1.15      71.18    20.53     70.09
tt      1.3       69.40    21.23     69.31
ss_cold 1.0       87.43    16.73     69.58
ss_cold 1.15      84.48    17.90     68.90
ss_cold 1.3       82.52    18.57     65.99
ss_hot  1.0       78.71    16.52     68.16
ss_hot  1.15      76.61    17.19     66.82
ss_hot  1.3       78.19    16.82     60.67
ff_cold 1.0       67.30    23.78     71.26
ff_cold 1.15      65.45    24.71     71.27
ff_cold 1.3       63.80    25.51     71.11
ff_hot  1.0       64.31    21.39     66.41
ff_hot  1.15      62.81    22.09     66.61
ff_hot  1.3       61.57    22.65     66.43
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
Settling, 1.0 V to 1.3 V            <= 300      90.2   129.2  175.8  ns   ss_cold  Layout      A, P
Settling, 1.3 V to 1.0 V            <= 300      99.0   135.3  185.8  ns   ss_cold  Layout      A, P
Wake-up                             <= 2        0.649  0.804  1.216  us   ss_hot   Layout, RTL A, P
Ready after settling                >= 0        354.5  766.7  921.6  ns   ss_hot   Layout, RTL A, P
Wake-up after en toggles            <= 2        0.686  0.828  1.267  us   ss_hot   Layout, RTL A
Ready after settling, en toggles    >= 0        354.4  784.0  932.5  ns   ss_hot   Layout, RTL A
Output error after ready            <= 10       0.063  0.169  0.440  mV   ff_hot   Layout, RTL A
Bias start-up                       <= 1000     122.4  141.5  231.9  ns   ss_hot   Layout      A
=================================== =========== ====== ====== ====== ==== ======== =========== ====

The output error at tt is also a row of its own, judged at tt alone ahead of
the corners, with the same 0.169 mV.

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
Active supply current               <= 2.2              0.682           mA   tt only  Layout, GL A
Power-down current                  <= 10               0.217   0.702   uA   ff_hot   Layout, GL A
Output current with en low          <= 1        7.1e-5  7.1e-5  0.0031  uA   ff_hot   Layout     A
=================================== =========== ======= ======= ======= ==== ======== ========== ====

The active current row is judged at tt and the power-down row at ff_hot; run
A simulates the supply testbench at those two corners only. At ff_hot the
active current is 0.977 mA, and the same run gives the power-down current at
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
Model settling against transistors  <= 15       2.08   2.08   6.04   %    ff_cold  Model, Layout A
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
tt      131.93 129.24 134.62 135.30 2.08  68.5  69.4  19.81 19.66 8.23  11.28
ss_cold 182.98 175.78 186.61 185.82 4.10  77.3  82.5  18.17 16.73 7.97  10.42
ss_hot  175.78 173.82 174.97 180.79 3.22  81.4  76.6  15.04 16.52 10.14 14.43
ff_cold 99.01  93.37  101.19 100.45 6.04  61.2  63.8  24.63 23.79 6.95  9.06
ff_hot  91.13  90.23  93.41  99.04  5.69  64.3  61.6  20.25 21.39 8.80  12.51
======= ====== ====== ====== ====== ===== ===== ===== ===== ===== ===== =====

M is the model and T the transistors; noise is in nV/rtHz. The model's noise
reads 23 to 31 % below .noise, because the kit's thermal noise model gives
the weak-inversion pair more noise than the first-stage expression (design
notes, 6.3). No row judges the model's noise.

4. Typical curves
=================

The curves are drawn by doc/plots.py (make plots) from the files that the
loop, step, wake and noise testbenches write into their run folders. They
come from run P, on the extracted core with tobra_bias as its schematic, and
the wake-up curve also has the sequencer by d_cosim.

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
within 1 mV at 0.804 us, and ready rises 767 ns later.

.. figure:: plot_wake.png

   Wake-up at tt and 1.3 V input (run P).

The input-referred noise spectrum at tt and 1.15 V input comes from .noise.
It falls with the flicker noise to its lowest value, 10.9 nV/rtHz near
2.5 MHz, and rises again toward the unity-gain frequency.

.. figure:: plot_noise.png

   Input-referred noise at tt, from .noise (run P).

The offset at 1.15 V input at ss_cold is shown below: 100,000 samples of
the model's mismatch population (seed 1, as the offset record) beside the 40
transistor samples of the mismatch row. The model's sigma is 0.95 mV and the
transistors' 0.93 mV.

.. figure:: plot_offset.png

   Offset at ss_cold and 1.15 V input, model and transistor samples
   (doc/plots.py at commit 6ec7a9c, which runs signoff sim
   signoff/tobra_drive.toml model --corner ss_cold -j 1 and mismatch
   --corner ss_cold -j 1).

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
G                held at VSS through the precharge switch, so M6 is off
vout             high impedance, held by the external load
ready            low
clk              gated off at the clock gate
================ ==========================================================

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

The amplifier core (tobra_amp) is drawn by layout/tobra_amp.py with
klayout.db and measures 111.0 um by 267.0 um (29,643 um^2, the
tobra_amp.area_um2 figure of run A). The sequencer is placed and routed on
its own by the stock OpenROAD flow for sky130hd, in a 60 um by 60 um block
(flow/config.mk, make flow). tobra_bias and the four kit buffers are not
drawn, and the macro has no top-level layout yet, so only the core's ports
have a place. They are labelled on vertical met3 trunks along the core's left edge, as listed
below with the origin at the lower left corner.

====== ===== ============ ==============
Port   Layer x (um)       y (um)
====== ===== ============ ==============
out    met3  1.0 to 3.0   102.4 to 139.3
vdd    met3  5.4 to 7.4   70.2 to 105.4
vss    met3  8.2 to 10.2  1.6 to 151.3
inp    met3  11.0 to 11.8 32.3 to 66.1
inn    met3  12.6 to 13.4 33.3 to 65.1
vbn    met3  14.2 to 15.0 27.2 to 28.2
vbff   met3  15.8 to 16.6 4.6 to 148.3
out_en met3  17.4 to 18.2 11.2 to 98.3
pre    met3  19.0 to 19.8 10.4 to 11.4
====== ===== ============ ==============

The out trunk continues upwards in met3 into the bottom plates of the Cc
array. From the bottom, the blocks are the precharge switch with the
inverter's NMOS, the six tail units, the input pair in two rows (ABBA over
BAAB, with a dummy at each end), the interdigitated mirror, the clamps with
the inverter's PMOS, the header beside M5, M6, and the Rb and Rz strips. The
Cc and Cf arrays of MIM units are placed at the top. Each block has its own
tap ring. The picture below is made by make picture from the GDS.

.. figure:: tobra_amp_layout.png

   Layout of tobra_amp.

Extraction adds 1.61 pF of wiring capacitance, the largest part of it
between out and the Rz-Cc node (design notes, Section 5.6).

8. Verification
===============

8.1 Sign-off run
----------------

signoff run judges both configurations in CI. signoff/tobra_amp.toml holds
the drawn core to Magic and KLayout DRC, netgen LVS and its extraction, and
to the phase margin row at the five corners (design review, finding DR-13).
signoff/tobra_drive.toml holds every row of
Section 3 at its corners on the extracted core, with the model bench, the
sequencer bench and the flow bench, and plants three faults (Section 8.3).
In run A both configurations ended SIGNOFF PASS: signoff/tobra_amp.toml with
DRC, LVS, extraction, the phase margin row, its corner list and its fault
passed, and
signoff/tobra_drive.toml with its 21 rows and its three faults passed. The
DC gain stretch row is printed as missed (60.67 dB at ss_hot against 66 dB)
and gates nothing. It stands in signoff/pending as out of reach after three
recorded attempts (design notes, 1.11). make test took 422 s of the run,
with the flow and the model's 22 unit tests included.

8.2 Crossings
-------------

The shortest benches of each block were run once outside CI at nine
crossings of process, supply, temperature and passives (design notes,
Sections 4.8 and 4.9). Every binding row held at every crossing. The table
gives the worst figure at any crossing, on the schematic of the core
(make crossings at commit 21743bd) and on the extracted core (make
crossings-drawn at commit 635524e).

======================= ======== =========== ========= ================
Figure                  Limit    Schematic   Extracted Worst crossing
======================= ======== =========== ========= ================
Phase margin (deg)      >= 50    65.3        65.9      fs_hot_low
UGB (MHz)               >= 10    16.1        15.6      ff_hot_1v62_high
Settling (ns)           <= 300   176         184.4     ff_hot_1v62_high
DC gain at 1.3 V (dB)   >= 66    51.76       51.83     fs_hot_low
Wake-up (us)            <= 2     1.217       not run   four at 125 C
Output current (uA)     <= 1     0.024       not run   ff_hot_1v62_high
Bias start-up (ns)      <= 1000  238         not run   fs_hot_low
======================= ======== =========== ========= ================

The DC gain stretch goal is missed at eight of the nine crossings on the
schematic and at seven on the extracted core, always at 1.3 V input. The
wake-up, output current and start-up were run on the schematic only.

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
     - the start-up injector of tobra_bias removed
     - bias_startup
     - fails at all five corners (run A)
   * - pair_drain_to_a
     - half of M1's fingers strapped to node A in the layout script
     - lvs of tobra_amp
     - fails LVS (run A)
   * - vbn_diode_doubled
     - the vbn diode of tobra_bias drawn with two units, which lowers the
       tail current from about 60 to about 13 uA
     - unity_gain_bandwidth
     - fails at all five corners in run A, 1.99 to 3.78 MHz against the
       10 MHz limit. At tt the model's UGB falls from 19.81 to 2.73 MHz and
       the transistors' from 19.66 to 2.71 MHz, and the model's rising
       settling rises from 131.93 to 416.79 ns (signoff sim
       signoff/tobra_drive.toml model --corner tt, clean at commit 6cdaacd
       and with the patch on a copy; design notes, 6.4)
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
     - mean 117.41 ns, 95 % of steps within 167.71 ns, worst 185.37 ns
       (1.2959 V to 1.0007 V); no step over the 300 ns of the settling
       rows, and every step settled
     - make record-settling at commit 6ff8fcc (model records, Section 1)
   * - Offset over 100,000 mismatch samples at ss_cold and 1.15 V input,
       against the 40 transistor samples of the mismatch row
     - model sigma 0.9507 mV against 0.9263 mV for the transistors, whose
       95 % interval is 0.7588 to 1.1894 mV; largest model offset 4.211 mV,
       no sample beyond 10 mV
     - make record-offset at commit 6ff8fcc (model records, Section 2)
