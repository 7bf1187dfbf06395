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

The pin light selects one of two load ranges at each wake-up. The full range
(light low) drives the specification's load and any lighter load down to
10 pF in parallel with 100 kOhm. The light range (light high) drives 10 pF in
parallel with 100 kOhm and lighter loads on 10 of the 32 fingers of M5 and
14 of the 50 of M6, with 0.264 mA of supply current at tt against 0.695 mA in
the full range.

The amplifier (tobra_amp) is a two-stage Miller amplifier with a feed-forward
push-pull output. An NMOS input pair (M1, M2) with a low-Vt PMOS mirror load
drives node A, and the low-Vt PMOS M5 drives the output from A through a
regular-Vt header that is off in power-down. The NMOS sink M6 is the
feed-forward device. Its gate G is coupled to A through Cf and biased from
vbff through Rb, so the output transconductance is gm5 + gm6 above the
Rb Cf corner while the quiescent current is set by the mirror. Rz in series
with Cc compensates from A to the output, and the output is wired to the
inverting input inside the macro. M5, its header and M6 are each split into
a light segment and the rest. A range gate turns the rest off in the light
range, with its header off and its M6 gates held at VSS, and a gate switch
joins the rest's M6 gates to G in the full range. A beta-multiplier
reference (tobra_bias) with a start-up injector supplies vbn and vbff. The
sequencer (tobra_seq) gates the 16 MHz clock with en, takes the range from
light and steps the analog blocks through their start-up phases.

The block diagram shows the three blocks and the control lines between them.

::

                 +----------------+ bias_en, pre  +--------------+  vbn, vbff  +------------------------------+
  en ----------->| tobra_seq      |-------------->| tobra_bias   |------------>| tobra_amp                    |
  clk 16 MHz --->| clock gate     |               | beta mult.   |             | vin > M1/M2 - A - hdr/M5 -+--> vout
  ready <--------| synchroniser   |               | start-up     |             |       A - Rz - Cc --------+    |
  light -------->| range latch    |               +--------------+             |       A - Cf - G - M6 ----+    |
                 | counter, FSM   |------------------------------------------->| light_en > range gate        |
                 +----------------+ out_en, light_en, pre                      | vout > inn (wire)            |
                  each control line through a kit buffer (buf_2) on VDD        +------------------------------+

The main devices of the core are listed below.

=========== ================= ==============================================
Device      Type              Size
=========== ================= ==============================================
M1, M2      nfet_01v8         180/1.5 um, 16 fingers each
M3, M4      pfet_01v8_lvt     42/1.5 um, 4 fingers each
Tail        nfet_01v8         six units of 16/2 um (60 uA)
M5          pfet_01v8_lvt     768/1.2 um, 32 fingers: 10 light, 22 rest
Header      pfet_01v8         500/0.25 um, 20 fingers: 6 light, 14 rest
M6          nfet_01v8         100/0.5 um, 50 fingers: 14 light, 36 rest
Gate switch nfet_01v8         40/0.15 um, joins the rest's M6 gates to G
Rest pull   nfet_01v8         4/0.5 um, holds the rest's M6 gates at VSS
Cc          cap_mim_m3_1      6.59 pF in seven units
Rz          res_high_po_1p41  1.20 kOhm (l=4 um)
Cf          cap_mim_m3_1      2.48 pF in four units
Rb          res_high_po_0p35  204 um in six strips of 34 um
Driver      pfet_01v8         20/0.15 um, light header's pull-up
Rest driver pfet_01v8         16/0.15 um, rest header's pull-up
G pull      nfet_01v8         16/0.5 um, on the header's gate
=========== ================= ==============================================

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
light  input     load range, taken at each wake-up (Section 5): low for
                 the full range, high for the light range
trimk  input     bit k of the offset trim code trim[6:0], k = 0 to 6, on
                 the nets trim6 .. trim0, static, offset binary (Section 9)
clk    input     16 MHz clock (62.5 ns), gated inside by en
ready  output    asserted once the output has settled after en rose
====== ========= ======================================================

3. Electrical characteristics
=============================

3.1 Conditions and sources
--------------------------

The figures are taken at the five corners below. Slow corners take the kit's
high resistor and capacitor corners, fast corners the low ones.

======= ======= ========== ======== ===================
Corner  Process Supply (V) Temp (C) Resistors and caps
======= ======= ========== ======== ===================
tt      tt      1.80       27       typical
ss_cold ss      1.62       -40      high
ss_hot  ss      1.62       125      high
ff_cold ff      1.98       -40      low
ff_hot  ff      1.98       125      low
======= ======= ========== ======== ===================

The figures of Sections 3.2 to 3.5 are taken in the full range with 50 pF in
parallel with 20 kOhm on the output. Section 3.6 gives the load ranges with
the loads below, and Section 3.7 the characteristics of both ranges.

=========== ===== =============================== ==========================
Condition   light Load                            Use
=========== ===== =============================== ==========================
Full        low   50 pF in parallel with 20 kOhm  the specification's load
Full, 10 pF low   10 pF in parallel with 100 kOhm the full range's lightest
Light       high  10 pF in parallel with 100 kOhm the light range's load
Wrong range high  50 pF in parallel with 20 kOhm  a misuse, with a goal only
=========== ===== =============================== ==========================

Minimum and maximum are taken over the five corners, and typical is the
figure at tt. A row judged at one corner gives its figure under Typ if that
corner is tt, and under Min and Max otherwise. The source column gives what
was simulated, as listed below.

============ ==================================================================
Source       Netlists
============ ==================================================================
Layout       tobra_amp and tobra_bias extracted from their layouts
Layout, RTL  as Layout, with tobra_seq as RTL in Icarus through d_cosim and the
             five kit buffers as transistors
Layout, GL   as Layout, with tobra_seq as the flow's routed kit cells in
             transistors, the five kit buffers among them
Macro        the whole macro extracted from its layout, tobra_seq as
             extracted kit cells
RTL          tobra_seq in Icarus
Flow         tobra_seq as routed by the OpenROAD flow
Model        the Python model, fed from simulations at the same corner
============ ==================================================================

The figures of Sections 3 to 8 come from run A, on the design before the
offset trim was added, and the trim's figures and what it moved from run B
(Section 9), and the whole macro's from run D (Section 10). The wake-up,
ready and output-error rows of Sections 3.3 and 3.6, and the kick at the pre
edge, come from run E, on the design as it ships. The runs that made the
figures are listed below. Runs A and E give the minimum, typical and maximum
of their rows from the figures that signoff keeps for each corner
(spec/values.csv of the run) and from each bench's log, and run A's model
benches give the model's figures. Runs P and C are made on the same
design, and run C gives the characteristics of Section 3.7.

=== ===========================================================================
Run Command
=== ===========================================================================
A   signoff run on signoff/tobra_drive.toml, signoff/tobra_amp.toml and
    signoff/tobra_bias.toml at commit 7886f17, after make build; each ended
    SIGNOFF PASS
P   make plots (doc/plots.py) at commit 900ab25, which runs signoff sim
    signoff/tobra_drive.toml BENCH --corner C -j 1 for loop at the five
    corners in both ranges, for step in both ranges and wake and noise at
    tt, and for model and mismatch at ss_cold
C   make characteristics (doc/characteristics.py) at commit 7886f17, which
    runs step, closed and loop once at each corner in the full range, the
    light range and the wrong range, and writes
    build/characteristics/table.md
