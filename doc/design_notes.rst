..
   --------------------------------------------------------------------------
   design_notes.rst    design failures, their causes and fixes
   --------------------------------------------------------------------------

=========================
tobra-drive design notes
=========================

Each note records one failure met while the design was built, with its cause
and its fix. Sections 1 to 3 cover the blocks, Section 4 the runs made outside
CI, Section 5 the layout of the amplifier core, Section 6 the model of the
buffer, Section 7 the layout of the bias reference, Section 8 the load
range, Section 9 the offset trim and Section 10 the whole macro drawn as
one block. Figures of the first
cut, which was judged on its schematic, come from the sign-off run of commit
d869e95 (make test), figures of the drawn core from the run of commit a844c40
(bash .ci/run on a clean clone), figures with both analog blocks drawn from
the run of commit 24d9f1d (bash .ci/run on a clean clone), and figures of an
intermediate design from signoff sim runs of that design at the corner named.
Runs outside CI are given with the command that made them, run from the
project's root unless a scratch deck is named.

1. Amplifier (tobra_amp)
========================

1.1 Regular-Vt PMOS left the input pair no headroom
---------------------------------------------------
With a regular-Vt mirror and M5, node A sat at 0.67 V at tt, which left M1
0.115 V of drain-source voltage at 1.15 V input. At ss_cold A would have
fallen to about 0.37 V, below the tail node at 1.3 V input. The regular
pfet_01v8 needs about 1.13 V of source-gate voltage at 0.6 mA in M5 (tt), far
more than the headroom figures of the plan assumed. The mirror and M5 were
changed to pfet_01v8_lvt, which needs 0.59 V at tt and 0.77 V at ss_cold.
At ss_cold and 1.3 V input M2 now has 0.234 V against 0.046 V needed, and M5
has 0.314 V against 0.132 V.

1.2 The low-Vt M5 leaks in power-down
-------------------------------------
The low-Vt M5 alone leaks 3.2 uA at ff_hot at its final size, and 21 uA at
320/0.5, against the 0.5 uA that the power-down budget gives it. A regular-Vt
header (pfet_01v8 w=500 l=0.25) was added at M5's source, driven from an
inverter on out_en inside the block. The stack leaks 1.3 nA at ff_hot, and the
header drops 6 mV at tt and 8 mV at ss_cold.

1.3 A longer mirror cost phase margin
-------------------------------------
A 56/2 mirror put the mirror pole near 30 MHz and phase margin fell to 52.8 deg
at ff_hot. The mirror went back to 42/1.5.

1.4 Rz of 2 kOhm cost phase margin
----------------------------------
Rz at 2 kOhm raised the unity-gain frequency and phase margin fell to 47.5 deg
at ff_hot. Rz was set to about 1.6 kOhm.

1.5 A longer M5 for the DC gain cost phase margin
-------------------------------------------------
M5 went from l=1.0 to l=1.2 to reach the 66 dB stretch gain, which cost about
7 deg of phase margin. Cc was raised from 6 to 7 pF, which slowed settling at
the slow corners to about 158 ns, still well inside 300 ns.

1.6 A save line emptied the noise results
-----------------------------------------
A save statement in the noise testbench removed the noise vectors that .noise
writes, so the figures came out empty. The noise testbench has no save line.

1.7 Step figures were printed twice
-----------------------------------
The step testbench printed each settling figure from meas and again from echo
under the same name. The meas results got names of their own.

1.8 The input noise missed the stretch goal
-------------------------------------------
With the merged bias block the input noise at tt read 12.04 nV/rtHz against
the 12 nV/rtHz stretch goal, most of it the pair's thermal noise. The tail was
raised from five to six vbn units (60 uA). Phase margin at ff_hot then fell
from 63.7 to 56.0 deg, so Cc was raised from 7 to 8.5 pF (65 by 65 um), which
brought it back to 62.6 deg. The noise is now 11.28 nV/rtHz.

1.9 The precharge switch was too weak at ss_cold
------------------------------------------------
With the w=1 precharge switch, G was still 60 mV short of vbff 300 ns into
BIAS at ss_cold and 15 mV short when pre opened, even with twelve DRIVE
cycles, and the output then drifted 0.3 mV over several microseconds. vbff
sits near 0.79 V there, so the switch has under 0.9 V of gate drive. The
switch was widened to w=4, and the error at the pre edge fell to 1.8 mV at
ss_cold.

1.10 The noise testbench missed the sixth tail unit
---------------------------------------------------
The noise testbench names each device whose share it prints, and its tail sum
still listed five units after the tail grew to six, so the sixth unit's share
went into vn_rest_nv. The sum now lists all six. The total is unchanged.

1.11 The DC gain at 1.3 V input is out of reach by the header and M5's width
----------------------------------------------------------------------------
Once the loop testbench took the worst of 1.0, 1.15 and 1.3 V input, the DC
gain read 60.47 dB at ss_hot and 65.90 dB at ss_cold, both at 1.3 V, against
the 66 dB stretch goal. At ss_hot and 1.3 V input the header drops 8 mV and
leaves M5 0.312 V of source-drain voltage against 0.221 V of saturation
voltage. gds5 is then 269 uS against 94 uS at 1.15 V input, and the
second-stage gain falls from 27.2 to 13.9. Three changes were tried on
scratch copies of the amplifier's schematic, and the committed schematic was
left as it is. Each was run from
the root of its copy with signoff sim signoff/tobra_drive.toml loop --corner C
for C in ss_hot, ff_hot and ss_cold. The design as committed was run the same
way from the project's root at commit 688bddc. The table gives the worst of
the three input levels.

======= =================== ======= ======= ====== =======
Attempt Change              Corner  gain_db pm_deg ugb_mhz
======= =================== ======= ======= ====== =======
none    as committed        ss_hot  60.47   76.12  17.62
none    as committed        ff_hot  66.26   61.40  22.08
none    as committed        ss_cold 65.90   81.95  18.08
1       M5 w=1152 nf=48     ss_hot  63.06   66.97  17.96
1       M5 w=1152 nf=48     ff_hot  64.46   55.66  21.43
1       M5 w=1152 nf=48     ss_cold 67.26   72.87  19.11
2       M5 w=1536 nf=64     ss_hot  64.28   61.65  17.58
2       M5 w=1536 nf=64     ff_hot  62.67   52.48  20.52
2       M5 w=1536 nf=64     ss_cold 67.91   67.17  19.16
3       header w=1000 nf=40 ss_hot  60.86   74.95  17.97
3       header w=1000 nf=40 ff_hot  66.26   60.88  22.26
3       header w=1000 nf=40 ss_cold 66.20   80.71  18.56
======= =================== ======= ======= ====== =======

M5 kept l=1.2 and the header l=0.25, and the junction areas were scaled with
the widths. A wider M5 lowers its saturation voltage to 0.167 V at twice the
width, which lifts the gain at ss_hot, but it also lowers its gate-source
voltage. Node A then rises from 1.517 to 1.603 V at ff_hot, M4's output
conductance doubles and the first stage loses 4.6 dB, so the gain at ff_hot
falls below 66 dB and the phase margin there falls by 6 to 9 deg. Doubling
the header halves its drop to 4 mV, which is worth 0.4 dB at ss_hot and just
lifts ss_cold over 66 dB. No attempt meets 66 dB at every corner. The loss at
ss_hot is set by M5's current and the 0.32 V left above a 1.3 V output, not
by the header, so winning it back needs gain elsewhere (the first stage, for
example, whose longer mirror cost phase margin in note 1.3). The operating
points above come from a scratch operating-point deck of the amplifier and
tobra_bias, run with signoff sim --schematic in the same copies. Only the
loop testbench was run on the copies.

1.12 Rz raised for margin on the loop gain's flat stretch
---------------------------------------------------------
With the matched reference of note 2.6 and Rz at 1.6 kOhm, the lowest of the
40 mismatch samples still crossed unity gain at 12.86 MHz at ss_cold. Rz was
raised to 1.73 kOhm (l=6.3), which lifts the flat stretch of the loop gain
above the zero. On the extracted core (commit 70710c2) the phase margin at
ff_hot fell from 60.7 to 56.6 deg. In signoff run signoff/tobra_drive.toml
at commit 0e0f7d8, with the bias still a schematic, the lowest sample rose
to 14.63 MHz at ss_cold and 17.38 MHz at ss_hot.

1.13 The output jumped when en fell
-----------------------------------
When en fell, the precharge switch took G to VSS within a few nanoseconds,
while the header waited on its w=2 driver and M5 drove about 0.5 mA into the
load for some 10 ns. The wake testbench now prints pd_glitch_mv, the largest
departure of vout from the load's own decay in the 200 ns after en falls. The
decay starts from vout 5 ns before the edge, and its time constant is fitted
between 1 us and 3 us after the edge, because Cc's share of the load moves
with the capacitor corner. A plain largest move would read the decay
itself. pd_glitch_mv was 157 to 184 mV at commit a394fce.

