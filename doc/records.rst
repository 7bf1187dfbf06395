..
   --------------------------------------------------------------------------
   records.rst    long records of the buffer model
   --------------------------------------------------------------------------

=========================
tobra-drive model records
=========================

The records below come from the Python model of the buffer
(model/tobra_model.py), not from transistor simulation. The settling and
offset records take their parameters from one run of the model testbench at
ss_cold (1.62 V, -40 C, slow transistors, high resistors and capacitors), the
corner with the slowest settling and the corner of the mismatch row. The
model testbench writes one parameter file for each input level (1.0, 1.15 and
1.3 V) into build/signoff/tobra_drive.sim.model/spec/model/ss_cold. Both
records run outside CI and were made again at commit 7886f17, with both
analog blocks extracted and the split output stage in the full range (50 pF
and 20 kOhm), from the project's root. The trim record of Section 3 takes
its inputs at all five corners.

1. Settling over random steps
=============================

The model settled 10,000 input steps whose start and end were drawn
uniformly between 1.0 V and 1.3 V (seed 1). Each step used the parameters of
the input level nearest its end, as the model testbench does for the 1.0 V
to 1.3 V steps, and was measured as the step testbench measures the
transistors: the last time that the output is more than 1 mV from its value
6.99 us after the step. The record was made by the command below.

.. code-block:: none

   make record-settling

It runs signoff sim signoff/tobra_drive.toml model --corner ss_cold and then
model/tobra_records.py settling on that run's parameters. The table gives the
model's settling time by direction and by step size.

============== ====== ========= =========== ========= ========
Steps          Count  Mean (ns) Median (ns) 95 % (ns) Max (ns)
============== ====== ========= =========== ========= ========
All            10000  74.39     77.47       109.37    122.89
Rising         4911   73.99     77.16       108.45    120.95
Falling        5089   74.77     77.69       110.60    122.89
0 to 1 mV      70     0.00      ..          ..        0.00
1 to 50 mV     2921   45.85     ..          ..        64.02
50 to 100 mV   2529   72.67     ..          ..        81.12
100 to 200 mV  3354   90.35     ..          ..        103.33
200 to 300 mV  1126   109.31    ..          ..        122.89
============== ====== ========= =========== ========= ========

The slowest step ran from 1.2959 V to 1.0007 V and settled in 122.89 ns. No
step took more than the 300 ns of the settle_rise and settle_fall rows, and
every step settled within the window. Steps under 1 mV never leave the error
band and count as 0 ns. Settling grows with the step size because the pair
slews at the tail current over Cc before the loop takes over, and the
falling steps are slightly slower than the rising ones because they end at
1.0 V, where the model's loop is slowest.

2. Offset over mismatch samples
===============================

The model drew 100,000 mismatch samples of the input offset at 1.15 V input
(seed 1) and compared their spread with the 40 transistor samples of the
mismatch row at ss_cold. The record was made by the command below.

.. code-block:: none

   make record-offset

It runs signoff sim signoff/tobra_drive.toml model --corner ss_cold, then
signoff sim signoff/tobra_drive.toml mismatch --corner ss_cold --samples 40,
and then model/tobra_records.py offset, which reads offset_mv from each
sample's log. Each finger of M1 to M4 takes a threshold shift with the
sigma that the kit's delvto gives it (sw_mm_vth0 over the square root of its
area), the group's shift is the mean over its fingers, and the mirror's
shifts are referred to the input by gm of the mirror device over gm of the
pair device. The table gives the threshold sigma of each group's mean.

===== ================== ==========
Group Device             Sigma (mV)
===== ================== ==========
M1    nfet_01v8, 16 x    0.2090
M2    nfet_01v8, 16 x    0.2090
M3    pfet_01v8_lvt, 4 x 1.3720
M4    pfet_01v8_lvt, 4 x 1.3720
===== ================== ==========

The next table compares the offset of the model with the transistor
samples.

=================================== ========= ==============
Figure                              Model     Transistors
=================================== ========= ==============
Samples                             100,000   40
Mean (mV)                           0.0020    0.1933
Sigma (mV)                          0.9519    0.8142
95 % interval of the sigma (mV)     ..        0.6669 to 1.0454
3 sigma (mV)                        2.856     ..
Largest offset (mV)                 4.216     ..
Samples beyond 10 mV                0         ..
=================================== ========= ==============

The model's sigma is 1.169 times that of the transistors and lies inside the
95 % interval that 40 samples give. The analytic sigma of the same
parameters is 0.9524 mV. The transistors' sigma was 0.7741 mV at commit
24d9f1d, before the output stage was split, and 0.9263 mV at commit
6ff8fcc, before the tail and the reference were re-sized, with the same
model sigma within 0.1 %. The pair and the mirror did not change, while the
40 draws changed with the netlists, and a sigma taken from 40 samples spreads
by about 11 %. The move was not traced further. The mirror sets most of the spread: its two groups
give 0.90 mV at the input, against 0.30 mV for the pair. No sample of the
model comes near the 10 mV of the mismatch row.