X   make crossings-drawn at commit 7886f17, the bias, loop, step, hiz and
    wake testbenches at nine crossings on both extracted blocks (Section 8.2)
B   signoff run on signoff/tobra_amp.toml and signoff/tobra_drive.toml at
    commit cb3667e, with the offset trim; each ended SIGNOFF PASS
    (Section 9)
T   make record-trim at commit 232876e, the trim sweep, the model bench and
    40 trim searches at each corner and the model's trim record, with the
    plots of Section 9 drawn from it by doc/trim_plots.py
D   signoff run on signoff/tobra_macro.toml, signoff/tobra_drive.toml,
    signoff/tobra_bias.toml and signoff/tobra_amp.toml at commit b7971b8,
    with the whole macro drawn; each ended SIGNOFF PASS (Section 10)
E   signoff run on signoff/tobra_drive.toml at commit ee588b7, after make
    build, on the design as it ships; it ended SIGNOFF PASS, and every
    figure of its results table equals run D's
F   signoff run on signoff/tobra_amp.toml, signoff/tobra_bias.toml and
    signoff/tobra_macro.toml at commit 2efde2a, after make build, with the
    implant enclosure rows; each ended SIGNOFF PASS (Section 8.1)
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
Phase margin                        >= 50       57.89  68.27  79.66  deg     ff_hot   Layout A
Unity-gain bandwidth                >= 10       12.47  15.35  18.88  MHz     ss_hot   Layout A
DC open-loop gain (stretch)         >= 66       60.52  69.31  71.06  dB      ss_hot   Layout A
Input noise at 1 MHz (stretch)      <= 12              11.18         nV/rtHz tt only  Layout A
Mismatch yield at ss_cold           >= 0.95     1             1              ss_cold  Layout A
UGB of 40 samples, ss_cold          >= 10       11.33         14.41  MHz     ss_cold  Layout A
UGB of 40 samples, ss_hot           >= 10       11.72         13.61  MHz     ss_hot   Layout A
Offset, nominal devices                         0.026  0.142  0.404  mV      ff_hot   Layout A
Offset sigma, 40 samples at ss_cold                    0.81          mV      ss_cold  Layout A
Bias reference current                          7.03   9.99   14.91  uA               Layout A
=================================== =========== ====== ====== ====== ======= ======== ====== ====

The DC gain stretch goal is missed at ss_hot and ss_cold at 1.3 V input, where
M5 is left about 0.31 V at a 1.3 V output on a 1.62 V supply and nears
triode. Three attempts to win the gain back did not hold 66 dB at every
corner (design notes, Section 1.11). The mismatch yield is the share of the
40 samples at ss_cold with at least 45 deg of phase margin and an offset
within 10 mV, and all 40 pass. Their offsets span -2.04 mV to 1.38 mV.

Every one of the 40 samples must cross unity gain at 10 MHz or more at
ss_cold and at ss_hot (row mismatch_bandwidth). The unity-gain frequency
spreads with a sigma of 0.62 MHz at ss_cold (mean 12.62 MHz) and 0.40 MHz at
ss_hot (mean 12.53 MHz), and the phase margin of the samples is 77.8 deg or
more at ss_cold and 74.6 deg or more at ss_hot. The reference is matched for
this (design notes, 2.6). Its current, read from a copy of the vbn unit on
the testbench's side, spreads with a sigma of 4.0 % at ss_cold, which
includes the copy's own mismatch.

The table below gives the loop figures at each corner and input level from
run A.

======= ========= ======== ========= ========
Corner  Input (V) PM (deg) UGB (MHz) Gain (dB)
======= ========= ======== ========= ========
tt      1.0       68.92    15.35     70.26
tt      1.15      68.57    15.77     70.10
tt      1.3       68.27    16.13     69.31
ss_cold 1.0       80.08    12.52     69.57
ss_cold 1.15      79.86    12.93     68.89
ss_cold 1.3       79.66    13.18     65.99
ss_hot  1.0       76.13    12.47     68.21
ss_hot  1.15      75.91    12.77     66.83
ss_hot  1.3       76.56    12.57     60.52
ff_cold 1.0       61.89    18.88     71.21
ff_cold 1.15      61.49    19.37     71.22
ff_cold 1.3       61.14    19.81     71.06
ff_hot  1.0       58.56    17.90     66.42
ff_hot  1.15      58.19    18.30     66.62
ff_hot  1.3       57.89    18.63     66.43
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
Settling, 1.0 V to 1.3 V            <= 300      62.9   76.2   114.2  ns   ss_cold  Layout      A
Settling, 1.3 V to 1.0 V            <= 300      63.1   84.1   125.6  ns   ss_cold  Layout      A
Wake-up                             <= 2        0.818  0.818  1.209  us   ff_hot   Layout, RTL E
Ready after settling                >= 0        361.9  752.5  752.5  ns   ff_hot   Layout, RTL E
Wake-up after en toggles            <= 2        0.800  0.800  1.258  us   ff_cold  Layout, RTL E
Ready after settling, en toggles    >= 0        362.4  766.1  766.1  ns   ff_hot   Layout, RTL E
Output error after ready            <= 10       0.188  0.302  0.663  mV   ff_hot   Layout, RTL E
Bias start-up                       <= 1000     244.7  296.6  359.9  ns   ss_hot   Layout      A
Output glitch at power-down                     66.5   80.0   88.3   mV   ss_cold  Layout, RTL A
=================================== =========== ====== ====== ====== ==== ======== =========== ====

Run E's testbenches add the top's wire loads from the drawn macro's
extraction (design notes, 10.7). The output error at tt is also a row of its
own, judged at tt alone ahead of the corners, with the same 0.302 mV. In run
E pre falls 1.196 us after en, at the end of DRIVE (Section 5). At ff_cold
and ff_hot the kick at that edge exceeds 1 mV (1.09 to 1.10 mV at ff_cold,
1.009 mV at ff_hot with 1.0 V input), so wake-up ends just after the edge
(1.209 us at ff_hot, runs D and E). At ff_hot with 1.3 V input the kick is
0.998 mV, and the output is settled from 0.711 us. At the other corners the
kick is 0.49 to 0.78 mV and the output settles ahead of the edge. At ss_cold
it slews for longest and settles 1.102 us after en, about 0.1 us ahead of
the edge. In the light range the kick exceeds 1 mV at ff_cold and ff_hot
too, and wake-up ends just after the edge there as well (Section 3.6, design
notes 3.5).

The output glitch at power-down is the largest departure of vout from the
load's own decay in the 200 ns after en falls, with the output at 1.3 V
before. No row judges it, and it is above the goal of about 10 mV. M5 and M6
stop within about 1 ns of each other, and what remains is the charge that
the clamp on node A puts through Rz and Cc onto the output (design notes,
1.13 and 1.14). With the light range's 10 pF it reads 177 to 290 mV
(design notes, 8.6).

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
Active supply current               <= 2.2              0.695           mA   tt only  Layout, GL A
Power-down current                  <= 10               0.191   1.080   uA   ff_hot   Layout, GL A
Output current with en low          <= 1        0.00042 0.00042 0.0022  uA   ff_hot   Layout     A
=================================== =========== ======= ======= ======= ==== ======== ========== ====