The header's pull-up became w=20 l=0.15, which charges the header's gate
within 1 ns at ss_hot, and a new NMOS (xmgd, w=16 l=0.5) pulls G to VSS from
the same en_n edge. Both output devices then stop within about 1 ns of each
other, and the departure 20 ns after the edge fell from 111 mV to -0.1 mV at
ss_hot on a scratch deck. pd_glitch_mv still read 71 to 95 mV (commit
9678ee8). Node A rises from VDD - Vsg5 to VDD under the out_en clamp, which
moves zc through Rz, and Cc puts that charge on the output, about
Cc dA/(CL + Cc). A weaker A clamp let the input pair pull A down instead.

1.14 A switch in series with Rz was tried and taken out
-------------------------------------------------------
To keep the clamp's charge off the output, a transmission gate (xmzp,
pfet_01v8 w=60 l=0.18, gate on en_n, and xmzn, nfet_01v8_lvt w=60 l=0.15,
gate on out_en) was placed between A and Rz, on a new net za, with Rz cut to
1.49 kOhm so that Rz and the switch's 245 Ohm gave the former 1.73 kOhm at
tt. It opened at power-down, so zc kept Cc's charge and followed the output.
A PMOS alone is off at ss_cold, where A sits at 0.78 to 0.81 V, hence the
low-Vt NMOS. The table gives pd_glitch_mv of signoff sim
signoff/tobra_drive.toml wake at each corner without the switch (commit
8f49d6d) and with it (commit 6f3a717), an ideal switch on the schematic,
and two wider A clamps with the switch (scratch edits of the schematic).

=================== ===== ======= ====== ======= ======
pd_glitch_mv (mV)   tt    ss_cold ss_hot ff_cold ff_hot
=================== ===== ======= ====== ======= ======
Without the switch  89.3  94.8    80.5   87.2    71.0
With the switch     19.1  10.5    18.7   18.4    26.7
Ideal switch        15.3  10.0    18.1   15.1    25.1
A clamp w=8         9.8   6.4     11.0   9.0     18.1
A clamp w=16        7.5   19.6    8.5    6.1     12.7
=================== ===== ======= ====== ======= ======

Every row held at the five corners (bash .ci/run on a clean clone of commit
a90bf3b, SIGNOFF PASS on all three configurations). The crossings did not
hold. At fs_cold (1.62 V, -40 C) node A sits at 1.02 V, where the NMOS is
off (6 uS) and the PMOS alone gives 1.07 kOhm, so Rz and the switch came to
2.56 kOhm, and make crossings-drawn at commit a90bf3b gave 31.2 deg of phase
margin there, and 53.9 deg at ss_hot_low. A PMOS three times as wide, with
Rz at l=5.7, still gave 51.2 deg at fs_cold on the schematic (signoff sim
bench/crossings.toml loop --corner fs_cold on a scratch copy). Near 1 V at
the low supply neither half of a transmission gate has gate drive, and a
low-Vt PMOS would leak Cc's charge back onto the output within a
microsecond, so the switch was taken out.

The glitch that stays is the clamp's charge through Cc, 71 to 95 mV
(datasheet, Section 3.3). With the switch, the rest came from the output
stage: once the header opens, hsrc and A fall together, and M5 drains hsrc
into the load after M6 has stopped (0.96, 0.55 and 0.23 mA at 2.0, 2.5 and
3.0 ns after the edge at ff_hot). Both parts are left open against the goal
of about 10 mV, which gates nothing.

2. Bias reference (tobra_bias)
==============================

2.1 A false operating point at ss_cold
--------------------------------------
The first injector ran from the PMOS gate line into vbn. At 1.62 V both
thresholds nearly fill the supply, and the injector shorted the two nodes and
held both diodes at 53 nA with the injector still on. The injector now sinks
from the gate line to vss, and the PMOS devices were made wider.

2.2 PMOS mirror headroom at ss_cold
-----------------------------------
A w=8 l=2 PMOS needed 1.38 V of source-gate voltage at 10 uA at ss_cold. The
mirror unit became w=16 l=1. It is now w=32 l=2 in four fingers, at the same W/L, for
matching (note 2.6).

2.3 The boost leg starved at ss_cold
------------------------------------
An NMOS pass switch in the boost PMOS's drain had only 0.89 V of gate drive,
with body effect, so the boost gave 20 uA instead of 100 uA and vbff moved with
it. The boost PMOS is now switched at its gate and the NMOS units at their
drains, so no switch drop sits in either gate-source voltage.

2.4 Leakage into the PMOS gate line
-----------------------------------
The boost pass switch and pull-up at l=0.15 leaked about 35 nA into the gate
line at ff_hot with 1.62 V, which showed as injector current. Both are l=0.5.

2.5 The bias testbench voided itself under the fault
----------------------------------------------------
With meas crossings, a reference that never started left the measure without a
crossing, and the run was void instead of failing. The testbench now finds the
edge and the settling instant with vector operations, and takes the injector's
current as what the gate line loses beside xmn2, so the figure exists even when
the injector is removed. Since the bias block is drawn, its devices are
renamed by the extraction, so the injector now counts as off when v(kick)
ends below 100 mV, and the reference is read from a copy of the vbn unit on
the testbench's side (note 7.4).

2.6 The reference's PMOS legs set the bandwidth's spread over mismatch
----------------------------------------------------------------------
The 40 mismatch samples at ss_cold crossed unity gain from 9.98 to 25.6 MHz
at 1.0 V input (signoff sim signoff/tobra_drive.toml mismatch --corner
ss_cold --samples 40 at commit b403dab), one below the 10 MHz limit. The
crossing followed the reference current (correlation 0.95, with a sigma of
7.8 % in iref) roughly as its 2.6th power, because it lies on a stretch of
the loop gain that falls only about 8 dB a decade above the Rz-Cc zero.

Scratch decks with mismatch off moved the threshold of one device at a time
by 1 mV and ran the operating point and the loop testbench's AC analysis at
1.0 V input. Each result was scaled by the kit's threshold spread for that
device's area. At ss_cold this predicted 4.20 MHz of UGB sigma against
4.12 MHz measured on the schematic, and 7.3 % of iref sigma against 7.8 %.
The table gives each device's share of the UGB variance at commit b403dab.

============================================= =====
Device                                        Share
============================================= =====
PMOS legs of the reference, xmp2 and xmp1     62 %
vbn diode xmn1, through iref and the tail     31 %
vbff unit xmnf, which M6 repeats fifty times  3.8 %
K device xmn2                                 2.3 %
the six tail units together                   1.0 %
vbff leg xmp3, mirror M3 and M4, input pair   under 1 %
============================================= =====

The PMOS mirror unit became w=32 l=2 in four fingers (four times the area at
the same W/L, which keeps 1.23 V of source-gate voltage at ss_cold), the
vbn unit w=16 l=2 with the six tail units to match, and K went from 4 to 8
with Rs at 8.4 kOhm. The vbff reference became two fingers of M6's unit fed
by two PMOS units, so M6 is unchanged. Rz was then raised (note 1.12). The
spread after both changes is given in the datasheet, Section 3.2.

2.7 The larger units slowed the start-up
----------------------------------------
With the new units the gate lines carry four times the gate area. With the
injector still at w=0.42, the bias testbench on a scratch deck gave 339 ns
at ss_hot and 345 ns at ss_cold, and the reference overshot to 1.3 times its
end value after the injector released. The injector is now w=1, which gave
about 307 ns on the schematic. Lower PMOS W/L (24/3, 16/4, 32/4) cut the
spread a little more but slowed the start-up to 373 to 505 ns. An NMOS unit
at W/L 2 (8/4) pushed the reference into strong inversion, with 9.0 uA at
ss_cold and 14.0 uA at ss_hot, and was not used.

2.8 The boost PMOS out of ratio with the new unit
-------------------------------------------------
The boost PMOS kept w=160 l=1 against the new l=2 unit, gave 127 uA instead
of 100 uA and held vbff 17 mV high while boosted. At w=128 l=1 it gives
100 uA at tt and vbff stays within 4.8 mV of its unboosted level over the
corners. The l=1 length keeps pg light during start-up. Ten matched l=2
units would remove the offset but would add about 640 um^2 of gate to pg.

2.9 The start-up ends close to DRIVE at ss_hot
----------------------------------------------
On the extracted block the reference settles within 1 % 360 ns after
bias_en rises at ss_hot (bias testbench of the run of commit 24d9f1d).
DRIVE starts six clock cycles (375 ns) after bias_en, so the reference
settles about 15 ns ahead of it. Every wake-up row holds with a ready margin of 369 ns or
more. A stronger kick pull-up (xmsp2, w=0.42 l=10) is the lever if more
margin is needed.

3. Sequencer and top level (tobra_seq, tobra_drive)
===================================================

3.1 Every sequencer output was unknown after wake-up
----------------------------------------------------
Icarus sets an input to 0 before the first event control waits, so the
falling edge of en at time 0 was lost and the registers stayed unknown. The
asynchronous clear is taken from its own net (clear = ~en, posedge clear),
which does carry the edge.

3.2 The precharge error read the bias switches' charge
------------------------------------------------------
g_error_mv read 15 to 50 mV at tt. When pre falls, the boost leg's switches
in tobra_bias inject charge and pull vbff down by 45 to 60 mV within the
edge, and it recovers in about 100 ns. The wake testbench samples
v(G) - v(vbff) 5 ns before the pre edge, which is the precharge error that
the finding asks for.

