..
   --------------------------------------------------------------------------
   design_review.rst    review findings, fixes and the runs that cover them
   --------------------------------------------------------------------------

==========================
tobra-drive design review
==========================

1. Findings
===========

The plan was reviewed by reading and hand calculation before design work
started, and each finding below was shown by a failing case. The table gives
the fix now in the design, or the reason for none, and the test or run that
covers the finding. Figures come from the schematic, in the sign-off run of
commit d869e95 (make test), unless another run is named. Runs outside CI are
listed with their commands in the design notes, Section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 27 38

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its result now
   * - DR-1 output leakage in power-down
     - hiz at ff_hot (1.98 V, 125 C), enable low, output at VSS. A short,
       wide M5 leaks microamps, all of it out of the output pin, against the
       1 uA of the Hi-Z row.
     - high
     - M5 is a low-Vt device for headroom (design notes, 1.1) and leaks
       3.2 uA alone at ff_hot, so a regular-Vt header (w=500 l=0.25) is
       placed at its source and is off in power-down. The header drops 8 mV
       at ss_cold.
     - M5 leakage sweep at ff_hot (m5leak testbench, design notes 4.1): M5
       alone 3.16 uA, header and M5 together 0.0013 uA. hiz in CI at every
       corner: worst 0.046 uA at ff_cold, limit 1 uA.
   * - DR-2 supply ramp with enable high
     - VDD ramps from 0 to 1.62 V in 10 us with en high and the clock
       running. The only clear is en low, so ready can be high while the
       reference is still off.
     - high
     - None in the macro. en belongs to the chip's core domain, whose own
       power-on reset holds it low, and a power-on clear would be one more
       analog block with its own ramp corners. The rule that en stays low
       until VDD is within range is stated in the README, Section 5.
     - The Icarus reset run, which starts from unknown state with en low, is
       not built yet and stands in signoff/pending (sequencer_reset). The
       power-up rule is in the README.
   * - DR-3 a dead reference passes the start-up measure
     - The start-up injector removed. A reference that never starts stays
       within 1 % of its own near-zero end value, so a settling time taken
       against the end value reads about zero.
     - medium
     - The bias testbench takes its target from a .nodeset-seeded operating
       point of the same deck with bias_en high. startup_ns is printed as a
       failing value when the end current is more than 1 % from that target
       or the injector still carries 1 % of it.
     - bias in CI at every corner: start-up 122 to 232 ns, limit 1000 ns.
       The planted fault no_startup (injector removed) fails bias_startup at
       all five corners in the faults check of the same run.
   * - DR-4 power-down current misses the sequencer and is read early
     - supply at ff_hot. The sequencer in d_cosim draws nothing from VDD,
       and an early reading catches Cc drawing current while the output
       decays through the load.
     - high
     - The clock is gated at the clk port by the raw en through the kit's
       latch-based clock gate (sky130_fd_sc_hd__dlclkp_1), so nothing
       toggles in power-down. idd_off_ua is averaged from 6.1 us to 6.6 us
       after en falls.
     - supply in CI: 0.062 uA at ff_hot, limit 10 uA. The figure still lacks
       the sequencer's own current, which stands in signoff/pending
       (idd_off_logic) until the gate-level sequencer runs as transistors.
   * - DR-5 noise needs a large input pair
     - noise at tt, 1 MHz, with 40 um^2 input devices: flicker alone gives
       13 to 15 nV/rtHz.
     - medium
     - Each input device is 180/1.5 (270 um^2). The tail was raised from
       50 to 60 uA for the pair's thermal noise (design notes, 1.8).
     - noise in CI at tt with each device's contribution printed:
       11.28 nV/rtHz against the 12 nV/rtHz stretch. The pair gives
       7.09 nV/rtHz each (3.07 flicker, 6.40 thermal), the mirror 3.19 and
       3.27, Rb 1.47.
   * - DR-6 slow precharge of the sink's gate
     - wake at ss_cold. G, precharged through the weak vbff branch, can
       still be far from vbff when pre opens, and the output then carries a
       slow tail.
     - medium
     - tobra_bias adds a boost leg of ten vbff units with 100 uA while pre
       is high, at the same current density so vbff does not move. The
       precharge switch is w=4 (design notes, 1.9) and DRIVE lasts twelve
       cycles (design notes, 3.3).
     - wake in CI at every corner prints v(G) - v(vbff) 5 ns before the pre
       edge: 0.00 mV at tt and 1.84 mV at ss_cold. Wake-up is 1.22 us at
       worst (ss_hot), with ready 354 ns after the output has settled.
   * - DR-7 the Rb Cf doublet tail and a short settling window
     - step from 1.0 V to 1.3 V with pre open. With a second-stage DC gain
       near 5.6 the slow tail is 0.45 to 0.9 mV, close to the 1 mV band,
       and a 5 Rb Cf window is only 2.5 slow time constants.
     - medium
     - M5 is l=1.2, which gives a second-stage gain of 34 at tt and 27 at
       ss_hot (design notes, 4.3). Every
       settled value is taken at the end of a 7 us window in step and of
       at least 6 us after ready in the whole-macro testbenches.
     - step in CI at every corner. Error 300 ns and 1 us after the rising
       edge: 0.015 and 0.008 mV at tt, 0.041 and 0.018 mV at ss_hot.
       Settling is 169 ns rising and 177 ns falling at worst (ss_cold).
   * - DR-8 the main-function error counts the input steps
     - macro at tt: the largest error after ready includes the lag right
       after each input step and fails function_typical.
     - medium
     - error_mv is the largest abs(v(vout) - v(vin)) sampled 5 ns before the
       end of each input level, after 2.5 us at that level.
     - macro in CI: 0.167 mV at tt (function_typical), 0.498 mV at worst
       over the corners (ff_hot), limit 10 mV.