The active current row is judged at tt and the power-down row at ff_hot; run
A simulates the supply testbench at those two corners only, and at tt in the
light range (Section 3.6). At ff_hot the active current is 1.005 mA, and the
same run gives the power-down current at tt. Since the clock gate closes in READY
(Section 5), the active current is read with the sequencer's clock stopped
inside the macro while clk still runs at the pin. In run D it is 0.6945 mA
at tt with a peak of 0.7121 mA in the same window, against peaks of 1.67 mA
with the clock running through READY before the repair (design review,
DR-27), and 0.2642 mA with a peak of 0.2817 mA in the light range. ready rose 1.772 us after en at
both corners. The power-down current at ff_hot rose from 0.679 uA to
1.080 uA with the load range's buffer, latch and range gate (design notes,
8.7).

3.5 Model and logic
-------------------

The model's settling time is compared with the transistors' at every corner,
and the sequencer is judged by its own self-checking testbench, its reset
run and its flow. The figures are listed below.

=================================== =========== ====== ====== ====== ==== ======== ============= ====
Parameter                           Limit       Min    Typ    Max    Unit Worst at Source        Runs
=================================== =========== ====== ====== ====== ==== ======== ============= ====
Model settling against transistors  <= 15       2.98   4.88   6.45   %    ss_cold  Model, Layout A
Model settling, light range         <= 15       5.08   8.76   8.88   %    ff_hot   Model, Layout A
Model noise against .noise          -15 to 15   -1.64  -1.49  -1.39  %    ff_cold  Model, Layout A
Sequencer testbench, failed checks  <= 0               0                           RTL           A
Sequencer reset run, unknown output <= 0               0                           RTL           A
Setup slack, slow and fast          >= 0        6.304         7.474  ns   slow     Flow          A
Hold slack, slow and fast           >= 0        0.118         0.592  ns   fast     Flow          A
Routing and DRC violations          <= 0               0                           Flow          A
=================================== =========== ====== ====== ====== ==== ======== ============= ====

The model's settling error is the larger of its rising and falling
disagreements with the step testbench. The light range's row runs the model
bench with light=1, cload=10p and rload=100k, which it reads from the row's
parameters and prints back. The sequencer's testbench made 14162 checks
over 12000 cycles with 1115 rises of en and 475 changes of light, 138 of them
near a sampling edge (seed 20261225), and none failed; its reset run counts
failures and unknown outputs together with it. The flow's slacks come from
OpenSTA on the routed sequencer at the kit's slow (ss, 1.60 V, -40 C) and
fast (ff, 1.95 V, 100 C) Liberty views with a 5 % derate. Min is the worse
of the two corners and Max the better. The violations count the routing DRC, antenna nets,
the kit's KLayout DRC of the routed GDS and the slew, capacitance and fanout
limits, each 0.

The model's figures at each corner are given beside the transistors' below,
from the model bench of run A. Phase margin and UGB are the worst of 1.0,
1.15 and 1.3 V input for both, and noise is taken at 1 MHz and 1.15 V input,
the transistors' from .noise.

======= ====== ====== ====== ====== ===== ===== ===== ===== ===== ===== =====
Corner  Rise M Rise T Fall M Fall T Error PM M  PM T  UGB M UGB T Noise Noise
        (ns)   (ns)   (ns)   (ns)   (%)   (deg) (deg) (MHz) (MHz) M     T
======= ====== ====== ====== ====== ===== ===== ===== ===== ===== ===== =====
tt      79.90  76.19  81.68  84.09  4.88  66.3  68.3  15.59 15.35 11.01 11.18
ss_cold 121.55 114.19 123.87 125.55 6.45  78.6  79.7  12.91 12.52 10.19 10.35
ss_hot  108.11 105.89 106.98 112.92 5.26  74.0  75.9  12.29 12.47 13.97 14.17
ff_cold 66.25  66.53  67.65  65.63  3.07  59.1  61.1  19.34 18.88 8.91  9.06
ff_hot  63.62  62.86  65.01  63.13  2.98  56.0  57.9  17.66 17.90 12.19 12.37
======= ====== ====== ====== ====== ===== ===== ===== ===== ===== ===== =====

M is the model and T the transistors; noise is in nV/rtHz. The model's
thermal term takes the excess-noise factor gamma of the pair and the mirror
from .noise of one lone finger of each at its own operating point. The kit
gives the pair 1.44 (ss_cold) to 1.81 (ff_hot) and the mirror 0.90 to 0.99,
and the model's noise reads 1.4 to 1.6 % below .noise (design notes, 6.3).
The model's phase margin reads 1.1 to 2.1 deg below the testbench's in the
full range.

The model's figures in the light range, with 10 pF and 100 kOhm, are given
below from the model_range bench of run A.

======= ====== ====== ====== ====== ===== ===== ===== ===== =====
Corner  Rise M Rise T Fall M Fall T Error PM M  PM T  UGB M UGB T
        (ns)   (ns)   (ns)   (ns)   (%)   (deg) (deg) (MHz) (MHz)
======= ====== ====== ====== ====== ===== ===== ===== ===== =====
tt      78.35  72.04  79.67  82.59  8.76  74.2  76.4  15.62 15.23
ss_cold 117.17 108.38 119.51 121.78 8.11  83.4  84.4  12.33 11.87
ss_hot  106.02 103.78 102.71 110.37 6.94  80.0  81.1  11.45 11.41
ff_cold 59.78  56.89  60.91  62.23  5.08  67.6  70.0  20.12 19.43
ff_hot  50.63  52.00  50.46  55.38  8.88  64.8  68.1  18.66 18.68
======= ====== ====== ====== ====== ===== ===== ===== ===== =====

The model took the pair's tail as an AC ground until it read the light
range's fall 16 % fast at ff_hot. The tail is now a node of the model
(design notes, 8.5).

3.6 Load ranges
---------------

The load-range rows are the project's own. The light range is held with
10 pF in parallel with 100 kOhm, and the full range with that load as well as
with the specification's. The loop, step, wake, macro, supply and model
benches take the range and the load as parameters (light, cload and rload),
so each row runs the same deck as the full range's row. The figures are
listed below.

=================================== =========== ====== ====== ====== ==== ======== =========== ====
Parameter                           Limit       Min    Typ    Max    Unit Worst at Source      Runs
=================================== =========== ====== ====== ====== ==== ======== =========== ====
Light, phase margin                 >= 50       68.11  76.40  84.38  deg  ff_hot   Layout      A
Light, unity-gain bandwidth         >= 10       11.41  15.23  19.43  MHz  ss_hot   Layout      A
Light, settling, 1.0 V to 1.3 V     <= 300      52.0   72.0   108.4  ns   ss_cold  Layout      A
Light, settling, 1.3 V to 1.0 V     <= 300      55.4   82.6   121.8  ns   ss_cold  Layout      A
Light, wake-up                      <= 2        0.823  0.823  1.208  us   ff_hot   Layout, RTL E
Light, ready after settling         >= 0        363.6  747.7  747.7  ns   ff_hot   Layout, RTL E
Light, output error after ready     <= 10       0.317  0.447  0.968  mV   ff_hot   Layout, RTL E
Light, active supply current        <= 0.30            0.264         mA   tt only  Layout, GL  A
Full, 10 pF, phase margin           >= 50       91.84  101.14 107.08 deg  ff_hot   Layout      A
Full, 10 pF, unity-gain bandwidth   >= 10       14.38  19.75  25.89  MHz  ss_cold  Layout      A
Full, 10 pF, settling, rising       <= 300      66.8   91.9   126.6  ns   ss_cold  Layout      A
Full, 10 pF, settling, falling      <= 300      73.2   99.6   138.2  ns   ss_cold  Layout      A
=================================== =========== ====== ====== ====== ==== ======== =========== ====