3.3 DRIVE was too short for the slow corner
-------------------------------------------
At ss_cold the output starts to move about 200 ns into DRIVE and slews at
about 4 V/us, so with eight cycles it was still slewing when pre opened, and
G was 46 mV short at 1.3 V input. DRIVE was raised to twelve cycles, and the
toggle testbench's glitches in DRIVE and COUPLE were moved with it. Charge on
Cf over the vbff current (about 2 pC at 110 uA) does not limit either phase.

3.4 Tiny figures were taken for a missing unit prefix
-----------------------------------------------------
error_mv near 0.1 mV against 10 mV and idd_off_ua near 0.06 uA against 10 uA
were refused by signoff as figures that seem to lack their unit's prefix. Both
are printed in the unit of their rows, so the configuration lists them in
as_printed.

3.5 The release of the precharge switch sets the wake-up time at ss_hot
-----------------------------------------------------------------------
pre falls at the end of DRIVE, 1.196 us after en rises. The boost leg's
switches in tobra_bias then inject charge into vbff, G follows, and the
output takes a short kick. wake_us runs from en to the last time that the
output's error exceeds 1 mV, so a kick above 1 mV moves it to the pre edge
plus the kick's recovery. This happens at ss_hot alone, where the kick
reaches 1.35 mV and the output settles 21 ns after the edge (wake_us
1.217 us). At the other four corners the kick stays between 0.67 and
0.91 mV, the output has settled 50 to 580 ns ahead of the edge, and wake_us
is set by the output's slew and settling. The margin is smallest at ss_cold
with 1.3 V input, where the error is still 0.76 mV just before the edge and
the kick reaches 0.91 mV.

The wake testbench prints each figure at both input levels. g_error_mv is
v(G) - v(vbff) and the error column is the output's error, both 5 ns ahead of
the pre edge. The kick is the largest error in the 300 ns after the edge.
The table gives the figures of signoff sim signoff/tobra_drive.toml wake
--corner C, run once at each corner at commit 688bddc.

======= ========= ========== ========== ========= =======
Corner  Input (V) g_error_mv Error (mV) Kick (mV) wake_us
======= ========= ========== ========== ========= =======
tt      1.3       0.000      0.003      0.709     0.789
tt      1.0       0.000      0.003      0.703     0.756
ss_cold 1.3       2.336      0.757      0.906     1.146
ss_cold 1.0       1.429      0.506      0.670     1.085
ss_hot  1.3       0.000      0.027      1.341     1.217
ss_hot  1.0       0.000      0.024      1.354     1.217
ff_cold 1.3       0.000      0.030      0.773     0.740
ff_cold 1.0       0.000      0.029      0.764     0.713
ff_hot  1.3       0.000      0.049      0.795     0.640
ff_hot  1.0       0.000      0.050      0.775     0.619
======= ========= ========== ========== ========= =======

G sits on vbff at the edge at every corner but ss_cold, so the kick comes
from the charge injected at the edge and not from a short precharge. The
wake-up limit of 2 us holds with a wide margin. A smaller kick (a dummy
switch, a slower pre edge) would let the output settle ahead of the edge at
ss_hot too, and only then would a shorter DRIVE give a faster wake-up there.

3.6 The gate-level sequencer miscounted under the default truncation tolerance
------------------------------------------------------------------------------
The supply testbench runs the flow's routed sequencer as kit-cell
transistors (build/flow/tobra_seq.spice, made by flow/netlist_to_spice.py).
Under ngspice's default truncation tolerance (trtol 7) its count did not
follow the clock, because the long time steps let its flops switch within
one step. The testbench sets trtol to 1. It also voids idd_on_ma unless ready
rises between 1.7 and 1.85 us, around the 26th clock edge after en at
1.77 us, so a sequencer that miscounts fails active_current instead of
passing unseen.

3.7 The power-down current lacked the sequencer's share
-------------------------------------------------------
While the supply testbench ran the sequencer by d_cosim, the logic drew
nothing from VDD, and idd_off_ua read 0.067 uA at tt, 0.085 uA at ss_cold and
0.070 uA at ff_hot (commit 111eb7c). It did not rise with temperature, which
the leakage of the rest of the macro alone does not explain; that was not
traced further. With the gate-level sequencer and the clock running,
signoff sim signoff/tobra_drive.toml supply at commit 3d92fcc gives
0.217 uA at tt and 0.702 uA at ff_hot, against the 10 uA limit, and active
current of 0.682 and 0.977 mA. ready rose at 1.772 us at both corners.

3.8 Ready decoded one phase early in the planted logic fault
------------------------------------------------------------
The planted fault ready_early (tests/faults/ready_early.patch) decodes ready
from the upper phase bit alone, which COUPLE sets too, so ready rises six
cycles (375 ns) early. In a scratch copy of commit 3d92fcc with the patch
applied, bash bench/sequencer.sh counted 3562 failures in 14162 checks, and
no unknown output, against 0 failures without it. The faults check catches
it with sequencer_bench.

4. Runs outside CI
==================

These runs were made once and are not part of CI. Notes 4.1 to 4.7 come from
the design of the first cut, note 4.8 from the final sizes of the
specification's stage, and note 4.12 from the split output stage. Scratch decks
among them are not committed.

4.1 M5 leakage at ff_hot
------------------------
The m5leak testbench at ff_hot, width 320 um with nf=16, with the device type
changed in the deck for each column
(signoff sim signoff/tobra_drive.toml m5leak --corner ff_hot --at length=L).
The table gives the off current in uA.

====== ========== =======
L (um) regular Vt low Vt
====== ========== =======
0.15   55.99      ..
0.18   0.374      ..
0.25   0.0014     ..
0.35   0.00018    192.6
0.5    0.00018    21.1
0.8    7.1e-5     3.50
1.0    ..         1.84
====== ========== =======

At the final size, signoff sim signoff/tobra_drive.toml m5leak --corner ff_hot
gave 3.16 uA for M5 alone and 0.0013 uA for the header and M5 together.

4.2 Header sizing
-----------------
Per 100 um of regular-Vt PMOS, from scratch decks: 0.363 mA at 15 mV drop at
ss_cold and 18.0 uA off at ff_hot for l=0.15, 0.307 mA and 0.12 uA for l=0.18,
0.227 mA and 0.00075 uA for l=0.25. l=0.25 was chosen.

4.3 Second-stage gain
---------------------
A scratch operating-point deck of the enabled amplifier at 1.15 V input
printed gm and gds of M5 and M6. A2 = gm5/(gds5 + gds6 + 1/20k) is 33.9 at
tt, 27.2 at ss_hot and 32.7 at ff_hot, with 0.57 to 0.80 mA in M5.

4.4 Bias reference beyond the corners
-------------------------------------
The bias testbench through a scratch configuration with added corners. The
table gives the reference current and the start-up time.

================================================ ========= ========
Case                                             Iref (uA) Start-up
================================================ ========= ========
tt at 1.62 V (--corner tt --at vdd=1.62)         9.69      160 ns
tt at 1.98 V (--corner tt --at vdd=1.98)         10.24     54 ns
ff_hot at 1.62 V (--corner ff_hot --at vdd=1.62) 14.08     178 ns
ss, low R and C, -40 C                           10.04     162 ns
ss, low R and C, 125 C                           14.52     214 ns
ff, high R and C, 125 C                          10.46     210 ns
ff, high R and C, -40 C                          7.37      139 ns
================================================ ========= ========

The block alone drew 30.1 uA at tt with the boost off and 130 uA with it on,
and 0.86 nA in power-down at ff_hot. After a 60 ns low pulse on bias_en the
reference was back within 0.1 % 240 ns later at ss_cold. The no_startup patch,
applied to a scratch copy, left the reference below 1 nA at all five corners,
and startup_ns printed its failing value at each.

4.5 Sequencer enable timing in Icarus
-------------------------------------
A scratch Icarus testbench raised en at 63 clock offsets, each followed by a
low pulse at a growing offset. No output was unknown, and ready was reached
every time.

4.6 Wake-up at the ends of the input range
------------------------------------------
A scratch copy of the wake testbench with 1.3 V input, with twelve DRIVE
cycles and the w=1 precharge switch, gave 1.217 us of wake-up with 353 ns of
ready margin, against 1.219 us and 353 ns at 1.15 V. With eight DRIVE cycles
the margin at ss_cold and 1.3 V input was 282 ns, with G 46 mV short.

4.7 Amplifier beyond the corners
--------------------------------
With the amplifier as first cut (50 uA tail, Cc 7 pF), before note 1.8:
ff_hot at 1.62 V gave 64.4 deg, 18.6 MHz and 63.8 dB of DC gain (below the
66 dB stretch goal there), ss_cold at 1.98 V gave 83.0 deg and 18.3 MHz, and
ff_cold at 1.62 V gave 67.6 deg and 20.0 MHz. Of these three, only ff_hot at
1.62 V was run again at the final sizes, as a crossing of note 4.8, together
with slow transistors under low passives and the reverse.