3. Trimmed offset over mismatch samples
=======================================

The trim record models the offset trim at each of the five corners and
compares it with the 40 transistor samples of the trim search there. The
model takes the offset at every trim code from two sweeps of the nominal
devices (bench/trim_sweep.sp), one at the corner's own supply and
temperature and one with the corner's process at the trim conditions (27 C
and 1.8 V). Each of 100,000 mismatch samples (seed 1) draws one threshold
shift for each group of M1 to M4, as the offset record does, and the shifts
are referred to the input with the parameters of the model testbench at both
conditions. A sample's offset at a code is the sweep's offset at that code
plus its untrimmed mismatch offset. The model then searches the code at the
trim conditions as the search bench does, by successive approximation from
the MSB, ending on the nearer of the two codes that bracket zero, and reads
the residual at the trim conditions and at the corner for that code. The
record was made at commit 7d7acc7 by the command below.

.. code-block:: none

   make record-trim

For each corner it runs signoff sim signoff/tobra_drive.toml on trim_sweep
and model, each once as is and once with --at temp=27 --at vdd=1.8, and on
trim_search with --samples 40, one run at a time. It copies the sweep logs,
the parameter files at 1.15 V input and the search logs into
build/records/trim/CORNER, and then runs model/tobra_records.py trim on
that folder. Every figure is in the full range with 50 pF and 20 kOhm. The
table gives the sweeps. Trim is the corner's process at the trim conditions,
and Corner is the corner itself. The step is the mean over the 127 steps, and
the range is the correction at codes 0 and 127 against the mid code 64.

======= ========= =========== ===== ============== ========= ===========
Corner  Step,     Step,       Ratio Range, corner  Mid code, Mid code,
        trim (mV) corner (mV)       (mV)           trim (mV) corner (mV)
======= ========= =========== ===== ============== ========= ===========
tt      0.0994    0.0994      1.000 -6.36 to 6.26  0.270     0.270
ss_cold 0.0932    0.0972      1.043 -6.22 to 6.12  0.221     0.147
ss_hot  0.0932    0.0971      1.042 -6.21 to 6.12  0.221     0.264
ff_cold 0.1044    0.1051      1.007 -6.73 to 6.62  0.331     0.302
ff_hot  0.1044    0.1129      1.081 -7.23 to 7.11  0.331     0.613
======= ========= =========== ===== ============== ========= ===========

Every sweep is monotonic. The smallest step at any corner is 0.0892 mV
(ss_cold) and the largest 0.1219 mV (ff_hot). The step changes by at most
8 % between the trim conditions and a corner, so the trim's own drift moves
a sample by at most about 0.08 of its correction. The next table gives the
residual offset after the trim, for the model and the transistors, at the
trim conditions (Trim) and at the corner's own supply and temperature.

======= =========== ======= ========= =========== =========== =========== =========
Corner  Source      Samples Largest,  Mean,       Sigma,      Largest,    Codes
                            trim (mV) corner (mV) corner (mV) corner (mV)
======= =========== ======= ========= =========== =========== =========== =========
tt      Model       100,000 0.0498    0.0000      0.0286      0.0498      22 to 97
tt      Transistors 40      0.0492    0.0043      0.0278      0.0492      38 to 80
ss_cold Model       100,000 0.0474    -0.0817     0.0404      0.2337      17 to 102
ss_cold Transistors 40      0.0580    -0.0846     0.0494      0.2165      35 to 84
ss_hot  Model       100,000 0.0474    0.0337      0.0498      0.2447      17 to 102
ss_hot  Transistors 40      0.0580    0.0416      0.0542      0.1889      35 to 84
ff_cold Model       100,000 0.0534    -0.0293     0.0483      0.2239      26 to 92
ff_cold Transistors 40      0.0582    -0.0398     0.0558      0.1757      40 to 76
ff_hot  Model       100,000 0.0534    0.2524      0.0847      0.5952      26 to 92
ff_hot  Transistors 40      0.0582    0.2540      0.0867      0.4632      40 to 76
======= =========== ======= ========= =========== =========== =========== =========

No sample of the model or of the transistors leaves 0.1 mV at the trim
conditions or 1 mV at its corner. The model's residual at the trim
conditions stays within half of the largest step of its sweep, as the
search intends. The transistors' reaches 0.058 mV, slightly more than half
a nominal step, because the mismatch of the trim units and of the pair moves
each sample's own steps, which the model leaves out. At the corners the model's mean and sigma lie within
0.011 mV of the transistors'. The mean is set by the move of the
systematic offset between the trim conditions and the corner, which is
largest at ff_hot (0.331 mV to 0.613 mV at the mid code), and the spread by
the mismatch offset's own drift and by the change of the step. The model's
untrimmed offset at the trim conditions has a sigma of 0.940 mV with the ss
process against 0.878 mV for the 40 transistor samples, and its largest
sample (4.38 mV) lies well within the trim's range of at least 5.87 mV on
each side of the mid code, so no sample of either ends on code 0 or 127.