In the light range the kick at the pre edge is 1.08 to 1.14 mV at ff_cold
and ff_hot with both inputs, so wake-up ends just after the edge, at 1.208 us
at worst (ff_hot), with 363.6 ns left before ready (run E). At the other
corners the kick is 0.57 to 0.88 mV and the output settles ahead of the
edge. The light range's active current is read as the full
range's, with the gate-level sequencer and the clock running and 1.3 V
input, so it includes the 13 uA of the 100 kOhm load. In the full range with
10 pF the loop gain has a second peak above the crossing, 5 to 8 dB below
0 dB over the corners on the schematic, which no row judges (design notes,
8.2). Every row of Sections 3.2 to 3.5 holds in the full range with the
specification's load.

The wrong range, light high with 50 pF in parallel with 20 kOhm, is a
misuse. Its phase margin has a goal of at least 30 deg, which gates
nothing. Its figures at each corner are listed below.

===================================== ======= ======= ======= ======= ======= ===== ====
Parameter                             tt      ss_cold ss_hot  ff_cold ff_hot  Unit  Runs
===================================== ======= ======= ======= ======= ======= ===== ====
Phase margin, worst of three inputs   46.74   54.65   52.32   41.62   40.14   deg   A
Unity-gain bandwidth, worst           9.55    8.10    7.65    11.79   11.06   MHz   A
Settling, 1.0 V to 1.3 V              181.8   177.8   178.2   158.5   190.1   ns    A
Settling, 1.3 V to 1.0 V              153.1   179.5   176.2   161.7   165.8   ns    A
===================================== ======= ======= ======= ======= ======= ===== ====

The goal of 30 deg holds at every corner, at 40.1 deg or more. The
bandwidth falls below 10 MHz at tt and the slow corners, and the settling
stays within 300 ns.

3.7 Characteristics of both ranges
----------------------------------

The characteristics below come from run C at 1.15 V input unless stated.
The step testbench gives the slew rates, from 20 % to 80 % of the 1.0 V to
1.3 V step and back. The closed-loop testbench (bench/closed.sp) gives the
-3 dB bandwidth and the peaking of vout over vin, PSRR as the ratio of a
signal on vdd to the signal it leaves on vout, and the output impedance as
the voltage on vout over the part of a test current into vout that the
buffer itself takes, each in unity gain with the range's load. The output
error is vout - vin of the loop testbench's operating point at 1.0 V and
1.3 V input. The full range's figures are listed below.

===================================== ======= ======= ======= ======= ======= ===== ====
Characteristic, full range            tt      ss_cold ss_hot  ff_cold ff_hot  Unit  Runs
===================================== ======= ======= ======= ======= ======= ===== ====
Slew rate, rising                     7.76    4.94    7.30    8.72    12.05   V/us  C
Slew rate, falling                    7.32    4.55    6.66    8.38    11.79   V/us  C
Closed-loop -3 dB bandwidth           30.7    25.3    26.0    36.5    33.9    MHz   C
Closed-loop peaking                   0.000   0.000   0.000   0.000   0.123   dB    C
PSRR at DC                            75.6    71.0    71.1    77.6    73.6    dB    C
PSRR at 100 kHz                       47.9    45.3    46.7    49.8    56.2    dB    C
PSRR at 1 MHz                         35.3    30.4    31.9    38.8    41.6    dB    C
Output impedance at 1 MHz             10.8    13.4    15.3    7.5     8.8     Ohm   C
Output error at 1.0 V input           0.171   0.060   0.173   0.191   0.449   mV    C
Output error at 1.3 V input           0.110   -0.020  0.065   0.142   0.357   mV    C
===================================== ======= ======= ======= ======= ======= ===== ====

The light range's figures, with 10 pF in parallel with 100 kOhm, are listed
below.

===================================== ======= ======= ======= ======= ======= ===== ====
Characteristic, light range           tt      ss_cold ss_hot  ff_cold ff_hot  Unit  Runs
===================================== ======= ======= ======= ======= ======= ===== ====
Slew rate, rising                     7.46    4.78    6.77    8.54    11.76   V/us  C
Slew rate, falling                    7.10    4.44    6.28    8.28    11.41   V/us  C
Closed-loop -3 dB bandwidth           22.3    13.2    13.8    33.2    32.9    MHz   C
Closed-loop peaking                   0.000   0.000   0.000   0.000   0.000   dB    C
PSRR at DC                            77.7    74.3    75.3    78.9    73.9    dB    C
PSRR at 100 kHz                       47.3    44.9    45.9    49.2    56.0    dB    C
PSRR at 1 MHz                         32.9    29.5    29.7    35.9    36.6    dB    C
Output impedance at 1 MHz             31.4    41.2    45.2    21.6    24.8    Ohm   C
Output error at 1.0 V input           0.312   0.186   0.363   0.310   0.733   mV    C
Output error at 1.3 V input           0.268   0.140   0.296   0.272   0.649   mV    C
===================================== ======= ======= ======= ======= ======= ===== ====

The slew rate is set by the tail current over Cc in both ranges, so it
follows the reference current over the corners. The light range's output
impedance at 1 MHz is about three times the full range's, because its
output stage has about 28 % of the full range's transconductance. A peaking
of 0.000 dB means that the response never rises above its DC value.

4. Typical curves
=================

The curves are drawn by doc/plots.py (make plots) from the files that the
loop, step, wake and noise testbenches write into their run folders. They
come from run P, with both analog blocks extracted, and the wake-up curve
also has the sequencer by d_cosim.

The loop gain and phase at 1.15 V input at the five corners are shown below
for the full range with 50 pF in parallel with 20 kOhm. The legend gives each
corner's unity-gain frequency and phase margin at that input level.

.. figure:: plot_loop_gain.png

   Loop gain and phase at 1.15 V input, full range (run P).

The same curves for the light range with 10 pF in parallel with 100 kOhm
are shown below. The lighter load moves the output pole up, so the phase
stays within a few degrees of -90 deg up to about 10 MHz.

.. figure:: plot_loop_gain_light.png

   Loop gain and phase at 1.15 V input, light range (run P).

The step response at tt in the full range is shown below for the rising and
the falling step. The lower panels give the output's distance from its final
value against the 1 mV band, and the red line marks the printed settling
time.

.. figure:: plot_step.png

   Step response, 1.0 V to 1.3 V and back, at tt, full range (run P).

The step response at tt in the light range is shown below. It settles in
72 ns rising and 83 ns falling.

.. figure:: plot_step_light.png

   Step response, 1.0 V to 1.3 V and back, at tt, light range (run P).

The wake-up at tt with 1.3 V input in the full range is shown below, with en,
pre and ready. The output starts to slew once DRIVE enables the output
stage, settles within 1 mV at 0.831 us, and ready rises 740 ns later.

.. figure:: plot_wake.png

   Wake-up at tt and 1.3 V input (run P).

The input-referred noise spectrum at tt and 1.15 V input comes from .noise.
It falls with the flicker noise to its lowest value, 10.7 nV/rtHz near
3.5 MHz, and rises again toward the unity-gain frequency.

.. figure:: plot_noise.png

   Input-referred noise at tt, from .noise (run P).