4.8 Crossings at the final sizes
--------------------------------
The bias, loop, step, hiz and wake testbenches were run once at each of nine
crossings of process, supply, temperature and passives, on the schematic of
commit 21743bd, by make crossings. It runs signoff sim bench/crossings.toml
BENCH --corner CORNER for every testbench and crossing, one run at a time, and
keeps each log in build/crossings. Each crossing is a corner of that
configuration. Its name is the sign-off corner of the same process and
temperature, followed by what departs from it. Low, high and nominal name the
kit's resistor and capacitor corners together. The sf and fs crossings take
nominal passives, except fs at 125 C, which takes low passives because the
first cut's lowest DC gain was found there (design review, DR-9).

The table gives the reference current and start-up time of the bias
testbench, the phase margin and unity-gain bandwidth as the worst of 1.0, 1.15
and 1.3 V input, the DC gain at 1.0 V and at 1.3 V input, the slower of the
two settling times (the falling step at every crossing), the larger output
current in power-down, and the wake-up time as the worst of 1.0 V and 1.3 V
input. The last column names the rows missed.

================ ======================= ===== ======== ===== ===== ========== ========== ======== ======= ======= =======
Crossing         Conditions              Iref  Start-up PM    UGB   Gain       Gain       Settling Hiz     Wake-up Missed
                                         (uA)  (ns)     (deg) (MHz) 1.0 V (dB) 1.3 V (dB) (ns)     (uA)    (us)
================ ======================= ===== ======== ===== ===== ========== ========== ======== ======= ======= =======
ss_cold_low      ss 1.62 V -40 C low     10.04 164      70.4  23.8  70.36      65.31      97       0.0012  1.213   dc_gain
ff_hot_1v62      ff 1.62 V 125 C low     14.08 176      66.0  19.9  65.16      55.27      95       0.022   1.217   dc_gain
ff_hot_1v62_high ff 1.62 V 125 C high    9.99  190      77.4  16.1  64.56      57.44      176      0.024   0.757   dc_gain
ss_hot_low       ss 1.62 V 125 C low     14.52 213      66.0  21.3  68.57      57.93      94       0.010   1.217   dc_gain
ff_cold_high     ff 1.98 V -40 C high    7.37  141      72.9  19.4  70.37      70.31      172      0.00010 0.960   none
sf_cold          sf 1.62 V -40 C nominal 7.99  170      80.2  18.7  69.36      63.35      136      0.0097  0.929   dc_gain
sf_hot           sf 1.62 V 125 C nominal 11.64 134      73.9  18.6  68.33      59.75      132      0.011   1.217   dc_gain
fs_cold          fs 1.62 V -40 C nominal 8.30  163      72.8  19.9  70.02      65.98      135      0.0011  0.847   dc_gain
fs_hot_low       fs 1.62 V 125 C low     14.49 238      65.3  19.6  62.75      51.76      95       0.015   1.217   dc_gain
================ ======================= ===== ======== ===== ===== ========== ========== ======== ======= ======= =======

Every binding row holds at every crossing. The dc_gain stretch row (66 dB) is
missed at eight of the nine, always at 1.3 V input, down to 51.76 dB at
fs_hot_low. At 1.0 V input the gain also falls below 66 dB at ff_hot_1v62,
ff_hot_1v62_high and fs_hot_low, the fast NMOS at 125 C and 1.62 V. Only
ff_cold_high, at 1.98 V, holds 66 dB across the input range.

The wake-up time falls into two groups, as the kick at the pre edge decides.
Where the kick lifts the output error above 1 mV (1.48 to 2.76 mV), wake-up
ends about 20 ns after the pre edge that closes DRIVE, at 1.213 to 1.217 us.
Where the kick stays under 1 mV (0.72 to 0.97 mV, at ff_hot_1v62_high,
ff_cold_high, sf_cold and fs_cold), the output settles earlier, at 0.757 to
0.960 us. The ready margin is 353 ns or more at every crossing.

The first pass of make crossings voided the hiz run at ff_cold_high. Its
leak_ua of 0.00010 uA was refused by signoff as a figure that seems to lack
its unit's prefix, so the configuration lists leak_ua in as_printed. The table
comes from the second pass.

The same 45 runs through a scratch copy of the configuration, with the
amplifier schematic of commit 47bb19e (four dummy fingers of the input pair
added on the tail), moved no figure across a limit. Phase margin fell by at
most 0.1 deg, UGB rose by at most 0.03 MHz, settling and wake-up moved by
under 1 ns, the DC gain at 1.3 V did not move, and the power-down output
current stayed at 0.028 uA or less.

4.9 Amplifier crossings on the extracted core
---------------------------------------------
The loop and step testbenches were run again at the same nine crossings on
the extracted amplifier core of commit 635524e, by make crossings-drawn. It
runs signoff sim bench/crossings_drawn.toml BENCH --corner CORNER, whose
configuration adds the layout of tobra_amp to that of note 4.8. The table
gives the phase margin and unity-gain bandwidth as the worst of the three
input levels, the DC gain at 1.0 V and 1.3 V input, and both settling times.

================ ===== ===== ========== ========== ========= =========
Crossing         PM    UGB   Gain       Gain       Rise      Fall
                 (deg) (MHz) 1.0 V (dB) 1.3 V (dB) (ns)      (ns)
================ ===== ===== ========== ========== ========= =========
ss_cold_low      70.9  22.2  70.34      65.47      95.7      103.2
ff_hot_1v62      66.5  19.1  65.28      55.11      95.8      101.9
ff_hot_1v62_high 77.2  15.6  64.70      57.34      177.1     184.4
ss_hot_low       66.4  20.2  68.57      58.19      93.2      99.9
ff_cold_high     71.6  19.1  70.44      70.37      171.9     180.9
sf_cold          79.9  18.7  69.42      62.84      137.2     144.3
sf_hot           73.7  18.2  68.35      59.29      134.4     139.7
fs_cold          73.6  18.2  69.94      66.20      133.5     141.7
fs_hot_low       65.9  18.5  62.35      51.83      95.2      100.4
================ ===== ===== ========== ========== ========= =========

Every binding row holds. Against the schematic of note 4.8, the phase margin
moved by at most 1.3 deg (down at ff_cold_high), the bandwidth fell by up to
1.7 MHz, and the slower settling time rose by 5 to 9 ns. The dc_gain stretch row is missed at
the same crossings as on the schematic, except fs_cold, where 66.20 dB at
1.3 V input now meets it.

4.10 Undefined-output counter of the toggle testbench
-----------------------------------------------------
A scratch copy of the project held seq_pre at VDD/2 through a behavioural
source between its bridge and its kit buffer for 10 ns at 52 us, and
seq_out_en for 4 ns at 53 us. signoff sim signoff/tobra_drive.toml toggle
--corner tt, run from the copy's root, printed undefined_seq_pre = 1,
undefined_seq_out_en = 0 and undefined_outputs = 1, and voided both figures.
A second copy with seq_pre held twice for 10 ns and seq_out_en for 6 ns
printed 2, 1 and 3.

4.11 Crossings on both extracted blocks
---------------------------------------
The bias, loop, step, hiz and wake testbenches were run again at the nine
crossings with both analog blocks extracted, by make crossings-drawn at
commit 24d9f1d. Its configuration (bench/crossings_drawn.toml) adds the
layouts of tobra_bias and tobra_amp to that of note 4.8. The table gives the
reference current and start-up time, the phase margin and UGB as the worst
of the three input levels, the DC gain at 1.0 V and 1.3 V input, both
settling times, the larger output current in power-down, the wake-up time
and ready margin as the worst of 1.0 V and 1.3 V input, and the power-down
glitch.

================ ===== ======== ===== ===== ====== ====== ===== ===== ======= ======= ====== ======
Crossing         Iref  Start-up PM    UGB   Gain   Gain   Rise  Fall  Hiz     Wake-up Ready  Glitch
                 (uA)  (ns)     (deg) (MHz) 1.0 V  1.3 V  (ns)  (ns)  (uA)    (us)    (ns)   (mV)
================ ===== ======== ===== ===== ====== ====== ===== ===== ======= ======= ====== ======
ss_cold_low      9.87  315.7    68.0  23.2  70.31  65.51  97.9  107.3 0.00042 0.816   755.6  91.9
ff_hot_1v62      14.52 292.2    60.7  21.2  65.30  54.85  94.5  105.0 0.0037  0.693   877.7  68.7
ff_hot_1v62_high 10.38 333.2    65.5  18.7  64.77  57.13  178.2 185.5 0.0066  0.806   765.3  66.8
ss_hot_low       14.79 317.9    61.3  22.1  68.58  58.01  93.1  103.3 0.00050 1.213   357.6  81.7
ff_cold_high     7.24  282.7    66.1  20.4  70.40  70.33  177.1 187.4 0.00078 1.206   364.6  94.0
sf_cold          8.09  331.6    73.1  21.3  69.45  62.79  138.4 146.9 0.0037  0.979   592.0  97.2
sf_hot           12.13 327.3    64.1  21.1  68.40  58.97  134.4 141.0 0.0033  0.761   809.3  87.6
fs_cold          8.13  318.6    70.1  19.1  69.90  66.22  138.3 147.3 0.0028  0.928   643.0  79.5
fs_hot_low       14.68 301.6    61.6  19.9  62.35  51.72  95.0  103.6 0.0043  0.753   818.2  63.0
================ ===== ======== ===== ===== ====== ====== ===== ===== ======= ======= ====== ======

