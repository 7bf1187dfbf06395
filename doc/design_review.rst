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
started (DR-1 to DR-8), and the first cut and the work orders for the drawn
core were reviewed the same way (DR-9 to DR-16). The built macro and the
orders for the stages beyond the specification were reviewed next (DR-17 to
DR-26). Each finding was shown by a failing case. The table gives the fix now
in the design, or the reason for none, and the test or run that covers the
finding. Figures of DR-1 to DR-16 come from the sign-off run of commit
e3c2694, in which every bench simulates the extracted amplifier core and the
schematic of tobra_bias. The results of DR-17 to DR-26 come from run A of
the datasheet (signoff run on all three configurations at commit 7886f17,
with the split output stage), in which every bench simulates both analog
blocks as extracted, and from run C (make characteristics at the same
commit). Another run is named where it is used, and the failing cases name
their own runs. Runs outside CI are listed with their commands in the design
notes, Section 4. DR-23, and the trim's part of DR-24, come from run B
(signoff run at commit cb3667e, with the offset trim). The review of the
drawn bias and of the plan for the whole macro gave DR-27 to DR-33, whose
results come from run D (signoff run on all four configurations at commit
b7971b8, with the whole macro drawn).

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
       corner: worst 0.0031 uA at ff_hot, limit 1 uA.
   * - DR-2 supply ramp with enable high
     - VDD ramps from 0 to 1.62 V in 10 us with en high and the clock
       running. The only clear is en low, so ready can be high while the
       reference is still off.
     - high
     - None in the macro. en belongs to the chip's core domain, whose own
       power-on reset holds it low, and a power-on clear would be one more
       analog block with its own ramp corners. The rule that en stays low
       until VDD is within range is stated in the README, Section 5.
     - The sequencer bench in CI (bench/sequencer.sh): the reset run starts
       Icarus with eight copies of the sequencer, every register unknown and
       en low, raises en in seven of them at their own times (some before
       the clock starts), and checks every output each nanosecond for 4 us
       against the reference sequence, counting any unknown or
       high-impedance value. 0 failures and 0 unknown outputs (rows
       sequencer_reset and sequencer_bench). The power-up rule is in
       the README, Section 5, and the datasheet, Section 6. The case is
       recorded as a rule, not a fix.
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
     - supply in CI at tt and ff_hot, the corners of its two rows, with the
       flow's routed sequencer as kit-cell transistors and the clock
       running: 0.702 uA at ff_hot and 0.217 uA at tt, limit 10 uA. With
       the sequencer by d_cosim it read 0.070 uA at ff_hot (design notes,
       3.7).
   * - DR-5 noise needs a large input pair
     - noise at tt, 1 MHz, with 40 um^2 input devices: flicker alone gives
       13 to 15 nV/rtHz.
     - medium
     - Each input device is 180/1.5 (270 um^2). The tail was raised from
       50 to 60 uA for the pair's thermal noise (design notes, 1.8).
     - noise in CI at tt: 11.28 nV/rtHz against the 12 nV/rtHz stretch.
       make noise-split at tt prints each device's share on the schematic:
       the pair 7.09 nV/rtHz each (3.07 flicker, 6.40 thermal), the mirror
       3.20 and 3.27, Rb 1.45.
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
       edge: 0.00 mV at tt and 2.90 mV at ss_cold. Wake-up is 1.216 us at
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
       edge: 0.012 and 0.007 mV at tt, 0.044 and 0.016 mV at ss_hot.
       Settling is 176 ns rising and 186 ns falling at worst (ss_cold).
   * - DR-8 the main-function error counts the input steps
     - macro at tt: the largest error after ready includes the lag right
       after each input step and fails function_typical.
     - medium
     - error_mv is the largest abs(v(vout) - v(vin)) sampled 5 ns before the
       end of each input level, after 2.5 us at that level.
     - macro in CI: 0.169 mV at tt (function_typical), 0.440 mV at worst
       over the corners (ff_hot), limit 10 mV.
   * - DR-9 stability and gain measured at one input level
     - loop at ss_hot with 1.3 V input: 59.8 dB of DC gain against 66.5 dB
       at 1.15 V, because M5 and its header leave about 0.32 V at a 1.3 V
       output on a 1.62 V supply. Phase margin at ff_hot falls from 62.6 deg
       to 60.7 deg at 1.3 V.
     - medium
     - loop measures at 1.0, 1.15 and 1.3 V input and prints pm_deg,
       ugb_mhz and gain_db as the worst of the three, with each level's
       figures beside them. The offset of the mismatch row stays at 1.15 V.
       Three attempts to win the gain back (M5 twice and three times as
       wide, the header twice as wide) failed (design notes, 1.11), so the
       dc_gain stretch row stands in signoff/pending (dc_gain_stretch).
     - loop in CI at every corner: phase margin 61.6 deg at worst (ff_hot),
       bandwidth 16.5 MHz (ss_hot), DC gain 60.7 dB at ss_hot against the
       66 dB stretch. Crossings on the schematic and on the extracted core
       (design notes, 4.8 and 4.9): phase margin 65.3 deg or more,
       bandwidth 15.6 MHz or more, DC gain down to 51.8 dB (fs_hot_low).
   * - DR-10 wake-up measured at 1.15 V input only
     - wake with the input at 1.3 V, where the output slews furthest from
       VSS, and at 1.0 V.
     - medium
     - wake prints wake_us, ready_margin_ns and g_error_mv as the worst of
       1.0 V and 1.3 V input.
     - wake in CI at every corner: 1.216 us at worst (ss_hot), ready margin
       354 ns, g_error_mv 2.90 mV at worst (ss_cold).
   * - DR-11 no count of undefined sequencer outputs
     - An enable pulse shorter than a clock period, or an enable edge next
       to a clock edge. The toggle testbench pulsed en low for 100 ns at one
       clock alignment and judged only wake-up and ready.
     - medium
     - toggle adds 20 ns low pulses at five clock phases (-1, +1, +16, +31
       and +47 ns from a clock rise), one in each phase of the sequence, and
       20 ns high pulses at the same phases in the power-down gaps. Every
       sequencer output that stays between 10 % and 90 % of VDD for more
       than 5 ns at its bridge, ahead of the kit buffer, is counted
       (undefined_outputs), and a count above zero voids both toggle
       figures. The reset run of the sequencer, which applies the same rule,
       applies the unknown and high-impedance rule to every output on every
       cycle, in Icarus.
     - toggle in CI at every corner: no undefined output, wake-up 1.267 us
       and ready margin 354 ns at worst (ss_hot). A scratch copy with
       seq_pre held at VDD/2 for 10 ns counted 1 and voided both figures
       (design notes, 4.10).
   * - DR-12 the pre edge sets the wake-up time
     - wake at ss_hot. The output has settled before the pre edge, and the
       charge injected at the edge kicks it past 1 mV.
     - low
     - None needed for the limit. A smaller kick (a dummy switch, a slower
       pre edge), and then a shorter DRIVE, are the route to a faster
       wake-up (design notes, 3.5).
     - wake in CI prints g_error_mv, error_pre_mv and kick_mv at both input
       levels. On the extracted core the kick is 1.15 to 1.18 mV at ss_hot,
       where wake-up is 1.216 us, 1.01 mV at ss_cold with 1.3 V input, and
       0.55 to 0.78 mV at tt, ff_cold and ff_hot, where wake-up is 0.65 to
       0.80 us.
   * - DR-13 the schematic cannot be compared with a drawn core
     - LVS of a drawn tobra_amp against a schematic with ideal wire-load
       capacitors, Cc and Cf as single plates over 30 um a side, and Rb as
       one 204 um strip.
     - high
     - The schematic lost its wire loads and lists Cc as nine and Cf as four
       MIM units, Rb as six straight strips and the pair's four dummy
       fingers, as drawn by layout/tobra_amp.py. Cc's bottom plate is on
       the output. signoff/tobra_drive.toml simulates the extracted core.
     - signoff run signoff/tobra_amp.toml in CI: SIGNOFF PASS, with DRC
       (Magic and KLayout), LVS and extraction clean and 61.6 deg of phase
       margin at worst (ff_hot). Every row of signoff/tobra_drive.toml that
       the schematic met holds on the extracted core.
   * - DR-14 benches read core devices by instance name
     - loop, mismatch and noise once tobra_amp has its layout key. The
       extracted core renames and splits its devices, so a read by instance
       name stops ngspice and voids the run.
     - high
     - Every bench of signoff/tobra_drive.toml reads only ports, nets and
       the devices of tobra_bias. noise prints only vn_1mhz_nv and iref_ua.
       The per-device split is bench/noise_split.sp, run on the schematic by
       make noise-split through bench/split.toml. The model bench finds each
       group of the core in $SIGNOFF_NETLIST by its gate net and the set of
       its channel nets, sums gm, gds, current and capacitances over its
       fingers, follows Rb's strips by their nets, and stops on an empty
       group or a missing parameter.
     - loop, mismatch and noise in CI on the extracted core: mismatch yield
       1 (40 samples at ss_cold), noise 11.28 nV/rtHz at tt. make
       noise-split at tt: the pair 7.09 nV/rtHz each, the mirror 3.20 and
       3.27, Rb 1.45. model in CI at every corner on the extracted core:
       settling agrees with the transistors within 2.08 to 6.04 %, limit
       15 %. make model-test: a renumbered, finger-split netlist
       (tests/cases/renumbered.spice) gives the same groups, and a netlist
       without M2 (tests/cases/no_pair.spice) stops the model.
   * - DR-15 a planted fault in a drawn source is never simulated
     - A layout fault that patches layout/tobra_amp.py. The copy in which
       signoff plants it still holds the clean GDS, so nothing fails.
     - high
     - The layout fault pair_drain_to_a (half of M1's fingers strapped to
       node a) is a fault of signoff/tobra_amp.toml whose build is make -B
       gds, so the copy draws its own GDS. The fault that moves a model
       figure, vbn_diode_doubled, patches tobra_bias, which stays a
       schematic, so every bench sees it: the vbn diode of two units halves
       the beta multiplier's ratio, and the tail falls from about 60 to
       about 13 uA.
     - faults check of signoff/tobra_amp.toml in CI: pair_drain_to_a fails
       lvs. faults check of signoff/tobra_drive.toml: no_startup fails
       bias_startup at all five corners, vbn_diode_doubled fails
       unity_gain_bandwidth (model UGB 19.81 to 2.73 MHz at tt, design
       notes, 6.4), and ready_early fails sequencer_bench (design notes,
       3.8).
   * - DR-16 the gate-level sequencer must exist before the benches run
     - A clean clone in CI. A flow run inside the flow bench would leave its
       netlist in that bench's folder, while the supply bench beside it
       includes a gate-level file that does not exist yet.
     - high
     - make build runs the flow (make flow, flow/run.sh through the stock
       OpenROAD flow for sky130hd, slow and fast corners, 5 % derate, the
       clock gate kept as sky130_fd_sc_hd__dlclkp_1) and the conversion of
       its routed netlist into kit-cell SPICE (make sequencer-spice,
       flow/netlist_to_spice.py) under build/flow, and .ci/run runs make
       test, which builds before signoff. The flow bench times and checks
       that routed result, and the supply bench includes that SPICE file.
     - .ci/run on a clean clone: flow setup slack 5.911 ns (slow), hold
       slack 0.117 ns (fast), no routing, antenna, DRC or electrical
       violation, and supply met at tt and ff_hot with the gate-level
       sequencer.
   * - DR-17 the unity-gain frequency over mismatch
     - signoff sim signoff/tobra_drive.toml mismatch --corner ss_cold, 40
       samples at commit b403dab: the crossing spread from 9.98 to 25.6 MHz
       at 1.0 V input, one sample below 10 MHz, following the reference
       current (sigma 7.8 %) on a flat stretch of the loop gain.
     - medium
     - One device at a time was shifted by its threshold spread (design
       notes, 2.6). The reference's PMOS legs held 62 % of the variance and
       the vbn diode 31 %. The PMOS unit is now w=32 l=2, the vbn unit and
       the six tail units w=16 l=2, K is 8 with the diode in the middle of
       one row of equal units, and the vbff reference is two fingers of M6's
       unit. Rz went from 1.6 to 1.73 kOhm to lift the flat stretch (design
       notes, 1.12), which cost phase margin at ff_hot (61.6 to 56.6 deg).
     - Row mismatch_bandwidth in CI, every one of 40 samples at ss_cold and
       ss_hot: lowest 11.33 MHz (ss_cold) and 11.72 MHz (ss_hot), limit
       10 MHz, against 15.87 and 17.79 MHz before the output stage was
       split (run of commit 24d9f1d). The spread at ss_cold is 11.33 to
       14.41 MHz (sigma 0.62 MHz). phase_margin at every corner: 57.9 deg
       at worst (ff_hot). The crossings hold 57.6 deg and 12.2 MHz or more
       (design notes, 4.12).
   * - DR-18 the model's noise reads low
     - model at every corner: 8.23 against 11.28 nV/rtHz at tt, 10.14
       against 14.43 at ss_hot (commit b403dab).
     - medium
     - The model bench takes gamma of the pair and the mirror from .noise of
       one lone finger of each group at its own operating point, and the
       thermal term is 8kT/gm1 (gamma_pair + gamma_mirror gm3/gm1). It prints
       noise_error_pct, the model less .noise in percent (design notes,
       6.3).
     - Row model_noise in CI at every corner, within 15 % either way:
       -1.64 to -1.39 %. make model-test covers the term.
   * - DR-19 the output jumps when en falls
     - wake at ss_hot: 20 ns after en falls, vout rose from 1.300 to
       1.392 V, because G was pulled down within nanoseconds while M5 waited
       for the header's small driver.
     - low
     - The header's pull-up is now w=20 l=0.15 and a new NMOS on en_n pulls
       G down from the same edge, so both output devices stop within about
       1 ns (design notes, 1.13). What stays is the charge that the A clamp
       puts through Rz and Cc onto the output. A switch in series with Rz
       removed most of it but lost the phase margin at the fs_cold crossing
       (31.2 deg), and was taken out (design notes, 1.14). The goal of
       about 10 mV is not met and gates nothing.
     - pd_glitch_mv of wake in CI at every corner: 66.5 (ff_hot) to
       88.3 mV (ss_cold) with 50 pF, against 157 to 184 mV before the fix,
       and 177 to 290 mV in the light range with 10 pF (design notes,
       8.6). The datasheet states it (Section 6).
   * - DR-20 the bias faults stop reaching the benches once it is drawn
     - no_startup and vbn_diode_doubled patched netlist/tobra_bias.spice,
       while every bench simulates the extraction of the unchanged GDS.
     - high
     - Both faults patch layout/tobra_bias.py and the schematic together,
       so LVS still matches, and name make -B gds as their build.
     - faults check of signoff/tobra_drive.toml in CI: no_startup fails
       bias_startup, vbn_diode_doubled (the diode drawn as two units, so K
       falls to four) fails unity_gain_bandwidth at 3.52 to 6.06 MHz.
   * - DR-21 the datasheet lacks a buffer user's characteristics
     - A user choosing the buffer finds no slew rate, closed-loop bandwidth,
       PSRR or output impedance.
     - low
     - The step testbench prints the rising and falling slew rates, and the
       closed-loop testbench (bench/closed.sp) the -3 dB bandwidth and
       peaking, PSRR at DC, 100 kHz and 1 MHz and the output impedance at
       1 MHz. make characteristics runs them with the loop testbench in
       both ranges and the wrong range at the five corners.
     - Run C, in the datasheet's Section 3.7 with its run: in the full range
       slew 4.55 to 12.05 V/us, bandwidth 25.3 to 36.5 MHz, PSRR at 1 MHz
       30.4 dB or more, output impedance at 1 MHz 7.5 to 15.3 Ohm; in the
       light range bandwidth 13.2 to 33.2 MHz and output impedance 21.6 to
       45.2 Ohm.
   * - DR-22 benches read bias devices by name
     - loop, mismatch, noise and bias once tobra_bias has its layout key:
       the extraction renames xmn1, xmp2 and xmn2, and the runs are void.
     - high
     - The loop, noise and bias testbenches read the reference from a copy
       of the vbn unit on the testbench's side, held at vbn by a
       voltage-controlled source (bench/reference_copy.spice). The bias
       testbench takes its target from the .nodeset operating point of the
       same deck, and the injector counts as off when v(kick) ends below
       100 mV. pg and kick are labelled on met3 in the layout's top cell.
       noise_split still reads devices by name, through signoff sim
       --schematic.
     - loop, mismatch, noise and bias in CI with both blocks extracted:
       bias start-up 244.7 to 359.9 ns, limit 1000 ns. On the schematic at
       commit 72af689 every figure equals that of commit b403dab (design
       notes, 7.4).
   * - DR-23 a six-bit trim cannot hold its range and its step over
       temperature
     - A DAC that tracks the reference with 31 steps above the mid code
       needs a step of 0.129 mV at -40 C for +-4 mV, which grows to about
       0.22 mV at 125 C, over the 0.15 mV limit.
     - high
     - Seven bits, trim[6:0], with 63 steps above the mid code. The units
       sit on vbff, whose long channel gains on the short vbff device as
       the temperature falls, so the step spreads only from 0.089 to
       0.122 mV over the corners (design notes, 9.1). The search ends on the
       nearer of the two codes that bracket zero.
     - Rows trim_range_below and trim_range_above (6.116 mV or more),
       trim_step_max (0.1219 mV at worst) and trim_step_min (0.0892 mV or
       more) at every corner in run B, and trim_residual (within
       0.058 mV) and trim_corner_residual (0.463 mV at worst) over 40
       samples at every corner.
   * - DR-24 rows with samples run at tt alone, and a command ignores at
     - A residual row with samples and no corners runs only at tt, and
       model/tobra_bench.py fixed its load at 50 pF and 20 kOhm, so a
       light-range model row would judge full-range figures and pass.
     - medium
     - The model bench reads the range and the load from SIGNOFF_LIGHT,
       SIGNOFF_CLOAD and SIGNOFF_RLOAD (model_range) or from its command
       line (model), fails when one is missing or given twice, and prints
       model_light, model_cload_pf and model_rload_kohm. The
       mismatch_bandwidth row lists its corners, and so do the trim's two
       residual rows, all five.
     - Row model_settling_light at every corner in run A: 5.08 to 8.88 %,
       with the bench printing light 1, 10 pF and 100 kOhm. The model's
       unit tests check the conditions and that the light and full ranges'
       phase margins differ (8 deg at tt); the case on their rises is a
       listed miss (design notes, 8.5). In run B trim_corner_residual
       ranges over the five corners, -0.217 to 0.463 mV, where tt alone
       would have given the trim conditions' -0.047 to 0.049 mV.
   * - DR-25 the power-down glitch measure reads the load's decay
     - wake at every corner: the largest move in 200 ns reads the decay
       through the load itself, 157 to 204 mV with no glitch at all.
     - low
     - pd_glitch_mv is the departure from an exponential decay that starts
       from vout 5 ns before the edge, with its time constant fitted between
       1 us and 3 us after the edge. A missing edge or a fit outside 0.8 to
       2 us leaves the figure at 1000 mV.
     - wake in CI at every corner: fitted time constant 1.15 to 1.18 us
       with 50 pF and 1.73 to 1.90 us with the light range's 10 pF.
   * - DR-26 taking the range at the rise of en races with en's own clear
     - A flop clocked by en, with its clear on en low, releases its clear on
       the edge that clocks it, and the flow leaves the path untimed.
     - low
     - The range latch samples light on the gated clock while the
       sequencer synchronises en, six cycles before out_en rises, and holds
       it until en falls, which clears it with every other register. light
       has the same input delay bound as en in flow/tobra_seq.sdc, and
       light_en reaches the core through its own kit buffer.
     - sequencer_bench in run A: 14162 checks, none failed, with 475
       changes of light at random cycles, 138 of them near a sampling edge;
       sequencer_reset with no unknown output; flow setup slack 6.304 ns and
       hold slack 0.118 ns, no violation.
   * - DR-27 the sequencer's clock runs all through READY
     - Macro with the gate-level sequencer at tt, 1.3 V input, 50 pF and
       20 kOhm, with 1 Ohm in vdd and in vss, from 4 us to 5 us: supply
       peaks of 1.67 mA against 0.69 mA of mean, and 42 uV peak to peak on
       the output, against 1 uV with the clock stopped.
     - medium
     - The clock gate opens on en while the phase is short of READY, so the
       edge that enters READY is the last one. en low clears every register
       without a clock edge and opens the gate for the next wake-up.
     - sequencer in run D: 0 gated-clock edges in READY (row
       sequencer_clock_stopped, at most 0), against 552 with the gate on en
       alone, which the planted fault clock_in_ready restores and the row
       catches. supply in run D at tt: 0.6945 mA of mean and 0.7121 mA of peak current in READY with
       the clock stopped (0.2642 and 0.2817 mA in the light range). The run with 1 Ohm in
       each supply was not repeated.
   * - DR-28 the phase margin under mismatch is least at the fast corners
     - 40 mismatch samples at ff_hot of another draw: 52.9 deg against a
       nominal 56.6 deg.
     - medium
     - Row mismatch_phase_margin: every one of 40 samples at ff_hot and
       ff_cold at 50 deg or more.
     - mismatch_phase_margin in run D: 56.745 deg at ff_hot (sample 36) and 59.161 deg at
       ff_cold, the least of 40 samples at each corner.
   * - DR-29 the control buffers stand in two places at once
     - LVS of the whole macro: the schematic held five kit buf_2 outside
       the sequencer that the layout lacked, and moving them into the flow
       alone would have left the d_cosim bridges driving the analog blocks.
     - high
     - The RTL instances a kit buf_2 on each of the five control outputs.
       The flow buffers only the inputs, and flow/keep_buffers.tcl stops it
       unless each output is driven by its buf_2 alone, then marks it
       dont_touch. netlist/tobra_drive.spice holds no buffer, and the d_cosim
       view places the same kit cells behind its bridges. The toggle
       testbench counts mid-rail levels on the nets ahead of them.
     - lvs of signoff/tobra_macro.toml in run D (682 devices after
       netgen's merging and 347 nets, matched uniquely); toggle and wake
       of signoff/tobra_drive.toml at every corner in run D: wake-up 1.209 us at worst (ff_hot), toggle wake-up
       1.258 us (ff_cold), no control held at mid-rail ahead of the
       buffers at any corner.
   * - DR-30 the whole-macro benches lose the top's wiring
     - wake, toggle, macro and supply after the wire loads leave
       netlist/tobra_drive.spice, which LVS needs free of them.
     - medium
     - bench/tobra_drive_wires.spice, written by bench/top_wires.py from
       the drawn macro's extraction less the blocks' own (make wires at
       commit 9b6946e), is included by those four decks after the top.
       The wake row of signoff/tobra_macro.toml judges the wiring as drawn.
     - The whole-macro rows of signoff/tobra_drive.toml at every corner in
       run D, and wake_up of signoff/tobra_macro.toml: 0.819 to 1.208 us
       on the extracted macro.
   * - DR-31 the extracted macro's row can pass with a miscounting sequencer
     - wake on the extracted macro reads only en and vout, at ngspice's
       default truncation tolerance, under which the gate-level sequencer
       miscounted.
     - medium
     - bench/macro_wake.sp sets trtol to 1 and voids its figure unless ready
       rises within 62.5 ns after the 26th clock edge and after the output
       has settled. The planted assembly slip feedback_to_inp (the feedback
       link drawn to inp in layout/tobra_drive.py) moves a pin join, so LVS
       is its check.
     - wake_up in run D: ready 0.84 to 2.37 ns after the 26th edge and
       363 ns or more after settling at the five corners; a copy of the
       deck that expected the 25th edge voided its figure. feedback_to_inp
       fails LVS in run D (vin and vout shorted).
   * - DR-32 the routed sequencer brings met5 into the macro
     - The stock grid put the sequencer's supply pins and three stripes on
       met5, so the LEF would show them as pins and a chip's met5 strap of
       the other supply could short to them.
     - medium
     - flow/pdn.tcl gives met1 rails and met4 stripes with the supply pins
       on met4, and routing stops at met4. The macro's met4 straps run at
       its left edge, clear of the MIM arrays, and the LEF blocks met5 over
       the core.
     - The LEF check of signoff/tobra_macro.toml in run D; make lef refuses
       a GDS with any met5 or via4 shape, and the macro's GDS holds none.
   * - DR-33 the floorplan asked for a far end that the core lacks
     - The core's pair sits at the bottom and Rb, Rz, Cc and Cf at the top,
       so no place is far from all of them, and the budget summed the
       blocks' areas, not the outline.
     - low
     - A dimensioned floorplan (design notes, 10.1): the bias beside the
       core's bottom, the sequencer beside the middle band inside a tap
       ring, 36.5 um from Cc and 57.4 um or more from the pair, the mirror,
       Rb, Rz and Cf.
     - outline_area in run D: 55,670 um2 against 60,000 um2, and the LEF's
       SIZE 196.34 by 283.54 um.
   * - DR-34 the datasheet's wake-up rows predated the trim
     - From run A, Section 3.3 said the full range settles before the pre
       edge everywhere; at ff_cold and ff_hot it ends after.
     - low
     - Rows restated.
     - Run E of the datasheet.
   * - DR-35 tap rings short of implant on their inner top edge
     - nsd.5a and psd.5a ask 0.125 um of nsdm or psdm beyond tap; the top
       side's implant began on the ring's inner edge. At commit f2376ae,
       bench/implant.py counts 11 edges in the core, 7 in the reference
       and 19 in the macro. signoff's drc passes them.
     - high
     - tap_ring in layout/primitives.py grows each side's implant by
       0.125 um on every edge.
     - implant_enclosure of tobra_amp, tobra_bias and tobra_macro in run F
       of the datasheet: 0 violations each; the fault ring_implant_flush
       fails the core's row with 11; tests/test_implant.py.