The offset at 1.15 V input at ss_cold is shown below: 100,000 samples of
the model's mismatch population (seed 1, as the offset record) beside the 40
transistor samples of the mismatch row. The model's sigma is 0.95 mV and the
transistors' 0.81 mV. With 40 samples, the 95 % interval of the transistors'
sigma is 0.67 to 1.05 mV, which holds the model's figure.

.. figure:: plot_offset.png

   Offset at ss_cold and 1.15 V input, model and transistor samples
   (run P).

5. Operating sequence
=====================

The sequencer counts the rising edges of the gated 62.5 ns clock after en
rises. The clock gate (sky130_fd_sc_hd__dlclkp_1) passes the first clock
rise after en, so the first gated edge comes 0 to 62.5 ns after en. It
closes once the phase reaches READY, so the 26th gated edge is the last one
and the clock stops beside the output that the chip samples. The
phase lengths are parameters of tobra_seq (BIAS_CYCLES, DRIVE_CYCLES and
COUPLE_CYCLES). The table gives the controls asserted in each phase, its
length in cycles, the gated edge that ends it and the time from en to that
edge.

=========== ====================== ====== ==== ==================
Phase       Asserted               Cycles Edge Ends after en (us)
=========== ====================== ====== ==== ==================
Synchronise pre, light taken       2      2    0.0625 to 0.125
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

The range is taken from light on the synchronising edges. The range latch
samples light on every gated edge while the sequencer has not yet started
BIAS, so the value at the second gated edge, 0.0625 to 0.125 us after en,
holds until en falls. out_en rises six cycles later, and both parts of the
output stage are off until then, so a late or metastable sample is harmless.
A change of light while en is high takes effect at the next wake-up and
never within a transient. light_en, the latched bit gated by the raw en,
reaches tobra_amp through its own kit buffer. Each of the five controls
leaves tobra_seq through a kit buf_2 that the RTL instances and the flow
keeps as it is. In the light range the range
gate holds rest_n high, which keeps the rest's header off and pulls the
rest's M6 gates to VSS, and opens the gate switch between them and G. light
has the same input delay bound as en in the sequencer's constraints
(flow/tobra_seq.sdc).

en low clears every register asynchronously, and each analog control is
also gated by the raw en, so bias_en, out_en, light_en and ready fall and
pre rises without a clock edge. A new rise of en opens the clock gate,
restarts the sequence from Synchronise and takes light again. The toggle testbench pulses en low for 20 ns at five clock
phases (-1, +1, +16, +31 and +47 ns from a clock rise), one in each phase of
the sequence, and high for 20 ns at the same clock phases in power-down. It
counts every sequencer output held between 10 % and 90 % of VDD for more
than 5 ns, light_en among them. No output was undefined at any corner in
run A, and every wake-up after a toggle met the wake-up and ready rows
(Section 3.3).

6. Power-down and power-up
==========================

With en low the macro is in power-down. The table gives the state of the
internal nodes.

================ ==========================================================
Node             State with en low
================ ==========================================================
bias_en, out_en  low
light_en         low, and the range latch cleared
pre              high, so the precharge switch ties G to vbff
vbn, vbff        clamped to VSS, so no bias current flows
A, mirror        clamped to VDD, so M3, M4 and M5 are off
Header           both parts off, in series with M5
G                pulled to VSS by its pull-down and held through the
                 precharge switch, so M6 is off
Rest's M6 gates  held at VSS by their pull-down, with the gate switch
                 open
vout             high impedance, held by the external load
ready            low
clk              gated off at the clock gate
================ ==========================================================

When en falls, one inverter on out_en turns the light header off and pulls G
down, and the range gate turns the rest's header off from the same out_en
edge, so M5 and M6 stop within about 1 ns of each other. The output then
decays through the load from its last level, with a time constant of 1.15 to
1.18 us with the 50 pF and 20 kOhm load and 1.73 to 1.90 us with 10 pF and
100 kOhm. The clamp on node A puts a step of 66 to 88 mV on top of that decay
in the first 200 ns with 50 pF (Section 3.3), and 177 to 290 mV with 10 pF,
because node A rises to VDD and its charge reaches the output through Rz and
Cc.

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
(flow/config.mk, make flow), with its five control buffers inside it. The
whole macro is drawn from these three blocks (Section 10).

========== ========== =========== =========== ===========
Block      Width (um) Height (um) Area (um^2) Wiring (fF)
========== ========== =========== =========== ===========
tobra_amp  108.3      283.5       30,719      1,884
tobra_bias 72.7       134.9       9,807       520
========== ========== =========== =========== ===========

The ports of each block are labelled on vertical met3 trunks along its left
edge, as listed below with the origin at the block's lower left corner. The
bias block also labels its inner nets pg and kick, so that the testbenches'
.nodeset and probes reach them under a layout fault.

========== ======== ===== ============ ==============
Block      Port     Layer x (um)       y (um)
========== ======== ===== ============ ==============
tobra_amp  out      met3  1.0 to 3.0   126.0 to 282.5
tobra_amp  vdd      met3  5.4 to 7.4   85.4 to 129.9
tobra_amp  vss      met3  8.2 to 10.2  1.6 to 189.2
tobra_amp  inp      met3  11.0 to 11.8 47.5 to 81.2
tobra_amp  inn      met3  12.6 to 13.4 48.5 to 80.2
tobra_amp  vbn      met3  14.2 to 15.0 42.4 to 43.4
tobra_amp  vbff     met3  15.8 to 16.6 4.5 to 186.2
tobra_amp  out_en   met3  17.4 to 18.2 15.2 to 119.5
tobra_amp  pre      met3  19.0 to 19.8 14.4 to 15.4
tobra_amp  light_en met3  22.2 to 23.0 16.8 to 120.3
tobra_amp  trim6    met3  3.8 to 4.6   99.1 to 100.6
tobra_amp  trim5    met3  11.0 to 11.8 99.9 to 101.4
tobra_amp  trim4    met3  12.6 to 13.4 100.6 to 102.1
tobra_amp  trim3    met3  14.2 to 15.0 101.4 to 102.9
tobra_amp  trim2    met3  19.0 to 19.8 102.1 to 103.6
tobra_amp  trim1    met3  28.6 to 29.4 102.9 to 104.4
tobra_amp  trim0    met3  31.8 to 32.6 103.6 to 105.1
tobra_bias vdd      met3  1.0 to 3.0   48.4 to 122.0
tobra_bias vss      met3  3.8 to 5.8   1.6 to 102.3
tobra_bias bias_en  met3  6.6 to 7.4   77.2 to 96.4
tobra_bias pre      met3  8.2 to 9.0   78.0 to 116.9
tobra_bias vbff     met3  17.8 to 18.6 51.4 to 123.0
tobra_bias vbn      met3  19.4 to 20.2 3.6 to 94.8
tobra_bias pg       met3  21.0 to 21.8 4.5 to 86.1
tobra_bias kick     met3  22.6 to 23.4 68.8 to 94.0
========== ======== ===== ============ ==============

In the core the out trunk continues upwards in met3 into the bottom plates
of the Cc array. From the bottom, the blocks are the precharge switch, the
G pull-down and the NMOS of both inverters and of the range gate, the six
tail units, the input pair in two rows (ABBA over BAAB, with a dummy at each
end), the interdigitated mirror, the clamps with the PMOS of both inverters
and of the range gate, the two headers beside M5 with the light segments
side by side in the middle, M6 with its light segment first and then the
gate switch and the rest's pull-down, and the Rb and Rz strips with Cf to
their right. The seven Cc units are placed at the top. The trim's unit row,
its steering switches and inverters are placed beside the pair, the mirror
and the clamps, in the white space to their right. The inner nets of the
range gate and the segments (gr, rest_n, hsrcl and hsrcr) are not labelled.
With the trim the core keeps its outline, and its wiring is 2.15 pF (run B).
Each block has its own tap ring. The pictures below are made by
make picture from the GDS files.