Every binding row holds at every crossing. The lowest phase margin is
60.7 deg at ff_hot_1v62, 5.2 deg below the lowest of note 4.9 at the larger Rz of
note 1.12, and the lowest UGB 18.7 MHz, 3.1 MHz above it with the matched
reference. The dc_gain stretch row is missed at seven crossings, as in note
4.9, and holds at ff_cold_high and fs_cold. The start-up is 283 to 333 ns,
about 100 ns slower than on the schematic of note 4.8 at the larger units
(note 2.7). The wake-up again falls into two groups: where the kick at the
pre edge exceeds 1 mV (1.09 to 1.16 mV at ss_hot_low and ff_cold_high), it
ends about 20 ns after that edge, and elsewhere at 0.69 to 0.98 us. The
same 45 runs at commit a90bf3b, with the Rz switch of note 1.14, gave
31.2 deg at fs_cold, and every other figure there within the limits.

4.12 Crossings with the split output stage
------------------------------------------
The same testbenches were run at the nine crossings on both extracted blocks
after the output stage was split and the compensation changed (Section 8),
by make crossings-drawn at commit 7886f17, in 10 min 0 s. Every bench runs
in the full range with 50 pF and 20 kOhm, the configuration's default, so
the light range was not run at the crossings. The table gives the same
figures as note 4.11.

================ ===== ======== ===== ===== ====== ====== ===== ===== ======= ======= ====== ======
Crossing         Iref  Start-up PM    UGB   Gain   Gain   Rise  Fall  Hiz     Wake-up Ready  Glitch
                 (uA)  (ns)     (deg) (MHz) 1.0 V  1.3 V  (ns)  (ns)  (uA)    (us)    (ns)   (mV)
================ ===== ======== ===== ===== ====== ====== ===== ===== ======= ======= ====== ======
ss_cold_low      9.87  315.6    62.2  18.7  70.31  65.51  66.7  67.8  0.00045 0.761   810.2  83.0
ff_hot_1v62      14.52 292.2    58.7  16.9  65.30  54.86  65.8  64.4  0.0044  0.694   876.4  63.9
ff_hot_1v62_high 10.38 333.2    75.2  12.2  64.76  57.14  106.7 114.5 0.0032  0.792   778.7  63.3
ss_hot_low       14.79 317.9    59.2  17.4  68.58  58.02  63.3  62.6  0.0031  1.213   358.4  74.5
ff_cold_high     7.24  282.7    78.0  13.0  70.40  70.33  111.9 122.0 0.0063  1.203   367.4  84.0
sf_cold          8.09  331.6    73.0  15.2  69.45  62.79  83.1  93.4  0.00098 0.899   672.4  89.2
sf_hot           12.13 327.3    69.2  14.9  68.40  58.98  74.5  82.6  0.0040  0.760   810.7  80.8
fs_cold          8.13  318.6    67.3  14.6  69.90  66.22  84.9  92.6  0.00093 0.845   726.5  70.7
fs_hot_low       14.68 301.6    57.6  16.3  62.35  51.72  67.9  66.6  0.0024  0.720   851.5  59.5
================ ===== ======== ===== ===== ====== ====== ===== ===== ======= ======= ====== ======

Every binding row holds at every crossing. The lowest phase margin is
57.6 deg at fs_hot_low, 3.1 deg below note 4.11, and the lowest UGB
12.2 MHz at ff_hot_1v62_high, 6.5 MHz below it, because the lower Rz lowers
the loop gain's flat stretch (note 8.1). The settling is 122.0 ns at worst,
against 187.4 ns. The dc_gain stretch row is missed at the same seven
crossings. The wake-up falls into the same two groups: where the kick at
the pre edge reaches 1 mV (1.05 mV at ss_hot_low and 1.00 mV at
ff_cold_high), it ends just after that edge, at 1.203 and 1.213 us, and
elsewhere at 0.69 to 0.90 us.

5. Layout of the amplifier core
===============================

The core is drawn by layout/tobra_amp.py, which writes
build/gds/tobra_amp.gds (make gds). Its figures come from
`signoff run signoff/tobra_amp.toml` unless another run is named.

5.1 Head contacts of the input pair broke the npc spacing
---------------------------------------------------------
Each gate of the input pair is contacted through its own poly head, and each
head had its own npc box. Neighbouring boxes stood 0.09 um apart against the
0.27 um of npc.2, which gave 34 errors. The heads of a row now share one npc
strip.

5.2 Source and drain contacts lacked li enclosure
-------------------------------------------------
The li over each source and drain ended at the diffusion edge, so the outer
licon cuts of a column had 0.06 um of enclosure where li.5 asks for 0.08 um
at the column's ends. KLayout reported 136 errors and Magic 544, in every
block. The li now runs 0.05 um past the diffusion at both ends.

5.3 MIM contacts came out 0.195 um wide
---------------------------------------
Each via3 over a capm unit was placed at an off-grid origin and both its edges
were snapped to the 5 nm grid on their own, so some cuts became 0.195 um wide.
The KLayout deck flagged 378 cuts under via3.1_a, and Magic the same 378 as
MiM contacts under 0.32 um. The origin is now snapped before the cut is drawn.

5.4 The middle of M5 was too far from a well tap
------------------------------------------------
M5 has 24 um fingers and the header 25 um fingers. The well ring below them
sits beyond the three buses, so the middle of each finger was about 16 um
from the nearest n-tap against the 15 um of LU.3 (22 errors in Magic). Blocks
with fingers over 12 um now carry a tap strip right under the diffusion. The
strip is tap and li only, so the met1 straps from the fingers cross it.

5.5 The pair's dummy fingers failed LVS
---------------------------------------
The four dummy fingers of the input pair (gate on vss, both sides on tail)
were not in the schematic, and netgen counted them as a seventh NMOS group
on tail. The schematic now lists them as xmd1 to xmd4, as drawn.

5.6 Extraction shifts
---------------------
Extraction adds 1.61 pF of wiring capacitance (tobra_amp.wiring_fF). The
largest parts, read from build/extracted/tobra_amp.spice (signoff extract
signoff/tobra_amp.toml), are 381 fF from out to zc, where the met4
collectors of Cc run over its met3 bottom plate and add 4.5 % to Cc, 327 fF
from vdd to vss, and 122 fF from a to g beside Cf. Node a sees 46 fF to
out and 46 fF to hsrc, and 101 fF of out goes to vss. The table
compares the loop at tt before and after the layout key went into
signoff/tobra_drive.toml (signoff sim signoff/tobra_drive.toml loop
--corner tt, schematic at commit eb2b1b4, extracted at commit 47bb19e).

=================== ========= =========
Figure              Schematic Extracted
=================== ========= =========
Phase margin (deg)  69.32     69.40
UGB (MHz)           20.58     19.66
DC gain (dB)        69.31     69.31
=================== ========= =========

The output current in power-down moved most. hiz at ff_cold gave 0.047 uA
on the schematic (signoff sim signoff/tobra_drive.toml hiz --corner ff_cold
--schematic) and 0.0011 uA on the extracted core (the same without
--schematic), both at commit 635524e. In a scratch copy with M6 written as
fifty single fingers of w=2 (m=50) instead of w=100 nf=50, the schematic gave
0.0065 uA, so most of the shift comes from how the devices are written. The
kit's models take their parameters from a device's whole width, whatever its
nf: a scratch deck at ff and -40 C gave the same off current for w=100 l=0.5
with nf=50 as with nf=1, and a different one for fifty fingers of w=2. A
multi-finger device of the schematic is therefore modelled with other
parameters than its extracted fingers. At ss_cold the extracted figure is 0.00022 uA,
which signoff refuses as a figure that seems to lack its unit's prefix, so the
hiz testbench lists leak_ua in as_printed.

6. Model of the buffer
======================

The model (model/tobra_model.py) is a nodal network of the amplifier core in
unity gain with six nodes: A, G, the Rz-Cc node ZC, the output, the mirror
node and the pair's tail (note 8.5). The command bench model (model/tobra_bench.py) finds each device group
of the core in $SIGNOFF_NETLIST by its gate net and the set of its channel
nets. It runs an operating point in the noise testbench's fixture at 1.0, 1.15
and 1.3 V input, sums gm, gds, current and capacitances over each group's
fingers, and writes one parameter file for each level. The same run simulates
the step and loop testbenches through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
prints the model beside them.

6.1 Assumptions
---------------
The model rests on the assumptions below.

* Every net other than the six nodes and the input is an AC ground,
  including the source of M5, vbn and vbff. gm and gds of M5 are divided by
  1 + (gm5 + gmbs5 + gds5)/gds of the header. In the light range the source
  of the rest's M5 floats behind its off header, and its capacitances are
  reduced to a series bridge between the nets around it.
