..
   --------------------------------------------------------------------------
   design_notes.rst    design failures, their causes and fixes
   --------------------------------------------------------------------------

=========================
tobra-drive design notes
=========================

Each note records one failure met while the first cut was designed, with its
cause and its fix. Figures are from the schematic. Runs made outside CI are
listed in Section 4 with the command that made them, run from the project's
root unless a scratch deck is named.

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
mirror unit became w=16 l=1.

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
the injector is removed.