.. figure:: tobra_amp_layout.png

   Layout of tobra_amp.

Extraction adds 1.88 pF of wiring capacitance to the core (run A), against
1.65 pF before the output stage was split, the largest part of it between
out and the Rz-Cc node (design notes, Section 5.6).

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

signoff run judges four configurations in CI, the whole macro's
signoff/tobra_macro.toml among them since run D. signoff/tobra_amp.toml and
signoff/tobra_bias.toml hold each drawn block to Magic and KLayout DRC,
netgen LVS and its extraction, and to one row of its own at the five corners
(the phase margin of the core, design review DR-13, and the start-up of the
reference). signoff/tobra_drive.toml holds every row of Section 3 at its
corners with both blocks extracted, with the model benches, the sequencer
bench and the flow bench, and plants four faults (Section 8.3). In run A
all three configurations ended SIGNOFF PASS. signoff/tobra_drive.toml met
its 36 gating rows, the specification's, the project's own
mismatch_bandwidth and model_noise, and the 13 gating rows of the load range,
and caught its four faults, in 8 min 49 s. Of its five stretch rows, the
DC gain row is printed as missed (60.52 dB at ss_hot against 66 dB) and
gates nothing. It stands in signoff/pending as out of reach after three
recorded attempts (design notes, 1.11). The noise row and the wrong range's
three goals are met. The model's 45 unit tests (make model-test) passed in run A, with
one listed miss run as an expected failure (design notes, 8.5). In run B, with the offset trim,
signoff/tobra_drive.toml met its 42 gating rows, the six of the trim among them, and caught
its five faults, trim_bits_swapped among them, and signoff/tobra_amp.toml
ended SIGNOFF PASS; the two runs took 16 min 23 s. With the trim's tests the
model has 69 unit tests, one of them the listed expected failure. In run D,
with the whole macro drawn, all four configurations ended SIGNOFF PASS.
signoff/tobra_drive.toml passed its 44 spec items, among them the project's
rows mismatch_phase_margin (56.745 deg at worst, ff_hot) and
sequencer_clock_stopped (no gated-clock edge in READY), and caught its six
faults, clock_in_ready among them, in 10 min 31 s. signoff/tobra_macro.toml
passed DRC in both decks, LVS, the extraction (3,572 fF of wiring), the LEF
check and its three rows, the wake-up on the extracted macro, the antenna
count and the outline, and caught its fault feedback_to_inp, in 4 min 35 s
(Section 10.5). make model-test at the same commit ran 74 unit tests, the antenna
bench's five cases among them, with the one listed expected failure.

The three drawn configurations also hold each GDS to the kit's implant
enclosure rules nsd.5a and psd.5a, which the kit's KLayout deck lacks:
nsdm (psdm) must reach 0.125 um beyond each edge of n-type (p-type)
diffusion and tap, but on an edge that butts the other type. The project's
check, bench/implant.py, tests this on the flattened top cell, counts
diffusion or tap under neither implant as well, and fails unless the layout
holds as many gates as the extracted circuit holds transistors. It runs as
the row implant_enclosure (at most 0) of signoff/tobra_amp.toml,
signoff/tobra_bias.toml and signoff/tobra_macro.toml. In run F each of the
three counts 0 violations, on 247 gates in the core, 71 in the reference
and 958 in the macro, and the core's configuration catches its second
fault, ring_implant_flush (Section 8.3). make model-test at commit 2efde2a
ran 82 unit tests, the implant check's eight among them, with the one
listed expected failure.

8.2 Crossings
-------------

The shortest benches of each block were run once outside CI at nine
crossings of process, supply, temperature and passives (design notes,
Sections 4.8, 4.9, 4.11 and 4.12). Every binding row held at every crossing.
The table gives the worst figure at any crossing, on the schematic of both
blocks (make crossings at commit 21743bd, before the reference was matched),
on the extracted core with the bias as a schematic (make crossings-drawn at
commit 635524e), with both blocks extracted before the output stage was
split (make crossings-drawn at commit 24d9f1d), and on the design of run A
(make crossings-drawn at commit 7886f17, run X). Run X covers the full range
with 50 pF and 20 kOhm alone.

======================= ======== ========= ========= ========= ========= ================
Figure                  Limit    Schematic Core      Both      Run X     Worst crossing,
                                           drawn     drawn               run X
======================= ======== ========= ========= ========= ========= ================
Phase margin (deg)      >= 50    65.3      65.9      60.7      57.6      fs_hot_low
UGB (MHz)               >= 10    16.1      15.6      18.7      12.2      ff_hot_1v62_high
Settling (ns)           <= 300   176       184.4     187.4     122.0     ff_cold_high
DC gain at 1.3 V (dB)   >= 66    51.76     51.83     51.72     51.72     fs_hot_low
Wake-up (us)            <= 2     1.217     not run   1.213     1.213     ss_hot_low
Ready margin (ns)       >= 0     353       not run   357.6     358.4     ss_hot_low
Output current (uA)     <= 1     0.024     not run   0.0066    0.0063    ff_cold_high
Bias start-up (ns)      <= 1000  238       not run   333.2     333.2     ff_hot_1v62_high
Power-down glitch (mV)           not run   not run   97.2      89.2      sf_cold
======================= ======== ========= ========= ========= ========= ================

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
     - fails at all five corners in run A, 3.52 to 6.06 MHz against the
       10 MHz limit
   * - ready_early
     - ready decoded in rtl/tobra_seq.sv from the upper phase bit alone,
       which COUPLE sets too, so ready rises six cycles early
     - sequencer_bench
     - fails in run A with 3563 failed checks of 14162 (design notes, 3.8)
   * - trim_bits_swapped
     - the stacks of trim bits 1 and 0 swapped in the layout script, built
       by make -B gds, so bit 0 steers two LSB and bit 1 one
     - trim_step_min
     - fails at all five corners in run B, -0.112 to -0.097 mV against the
       limit above zero
   * - light_header_on_rest
     - the gates of the light segment's header drawn on rest_n instead of
       en_n in the layout script, built by make -B gds, so in the light
       range both headers are off and M5 is cut off from vdd
     - light_bandwidth
     - fails at all five corners in run A: the output falls to VSS and the
       loop gain never crosses 0 dB
   * - clock_in_ready
     - the clock gate opened on en alone in rtl/tobra_seq.sv, as before
       the repair of DR-27, so the clock runs all through READY
     - sequencer_clock_stopped
     - fails in run D with 552 (328 in the random run and 224 in the reset
       run) gated-clock edges in READY
   * - feedback_to_inp
     - the feedback link of layout/tobra_drive.py drawn to the core's inp
       trunk instead of inn, built by make -W layout/tobra_drive.py
       macro-gds
     - lvs of tobra_drive in signoff/tobra_macro.toml
     - fails LVS in run D, with vin and vout shorted
   * - ring_implant_flush
     - the implant of each tap ring's top side ended on the ring's inner
       edge in layout/primitives.py, built by make -B gds
     - implant_enclosure of tobra_amp
     - fails in run F with 11 violations (4 of nsd.5a, 7 of psd.5a)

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
     - mean 74.39 ns, 95 % of steps within 109.37 ns, worst 122.89 ns
       (1.2959 V to 1.0007 V); no step over the 300 ns of the settling
       rows, and every step settled
     - make record-settling at commit 7886f17 (model records, Section 1)
   * - Trimmed offset over 100,000 mismatch samples at each corner, the
       code found at 27 C and 1.8 V, against the 40 transistor samples of
       the trim search
     - residual within 0.053 mV at the trim conditions and 0.595 mV at worst
       at the corner (ff_hot); mean and sigma within 0.011 mV of the
       transistors' at every corner
     - make record-trim at commit 7d7acc7 (model records, Section 3)
   * - Offset over 100,000 mismatch samples at ss_cold and 1.15 V input,
       against the 40 transistor samples of the mismatch row
     - model sigma 0.9519 mV against 0.8142 mV for the transistors, whose
       95 % interval is 0.6669 to 1.0454 mV; largest model offset 4.216 mV,
       no sample beyond 10 mV
     - make record-offset at commit 7886f17 (model records, Section 2)