* The pair's common mode, half the input and half the output, drives each
  side's gm and body effect through the tail node beside the differential
  transconductor below.
* The input pair is one transconductor, I_tail/2 tanh(gm vd/I_tail) on each
  side, with vd the input minus the output. This is exact in weak inversion
  (gm/Id near 22 /V at tt) and limits the slew to the tail current.
* Each group carries the capacitances that ngspice reports, and the drain
  charge that its gate drives beyond the reciprocal Cgd (BSIM4 cdg). The
  pair's cdg puts a right-half-plane zero near 260 MHz at tt. A first,
  uncommitted version without it met the settling row at every corner (2.50
  to 7.12 %), but its phase margin read 2.4 to 10.7 deg high (87.3 against
  76.6 deg at ss_hot).
* Extracted wiring and the devices outside the groups are lumped between the
  nodes or to ground. The distributed capacitance of Rz and Rb is left out.
* A rising step settles on the 1.3 V parameters and a falling step on the
  1.0 V parameters, the level at which its last millivolt settles.
* The step is integrated in 0.1 ns steps over the first 2 us, exactly for
  the linear part, and then solved exactly to the end of the 7 us window.
  Settled means the last crossing of 1 mV from the value 6.99 us after the
  step, as in the step testbench.
* Input noise is 16kT/(3 gm1) (1 + gm3/gm1) plus flicker K/f^a, fitted to
  the .noise spectrum from 100 Hz to 1 MHz at the same corner.
* Offset is the threshold mismatch of M1 to M4 (sw_mm_vth0 of the kit), the
  only mismatch term that these devices carry.

6.2 Agreement with the transistors
----------------------------------
The table gives the model (M) beside the transistors (T) at each corner,
from signoff sim signoff/tobra_drive.toml model --corner C, run once at each
corner at commit 8b00f79. Phase margin and UGB are the worst of the three
input levels for both, and noise is taken at 1 MHz and 1.15 V input, the
transistors' from .noise.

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

Noise is in nV/rtHz. Settling agrees within 6.04 % against the 15 % of
model_settling. Phase margin agrees within 5.2 deg and UGB within 9 %, in
both directions.

6.3 The model's noise read low
------------------------------
The model's noise was 23 to 31 % below .noise at every corner (6.2). The
first-stage expression took gamma = 2/3 for the pair and the mirror, while
the kit's holistic thermal noise model (tnoimod = 1) gives the pair, in
moderate inversion, far more. The model bench now biases one lone finger of
M1 to M4 at its group's own operating point in a small deck, runs .noise,
and takes gamma as the channel noise over 4kT gm. The deck fails when the
finger's current differs from its group's current per finger by more than
2 %. The thermal term is 8kT/gm1 (gamma_pair + gamma_mirror gm3/gm1), and
the bench prints noise_error_pct, the model less .noise in percent of
.noise, which the row model_noise holds within 15 % either way. The kit gives
the pair 1.44 to 1.81 and the mirror 0.90 to 0.99 over the corners, and the
model now reads about 2 % low (datasheet, Section 3.5). The rest is what the
model leaves out: Rb, the bias block, the testbench's source resistor and
M6.

6.4 A doubled vbn diode in the planted circuit fault
----------------------------------------------------
The planted fault vbn_diode_doubled (tests/faults/vbn_diode_doubled.patch)
draws the vbn diode of tobra_bias with two fingers of the unit. The beta
multiplier's ratio falls from four to two, so the reference falls from 10 to
4.4 uA (iref_ua of the loop testbench at tt). The tail's six units now mirror
a diode of two, so the tail falls from about 60 to about 13 uA. tobra_bias stays a schematic, so every bench sees the
slip. The table gives the model bench at tt, clean at commit 6cdaacd and with
the patch applied to a copy of the same commit (signoff sim
signoff/tobra_drive.toml model --corner tt in each).

=============================== ====== =========
Figure                          Clean  With fault
=============================== ====== =========
Model UGB (MHz)                 19.81  2.73
Transistor UGB (MHz)            19.66  2.71
Model rising settling (ns)      131.93 416.79
Transistor rising settling (ns) 129.24 401.38
Model phase margin (deg)        68.5   86.1
Model input noise (nV/rtHz)     8.23   15.25
Model settling error (%)        2.08   3.84
=============================== ====== =========

The model follows the fault within 4 %. The faults check catches it with
unity_gain_bandwidth, whose loop testbench is the shortest that the slip
moves: 2.0 to 3.8 MHz over the five corners against the 10 MHz limit
(signoff run signoff/tobra_drive.toml --only faults at commit 7bb1987).

Once the bias block was drawn, a patch of its schematic no longer reached
any testbench, because they simulate the extraction of the unchanged GDS
(design review, DR-20). The fault now draws the diode as two units in
layout/tobra_bias.py and lists them in the schematic, so LVS still matches,
and its build is make -B gds. At the matched sizes of note 2.6 it takes K
from eight to four, and the run of commit 24d9f1d caught it with
unity_gain_bandwidth at 2.86 to 5.05 MHz (3.52 to 6.06 MHz in run A of the
datasheet, with the split output stage). The no_startup fault moved to the
layout script the same way.

7. Layout of the bias reference
===============================

The bias reference is drawn by layout/tobra_bias.py, which writes
build/gds/tobra_bias.gds (make gds) with the primitives that it shares with
the core's script (layout/primitives.py). Moving those primitives out of
layout/tobra_amp.py left the core's GDS unchanged: a klayout.db XOR of every
layer of build/gds/tobra_amp.gds, drawn at commits b403dab and 8c2814e, found
no difference on any of the 23 layers, and the nine labels were equal. The
check was a scratch script and is not committed.

7.1 Implant spacing between the reference islands
-------------------------------------------------
The diode and the eight K units are islands of diffusion in one row. At a
gap of 0.6 um KLayout's DRC found six nsdm.1 errors between them. The gap is
0.7 um.

7.2 Rs in two strips lost 5 % of the reference
----------------------------------------------
Rs was first drawn as two strips in series. Each strip adds the resistance of
its two contact heads, so the reference fell from 9.976 to 9.447 uA at tt.
Rs is one straight strip of 35.1 um.

7.3 The kick node's wiring slowed the start-up
----------------------------------------------
The first floorplan put 29.5 fF on kick, which the weak pull-up (xmsp2,
w=0.42 l=10) charges, and the extracted block started in 306 ns at ss_hot at
the sizes before note 2.6. Placing the start-up devices beside their trunks
on short buses brought kick to 12.7 fF and the start-up to 272 ns at those
sizes.

7.4 The benches' reference copy
-------------------------------
Extraction renames the devices of tobra_bias (design review, DR-22), so the
loop, noise and bias testbenches read the reference current from a copy of
the vbn unit on the testbench's side (bench/reference_copy.spice). Its first
version took its gate straight from vbn and loaded it, which moved the
start-up at tt from 141.5 to 151.5 ns. A voltage-controlled source now holds
the copy's gate and drain at vbn. Read through a 0 V source, the copy also
carried its capacitive current, so the start-up read 148.5 ns and the end
value was 0.05 % off. The testbenches read the copy's channel current by
name instead. The copy draws its own mismatch, so in a mismatch sample
iref_ua reads like one tail unit's current. On the schematic at commit
72af689 every figure of the loop, noise and bias testbenches at tt, and the
start-up at all five corners, equals that of commit b403dab.

7.5 Two signoff commands in one work tree
-----------------------------------------
Two signoff sim commands started at once in the same work tree wrote into
the same run folders under build/signoff, and one printed stale figures.
Every figure of the bias work comes from commands run one at a time.

8. Load range
=============

The light range (pin light high at wake-up) runs the output stage on a
light segment of M5, its header and M6, and holds the rest off (Section 1 of
the datasheet). Figures of this section come from the sign-off run of commit
7886f17 (signoff run on all three configurations, run A of the datasheet),
unless another run is named. The compensation grid and the gate switch's
width were explored on the schematic of both blocks with scratch copies of
the loop testbench, which are not committed.

8.1 The former compensation rang with 10 pF in the full range
-------------------------------------------------------------
The full range must also hold 10 pF in parallel with 100 kOhm. With Rz at
1.73 kOhm and Cc at 8.5 pF, that load gave 3 to 23.5 deg of phase margin and
crossed unity gain at 58 to 76 MHz (loop testbench with cload=10p and
rload=100k, sizes of commit 8065cff). Above the Rz Cc zero the loop gain
flattens at about gm1 (Rz - 1/gm_out) until the output pole gm_out/CL, and a
10 pF load moves that pole past 100 MHz, so the flat stretch itself crossed
0 dB. The product must stay below 0 dB, which takes a smaller Rz, and a
smaller Cc wins back the bandwidth with 50 pF. The table gives the grid of
Cc units and Rz lengths that was run at the five corners (sizes of commit
8ab5b96).

============= ============== ================================================
Cc units      Rz length (um) Result
============= ============== ================================================
6             4.0            about 50 deg at ff_hot with 50 pF
7             4.0            every row held, chosen
7             4.5            a second crossing at ff_cold with 10 pF
7             5.0            28.5 deg with 10 pF
8             4.5            UGB down to 13.35 MHz with 50 pF
============= ============== ================================================

