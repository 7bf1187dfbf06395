..
   --------------------------------------------------------------------------
   records.rst    long records of the buffer model
   --------------------------------------------------------------------------

=========================
tobra-drive model records
=========================

The records below come from the Python model of the buffer
(model/tobra_model.py), not from transistor simulation. Each takes its
parameters from one run of the model testbench at ss_cold (1.62 V, -40 C,
slow transistors, high resistors and capacitors), the corner with the slowest
settling and the corner of the mismatch row. The model testbench writes one
parameter file for each input level (1.0, 1.15 and 1.3 V) into
build/signoff/tobra_drive.sim.model/spec/model/ss_cold. Both records run
outside CI and were made again at commit 7886f17, with both analog blocks
extracted and the split output stage in the full range (50 pF and 20 kOhm),
from the project's root.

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