9. Offset trim
==============

9.1 Circuit and coding
----------------------

A seven-bit current-steering DAC in tobra_amp trims the input offset. Its
unit is an NMOS of w=0.42 um and l=17.5 um on vbff, the gate of the M6 unit,
and carries about 130 nA (four LSB) at tt. Bits 6 to 2 hold 16, 8, 4, 2 and 1
units, interleaved about the middle of one row, and bits 1 and 0 are stacks
of two and four strips in series. Every unit current always flows. A set bit
steers its current from the mirror node to node A through an NMOS switch,
and a clear bit steers it to the mirror node, so the correction is
(2 code - 127) LSB and the load on the first stage does not move with the
code. The table gives the coding.

=============== ============================================================
Item            Value
=============== ============================================================
Pins            trim6 .. trim0 (trim[6:0]), static, VDD logic level
Coding          offset binary, code = sum of 2^k trimk
Sign            vout - vin rises with the code
Mid code        64; codes 63 and 64 lie half a step either side of the
                untrimmed offset, so a die with no offset takes one of them
Supply cost     4.3 uA at tt (0.6988 against 0.6946 mA, runs B and A)
Power-down      vbff is clamped to VSS, so no unit conducts at any code
=============== ============================================================

9.2 Range and step
------------------

The sweep testbench (bench/trim_sweep.sp) runs all 128 codes at the nominal
devices at 1.15 V input, in one run at each corner. The range is taken from
the mid code to each end code. The figures of run B (signoff run
signoff/tobra_drive.toml at commit cb3667e) are listed below.

========================= ======= ======= ======= ======= ======= ======= ====
Figure                    Limit   tt      ss_cold ss_hot  ff_cold ff_hot  Unit
========================= ======= ======= ======= ======= ======= ======= ====
Range below the mid code  >= 4    6.362   6.218   6.212   6.727   7.228   mV
Range above the mid code  >= 4    6.262   6.124   6.116   6.622   7.108   mV
Largest step              <= 0.15 0.1001  0.1003  0.0987  0.1061  0.1219  mV
Smallest step             > 0     0.0960  0.0892  0.0923  0.1005  0.1091  mV
========================= ======= ======= ======= ======= ======= ======= ====

The smallest step is positive at every corner, so the trim is monotonic over
all 128 codes. The unit on vbff gains on the short vbff device as the
temperature falls while the pair's I/gm1 rises, so the step stays within
0.089 to 0.122 mV over the corners. The offset against the code at tt is
shown below (run T).

.. figure:: plot_trim_sweep.png

   Offset at 1.15 V input against the trim code, and the step between
   adjacent codes, at tt with the nominal devices (run T).

9.3 Trim procedure
------------------

A test program trims each die once, at 27 C and 1.8 V, with the macro in the
full range, en high after ready, and 1.15 V on vin. It finds the code by
successive approximation, MSB first, from the sign of vout - vin, then
measures the two codes that bracket zero and keeps the nearer. The code is
written to the chip's trim register and holds at every supply and
temperature. The trim search bench (bench/trim_search.py) runs exactly this
in one ngspice run for each mismatch sample, then sets the corner's supply
and temperature and measures the trimmed offset again with the same draw.

The trim holds for the range in which it was found. The nominal offset at
the mid code is 0.14 to 0.31 mV higher in the light range than in the full
range (trim sweeps at tt, ss_cold and ff_hot at commit e9edcdb), so a die
trimmed in the full range and run in the light range carries that shift as
well. No search was run in the light range, and no row judges it.

9.4 Residual over supply and temperature
----------------------------------------

The table gives the trimmed offset of 40 mismatch samples at each corner's
process, at the trim conditions and at the corner's own supply and
temperature, from run B. Their codes run from 35 to 84.

========== ============= ========================= ==========================
Corner     Codes         Residual at 27 C, 1.8 V   Residual at the corner
                         (mV, limit +-0.1)         (mV, limit +-1)
========== ============= ========================= ==========================
tt         38 to 80      -0.047 to 0.049           -0.047 to 0.049
ss_cold    35 to 84      -0.045 to 0.058           -0.217 to -0.009
ss_hot     35 to 84      -0.045 to 0.058           -0.087 to 0.189
ff_cold    40 to 76      -0.058 to 0.051           -0.176 to 0.068
ff_hot     40 to 76      -0.058 to 0.051           0.015 to 0.463
========== ============= ========================= ==========================

At tt the corner's conditions are the trim conditions, so both columns are
equal. The largest residual at a corner is 0.46 mV, at ff_hot, where the
systematic offset and the step both move with the temperature. The model's
record over 100,000 samples (model records, Section 3, made at commit
7d7acc7 on the same design) gives 0.595 mV at worst, at ff_hot, and its mean
and sigma at each corner are within 0.011 mV of the transistor samples'. It
is shown beside the transistor samples below.

.. figure:: plot_trim_residual.png

   Trimmed offset at each corner's supply and temperature, model and
   transistor samples (run T).

9.5 Cost and checks
-------------------

The trim adds 4.3 uA of supply current at tt and 0.17 nV/rtHz of input
noise at 1 MHz at the mid code (11.348 against 11.178 nV/rtHz, runs B and
A), within the budgets of 10 uA and 0.5 nV/rtHz. It adds 0.27 pF of wiring
to the core (2.15 against 1.88 pF) in the same outline. The loop testbench
at codes 0 and 127 at ss_hot and ff_hot, run once outside CI at commit
cb3667e (signoff sim signoff/tobra_drive.toml loop --corner C --at trim=N),
gave at least 57.79 deg of phase margin and 12.36 MHz of unity-gain
bandwidth with 50 pF and 20 kOhm, and 67.95 deg in the light range, so no
binding row moves at the end codes. At those codes the wake-up rose to 1.22
to 1.24 us at every corner (wake testbench with --at trim=N at commit
eb5ae8e), because the units pass the spike on vbff at the fall of pre to the
first stage (design notes, 9.7). At the mid code it is 0.818 to 1.209 us in
run E, where the fast corners already end just after the pre edge (Section
3.3). The wake-up rows still hold. The DC gain stretch goal, already
missed at the slow corners, is now also missed at ff_hot (65.86 dB at the
mid code, run B), because the steering switches load node A. The planted
fault trim_bits_swapped swaps the stacks of bits 1 and 0 in the layout
script, built by make -B gds, and fails trim_step_min at all five corners
(-0.112 to -0.097 mV in run B).