Seven units of 21.54 um (6.59 pF) with Rz at l=4 (1.20 kOhm at tt) are
built. In run A the full range with 10 pF holds 91.8 deg and 14.38 MHz or
more, and with 50 pF 57.9 deg (ff_hot) and 12.47 MHz (ss_hot). Against the
former design the lower Rz, which sets the flat stretch (note 1.12), costs
bandwidth with 50 pF, 12.47 MHz at worst against 18.72 MHz, while the
settling is faster, 125.6 ns at worst against 191.3 ns (run of commit
24d9f1d).

8.2 The gain margin with 10 pF in the full range
------------------------------------------------
With 10 pF in the full range the loop gain rises to a second peak above the
crossing, which stays 5 to 8 dB below 0 dB over the corners on the
schematic. The
rest's M6 takes its gates through the gate switch xmsw, and G sits near
0.8 V at ss_cold, so the switch has little overdrive there. At w=10 the gain
margin was 5.0 dB at ss_cold; w=40 gives 6.8 dB. No row judges the gain
margin, and the datasheet states it.

8.3 A quarter of the output stage left too little bandwidth
-----------------------------------------------------------
The first light segment held 8 of the 32 fingers of M5 and 12 of the 50 of
M6. With the core drawn, the light range crossed unity gain at 10.87 MHz at
ss_hot (loop testbench, commit 1cf28f1), too close to the 10 MHz limit.
With 10 of 32 and 14 of 50 it crosses at 11.41 MHz or more, and the light
range's active current at tt is 0.264 mA against the 0.30 mA limit. The
header's light part keeps 6 of its 20 fingers, so its drop stays below that
of the full header at full current.

8.4 The range is taken on the gated clock
-----------------------------------------
A flop clocked by en, with its clear on en low, releases its clear on the
edge that clocks it (design review, DR-26). The sequencer instead samples
light on every gated clock edge while it is still synchronising en, and
holds it once running is set, so the range is fixed six cycles before
out_en rises and never changes inside a transient. en low clears the latch
with every other register. light has the same input delay bound as en in
flow/tobra_seq.sdc. The testbench changes light at random cycles and close
to the sampling edges, and its reference predicts light_en. In run A it made
14162 checks with no failure, over 475 changes of light, 138 of them near a
sampling edge, the reset run found no unknown output, and the
flow's slacks were 6.304 ns (setup) and 0.118 ns (hold) with no violation.

8.5 The model read the light range's fall 16 % fast
---------------------------------------------------
In signoff run signoff/tobra_drive.toml at commit f33d79b the model's light
range missed its row at ff_hot, with 46.54 ns of falling settling against
55.38 ns in the transistors (15.96 % against 15 %). The loop gain of the
model agreed with the testbench within 0.25 dB and 1.5 deg up to 30 MHz, but
the transistors' closed loop from the input fell below their own T/(1+T) by
0.09 dB at 10 MHz and 0.30 dB at 20 MHz, and a capacitor of 1 pF added to the
tail moved that difference (scratch AC decks at ff_hot, light range). The
model took the tail as an AC ground. In unity gain the input drives the
pair's common mode while the loop does not, so the tail's capacitance and
the pair's body effect reach node A through the mirror near the crossing.

Two changes were made. The tail is now a node of the model, with the pair's
source conductances and every capacitance on it. In the light range the
source of the rest's M5 floats behind its off header, so its capacitances
are reduced to a series bridge between its neighbours instead of being
taken to ground. The bridge alone brought ff_hot to 15.04 %, and the tail
node to 8.88 %. In run A the light range agrees within 8.884 % and the full
range within 6.448 %. The model's phase margin now reads 0.9 to 3.3 deg
below the testbench's, against within 5.2 deg in both directions before.

The tt fixtures of the model's unit tests were written again from these
runs, since their parameter files gained the tail's keys. On them, the
model's rises in the two ranges differ by 0.7 %, and the transistors' by
4.1 % in the same runs, so the unit test that asked for 3 % fails. It stays
in as an expected failure, listed in signoff/pending. The loop's figures
still differ, by 8 deg of phase margin at tt.

8.6 The power-down glitch in the light range
--------------------------------------------
When en falls, the clamp on node A puts its charge through Rz and Cc onto the
output (note 1.13). With 10 pF instead of 50 pF on the output, that charge
moves it further, and pd_glitch_mv of the wake testbench reads 177 to 290 mV
in the light range against 66 to 88 mV in the full range with 50 pF. No row
judges it, and it stands beside the full range's glitch as open against the
review's goal of about 10 mV.

8.7 The power-down current rose with the range's logic
------------------------------------------------------
Between the run of commit 24d9f1d and run A the macro gained the fifth kit
buffer (light_en), the range latch with its logic in the sequencer, the range
gate of the core and the split header. The power-down current at ff_hot rose
from 0.679 to 1.080 uA, against the 10 uA limit, and that at tt fell from
0.210 to 0.191 uA. The share of each part was not measured.

9. Offset trim
==============

The trim (datasheet, Section 9) steers 127 LSB of unit current between node
A and the mirror node. Figures of this section come from run B of the
datasheet (signoff run at commit cb3667e) unless another run is named.

9.1 Units on vbn or a copy of the tail spread the step too far
---------------------------------------------------------------
A unit that copies the tail current moves the input by a step in proportion
to I_tail/gm1, which spreads by 1.6 over the corners (0.073 V at ss_cold to
0.116 V at ff_hot, from the model parameters of run A), and 127
long unit gates on vbn would add several picofarads to the node that the
bias start-up charges. The units sit on vbff instead, the gate of the short
M6 unit. Their long channel gains on that short device as the temperature
falls, while the pair's I/gm1 rises, so the step stays within 0.089 to
0.122 mV over the corners, and vbn keeps its load (bias start-up
359.9 ns at ss_hot, as before the trim).

9.2 One device of many fingers is not many units
------------------------------------------------
The kit moves an instance's corner threshold with its total width, so one
device of nf=16 differed from 16 unit instances by up to 8 % at ss_cold.
Every unit is an instance of its own. Bits 1 and 0 are stacks of two and
four strips in series, which pass less than their share, so their strips are
widened to 0.455 and 0.48 um, within the width bin of the unit, to keep
every step within 0.1 LSB.

9.3 The steering switches cost the DC gain at ff_hot
----------------------------------------------------
The switches and units hang on node A and on the mirror node. The DC gain at
ff_hot fell from 66.43 dB (run A) to 65.86 dB at the mid code, under the
stretch goal of 66 dB, which was already missed at ss_hot and ss_cold. The
row gates nothing, and signoff/pending states it. No attempt was made to win
it back at this stage.

9.4 Residual at the corners
---------------------------
With the code found at 27 C and 1.8 V, the 40 samples' residual at the
corner's own supply and temperature is 0.46 mV at worst (ff_hot), within
the 1 mV row, and within 0.058 mV at the trim conditions, against 0.1 mV.
The code chosen at 27 C cannot follow the drift of the systematic offset or
of the step with the temperature; the share of each at ff_hot was not
separated.

9.5 ngspice in the trim's benches
---------------------------------
A failed op in .control leaves a new, empty plot, and the next let that
reads it stops the run with "RHS invalid". The sweep resets each offset
before its operating point and reads it after, and counts a code beyond
50 mV as failed, so no stale value can stand. wrdata of vectors in the
const plot writes one row, so the sweep echoes one line for each code.
Plot names compared with eq are read as vectors, so the search compares
them with strcmp. signoff appends a row's at values as .param lines at the
end of the deck as well as in the header, so the last value wins.

9.6 The supply testbench at the end codes, not traced
-----------------------------------------------------
The supply testbench was run once outside CI at ff_hot with --at trim=0 and
--at trim=127 (signoff sim signoff/tobra_drive.toml supply --corner ff_hot
--at trim=N at commit 467eb5d), which also ran it in the light range. The
power-down current read 1.09 to 1.22 uA, within the 10 uA limit, and the
output current in power-down (hiz) 0.0018 uA at both codes. In the light
range at trim=0 the active current read 1000 mA, the value that the deck
leaves when its measure fails, and at trim=127 in the full range ready rose
1.709 us after en against 1.772 us in run B, one clock period early. The
gate-level sequencer is simulated in transistors there, as in note 3.6, and
the trim does not reach it, but neither run was traced further. No row
judges these runs, and they stand open.

9.7 The end codes slow the wake-up
----------------------------------
When pre falls, the boost leg of tobra_bias switches off and vbff jumps by
about 217 mV for about 3 ns. The trim's units sit on vbff, so at code 0 or
127 they pass that spike to node A or the mirror node as a 2.3 mV glitch of
about 30 ns on the output. The wake-up then rises to 1.22 to 1.24 us at
every corner, with a ready margin of about 340 ns, against 1.10 us or less at
code 64 (wake testbench with --at trim=N at commit eb5ae8e, the same GDS as
run B). The rows still hold. An RC on the units' gates of 10 to 80 um of
res_high_po_0p35 helped at most corners but not at ff_hot and code 0, and a
useful filter needs about 200 kOhm, so none is built. Softening the boost
leg's switch-off in tobra_bias is the other lever, left open.