10. Whole macro
===============

10.1 Outline and floorplan
--------------------------

The macro is one hard macro, drawn by layout/tobra_drive.py with klayout.db
from the GDS of tobra_amp and tobra_bias and the flow's final GDS of
tobra_seq, placed as cells. The script draws only the wires that join them,
the supply straps, a substrate tap ring round the sequencer and the pins.
The outline is 196.34 um by 283.54 um (55,670 um2, against a budget of
0.06 mm2), and no shape lies above met4. The picture is made by make picture
from the GDS.

.. figure:: tobra_drive_layout.png

   Layout of the whole macro, tobra_drive.

The core is placed at the right as one column. The bias is mirrored so that
its trunks face the core's, and sits beside the core's bottom, so vbn runs
35 um to the tail. The sequencer sits above the bias, beside the core's
middle band (headers, M5 and M6), inside its own tap ring. Between them a
channel of 15 met3 lanes carries the digital nets, each joined to its block
by a short met4 link. The table gives the placement, with the origin at the
macro's lower left corner.

============= =============================== ================ ================
Part          Orientation                     x (um)           y (um)
============= =============================== ================ ================
tobra_amp     as drawn                        88.0 to 196.34   0 to 283.54
tobra_bias    mirrored, trunks to the core    0.31 to 73.0     0 to 134.91
tobra_seq     as routed, pins to the channel  11.5 to 71.5     146 to 206
Tap ring      p+ on vss, 0.5 um wide          10.0 to 73.0     144.5 to 207.5
Channel       15 met3 lanes, 0.8 um pitch     75.2 to 86.4     0 to 283.54
============= =============================== ================ ================

The sequencer's die lies 36.5 um from the nearest Cc unit and 57.4 um or
more from the pair, the mirror, Rb, Rz and Cf. No digital wire enters the
core beyond its trunks, so none crosses the pair, the mirror or the
compensation network. The core's white space to the right of the pair and
the mirror is kept as the reserve.

10.2 Pins
---------

Every pin is on the macro's edge, on metal, and labelled in the top cell.
The table gives each pin's layer, side and position.

========= ====== ============ ======================== ===================
Pin       Layer  Side         Position (um)            Size (um)
========= ====== ============ ======================== ===================
vdd       met4   left, top,   x 0 to 4, full height    4.0 wide
                 bottom
vss       met4   top, bottom  x 5 to 9, full height    4.0 wide
vin       met3   left         y 45.9 to 46.9           1.0 high
vout      met3   left         y 136.0 to 142.0         6.0 high
clk       met3   top          x 15.6 to 16.4           0.8 wide, 1.0 deep
en        met3   top          x 19.6 to 20.4           0.8 wide, 1.0 deep
light     met3   top          x 23.6 to 24.4           0.8 wide, 1.0 deep
ready     met3   top          x 27.6 to 28.4           0.8 wide, 1.0 deep
trim6     met3   top          x 31.6 to 32.4           0.8 wide, 1.0 deep
trim5     met3   top          x 35.6 to 36.4           0.8 wide, 1.0 deep
trim4     met3   top          x 39.6 to 40.4           0.8 wide, 1.0 deep
trim3     met3   top          x 43.6 to 44.4           0.8 wide, 1.0 deep
trim2     met3   top          x 47.6 to 48.4           0.8 wide, 1.0 deep
trim1     met3   top          x 51.6 to 52.4           0.8 wide, 1.0 deep
trim0     met3   top          x 55.6 to 56.4           0.8 wide, 1.0 deep
========= ====== ============ ======================== ===================

vin enters beside the pair and crosses the bias through the gap between its
reference array and its mirror row. vout leaves beside M5 and M6 on a 6 um
wide wire. The inner nets pre, vbff, vbn, bias_en, out_en and light_en are
labelled in the top cell, so that testbenches reach them by name.

10.3 Supplies
-------------

vdd and vss are met4 straps along the left edge, which a chip's grid reaches
from above. The MIM arrays cover met4 over the core's upper part, so no
strap crosses the core. vss feeds the bias's and the core's trunks at
y = 2 to 5 um, and vdd at y = 119.5 to 122 um. The sequencer's grid is met1
rails and four met4 stripes, joined to the straps by bars of its own below
and above its die, so its current does not flow through the amplifier's
trunks. A chip may route met5 over the bias and the sequencer. The LEF
blocks met5 over the core, where the MIM top plates of Cf and Cc are
high-impedance nodes.

10.4 Views
----------

A chip takes the macro as the views below. Each is built by the make target
given.

=================== =================================== ==========================
View                File and target                     Use in a chip's flow
=================== =================================== ==========================
GDS                 build/gds/tobra_drive.gds,          merged at the macro's
                    make macro-gds                      placement
LEF abstract        build/lef/tobra_drive.lef,          floorplan and routing:
                    make lef (Magic)                    CLASS BLOCK, 15 pins with
                                                        direction and use, every
                                                        other shape under OBS
Black-box Verilog   netlist/tobra_drive.v               the chip's netlist and
                                                        synthesis
Extracted netlist   build/extracted/tobra_drive.spice,  chip-level simulation,
                    make extracted                      flat, capacitance only
Model               model/tobra_model.py                system-level settling,
                                                        noise, offset and trim
Datasheet           doc/datasheet.rst                   the integrator's
                                                        reference
=================== =================================== ==========================

10.5 Wake-up of the extracted macro
-----------------------------------

signoff/tobra_macro.toml judges the macro as one cell. It runs Magic's and
KLayout's DRC, LVS against netlist/tobra_drive.spice with the routed
sequencer's netlist, the LEF check, the antenna check, the implant
enclosure check (Section 8.1) and one row on the whole: the wake-up at
1.3 V input with 50 pF and 20 kOhm, on the extracted macro with the
sequencer as extracted kit cells, and en and clk from sources
(bench/macro_wake.sp). The deck tightens ngspice's truncation
tolerance as the supply testbench does, and voids its figure unless ready
rises on the 26th clock edge after en and after the output has settled. The
table gives the figures of run D.

============================= ====== ======= ====== ======= ====== ====== =====
Figure                        tt     ss_cold ss_hot ff_cold ff_hot Limit  Unit
============================= ====== ======= ====== ======= ====== ====== =====
Wake-up, en to vout in 1 mV   0.819  1.104   0.831  1.207   1.208  <= 2   us
Ready after settling          752.4  468.3   740.8  363.7   363.0         ns
Ready after the 26th edge     1.30   2.37    2.11   0.84    0.92          ns
============================= ====== ======= ====== ======= ====== ====== =====

At tt, ss_cold, ss_hot and ff_cold the wake-up on the extracted macro is
within 2.1 ns of the 1.3 V figure of the wake testbench of
signoff/tobra_drive.toml in run D, where the top's wiring comes from the
wire-load file and the sequencer runs by d_cosim. At ff_hot the kick of the
pre edge on the output lies close to the 1 mV band: 0.998 mV in that
testbench, whose output is then settled from 0.711 us, and above 1 mV on
the extracted macro, whose output settles after the kick at 1.208 us. Both
are within the limit, and the wake row of Section 3.3 reads 1.209 us at
ff_hot from its 1.0 V step. Magic's antenna check finds no violation in the
macro, nor does the implant enclosure check in run F, and the outline row
reads 55,670 um2.