9.8 DAC forms that were dropped
-------------------------------
The table gives the forms tried on the schematic before the units on vbff,
and why each was dropped.

=============================== =============================================
Form                            Reason it was dropped
=============================== =============================================
M-2M ladder on vbn              series composition left the MSB 1.6 % heavy,
                                2 LSB of error at the mid code
Units of w=0.42 and w=0.84      the two width bins differ by 20 to 40 % over
                                the corners
One device of nf=16 for bit 6   0.95 LSB of error at the mid code at ss_cold
                                (note 9.2)
PMOS units on their own diode   the gate slewed 1.1 V at about 1.25 V/us,
leg                             a wake-up of 1.36 us at the end codes, and
                                the units left saturation at ff_hot
=============================== =============================================

At tt the input noise at 1 MHz is 11.892 nV/rtHz at code 0 and
11.592 nV/rtHz at code 127, against 11.348 nV/rtHz at code 64, where the
stretch row is judged.

10. Whole macro
===============

The macro is drawn as one block by layout/tobra_drive.py (datasheet,
Section 10). Figures of this section come from run D of the datasheet
(signoff run on the four configurations at commit b7971b8) unless another
run is named.

10.1 Floorplan
--------------
tobra_amp is one column 108.34 um wide and 283.54 um high, with the input
pair and the tail at the bottom, the mirror and the clamps above them, the
headers, M5 and M6 in the middle band (about 120 to 190 um), Rb, Rz and Cf
above them and Cc at the top. Every port is on a met3 trunk along its left
edge, so the other blocks are placed to its left. The table gives the
placement, with the origin at the macro's lower left corner.

============= ============================ ================ ================
Part          Orientation                  x (um)           y (um)
============= ============================ ================ ================
tobra_amp     as drawn                     88.0 to 196.34   0 to 283.54
tobra_bias    mirrored, trunks to the core 0.31 to 73.0     0 to 134.91
tobra_seq     as routed, pins to the core  11.5 to 71.5     146 to 206
Tap ring      p+ on vss, 0.5 um wide       10.0 to 73.0     144.5 to 207.5
Channel       15 met3 lanes, 0.8 um pitch  75.2 to 86.4     0 to 283.54
vdd strap     met4, 4 um wide              0 to 4           0 to 283.54
vss strap     met4, 4 um wide              5 to 9           0 to 283.54
============= ============================ ================ ================

The bias sits beside the bottom of the core, so vbn crosses 35 um at
y = 42.9 um to the tail's trunk. The sequencer sits beside the middle band,
36.5 um from the nearest Cc unit and 57.4 um or more from the pair, the
mirror, Rb, Rz and Cf, measured from its die (34.5 um from its tap ring).
The digital lanes end at the core's trunk strip, so no digital wire crosses
the pair, the mirror or the compensation network. The outline is
196.34 um by 283.54 um, 55,670 um2 against the 0.06 mm2 budget, about 6 um
wider than planned because of the supply straps at the left edge. The core's
white space to the right of the pair and the mirror stays the reserve.

10.2 The flow's copy of a kit cell broke Magic's rules
------------------------------------------------------
The first macro failed Magic's DRC with 14 licon.8a errors inside the
sequencer. The flow streams out its own copy of the cell library, whose
clkdlybuf4s15_1 differs from the kit's in poly and licon, and the flow's own
DRC runs KLayout's deck alone. layout/tobra_drive.py now replaces every kit
cell under the sequencer with the kit's own GDS of that cell, and both decks
pass.

10.3 The core's out trunk read as the whole Cc plate
----------------------------------------------------
The script first took each core trunk's extent from the bounding box of the
met3 under its label. The out trunk merges into Cc's bottom plates, so its
box covered the plate. Each trunk is now measured across its label and
along its length.

10.4 Antenna violations
-----------------------
Magic's antenna check (bench/antenna.py) found four violations in the first
macro. The range gate's two small gates (1.0/0.15 um each) on the core's
light_en trunk saw 103 um of met3 (ratio 588 against 400), and the top pins
clk, en and light reached the sequencer's input cells through turns of
51 to 59 um of met4 above the sequencer (433 to 481 on met4). The turns now
run in met2, which the pins' met3 joins only when met3 is etched. The
light_en trunk was first cut once, at 74 to 82 um, which left the PMOS gate
at 441. Two cuts bridged in met4 (38 to 40 um and 106 to 108 um) leave each
gate a short piece. A second placement of the upper cut at 104.5 to 106.5 um
put its met4 bridge across the macro's trim links, which LVS reported as
trim1 shorted to trim0, so the cut was moved above them. The macro, the core
and the reference now show no violation.

Magic prints each violation only after ``antennacheck debug``, and
otherwise only leaves feedback areas that also hold the extraction's
warnings, so the bench turns debug on and fails on any violation line that
it cannot parse. Before the row gated anything, the bench was run on a
generated layout with a 500 um met1 wire on the gate of one 0.42/0.15 um
nfet (``$PYTHON_EXE tests/cases/antenna_wire.py long
build/antenna/wire_long.gds``, then ``python3 bench/antenna.py
build/antenna/wire_long.gds``). It reported one violation, a met1 ratio of
5720 against 400, and none with a 5 um wire. The unit tests of
tests/test_antenna.py repeat both cases in CI.

10.5 The sequencer's repairs
----------------------------
The clock gate now opens on en while the phase is short of READY (design
review, DR-27). With the gate on en alone, the sequencer testbench counted
552 gated-clock edges in READY (328 in the random run and 224 in the reset
run), and none with the repair. The old gate is kept as the planted fault
clock_in_ready. The five control buffers moved into the RTL as kit buf_2
(DR-29). The flow buffers only the input ports, and a floorplan hook
(flow/keep_buffers.tcl) stops the flow unless each control output is driven
by its buf_2 alone, which it then marks dont_touch. The sequencer's grid
(flow/pdn.tcl) is met1 rails and four met4 stripes with the supply pins on
met4 (DR-32), and its routing is capped at met4. A cap at met3 was tried
first and dropped, because the platform routes the clock from met3 upward.
The output load in the constraints rose from 10 fF to 30 fF for the pre
net's wire and gates.

The signal pins were first placed on two sides of the die, the macro's
signals on one and the controls on the other. The macro's channel is on one
side only, so every pin now sits on the right edge (flow/pins.tcl). The
setup slack moved from 6.304 ns (run A) to 5.829 ns with two sides and to
6.054 ns with one side, and the hold slack stayed at 0.106 ns or more.

10.6 Views
----------
The LEF is written by Magic from the macro's GDS (layout/write_lef.py). The
kit's tech file locks Magic's met5 obstruction layer, so painting it over the
core did nothing until the layer was unlocked. ``lef write -hide`` merges
each layer's obstructions into one region, so the sequencer's met5 stripes
of the first flow build widened the met5 obstruction to most of the macro.
The writer now refuses a GDS with any met5 or via4 shape, which also counts
DR-32's layers.

A configuration of kind analog runs only with a row that a bench measures.
The macro's configuration first took the power-down current of the whole
extracted macro at ff_hot, 1.19 uA, which cost 7 min 17 s a run. The wake-up
row replaced it. In a configuration of kind analog a command bench must name
its cell and read $SIGNOFF_NETLIST, so the antenna bench checks that Magic
saw as many devices as the extracted netlist holds.

10.7 Wire loads from the drawn top
----------------------------------
The top's wire loads left netlist/tobra_drive.spice for
bench/tobra_drive_wires.spice (DR-30), which bench/top_wires.py writes from
the drawn macro's extraction less the blocks' own (make wires, at commit
9b6946e). The table compares the file with the estimates that it replaced.

=================== ============= ==============
Net                 Estimate (fF) Extracted (fF)
=================== ============= ==============
vdd                 100           361.0
vin                 20            13.6
vout                50            38.0
en, light, clk      10 each       24.1 to 29.0
ready               10            20.9
trim6 .. trim0      10 each       31.8 to 39.9
pre                 25            31.4
bias_en, out_en     15 each       17.6 and 21.2
light_en            15            26.1
vbn                 15            6.8
vbff                20            7.4
=================== ============= ==============

The supply's share is the straps and the sequencer's grid, and each digital
input's the lane of about 130 um from its pin.

A capacitor in the testbench reaches an inner net of the macro by its
flattened name (xdut.pre), so the file stays outside the LVS schematic.

10.8 Tap rings short of implant on their inner top edge
-------------------------------------------------------
tap_ring in layout/primitives.py drew its top side's implant from the
ring's inner edge, where the other sides had 0.125 um beyond the tap. Where
no device's implant reached that edge, the tap broke nsd.5a or psd.5a, in
the core, the reference and the sequencer's ring of the macro. The kit's
KLayout deck has no such rule, and signoff's Magic rules passed the GDS, so
CI did not see it. Each side's implant is now the side's box grown by
0.125 um. bench/implant.py checks the rule on every drawn GDS (datasheet,
Section 8.1): on the layouts of commit f2376ae it counts 11, 7 and 19
violations, at the places that a KLayout check run outside the project had
reported, and none in run F.
