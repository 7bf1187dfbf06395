# tobra-drive

tobra-drive is a unity-gain buffer hard macro for an industrial sensor-interface
chip, on the SKY130 1.8 V devices. It drives 50 pF in parallel with 20 kOhm
with at least 10 MHz of unity-gain bandwidth from a 1.62 V to 1.98 V supply
over -40 C to 125 C, powers down to microamps, and wakes in under
2 us. The output stage is a feed-forward push-pull pair: the NMOS sink's gate
is AC-coupled from the first-stage output, so the output transconductance is
gm5 + gm6, while its quiescent current is set by a mirror.

```
                ┌────────────────┐ bias_en, pre  ┌──────────────┐  vbn, vbff  ┌──────────────────────────────┐
 en ───────────►│ tobra_seq      │──────────────►│ tobra_bias   │────────────►│ tobra_amp                    │
 clk 16 MHz ───►│ clock gate     │               │ beta mult.   │             │ vin ► M1/M2 ─ A ─ hdr/M5 ─┬─► vout
 ready ◄────────│ synchroniser   │               │ start-up     │             │       A ─ Rz ─ Cc ────────┤    │
                │ counter, FSM   │──────────────────────────────────────────► │       A ─ Cf ─ G ─ M6 ────┘    │
                └────────────────┘ out_en, pre   └──────────────┘             │ vout ► inn (wire)            │
                 each control line through a kit buffer (buf_2) on VDD        └──────────────────────────────┘
```

The results below are spec/table.md of `bash .ci/run`, which runs
`make test`, on a clean clone of commit e3c2694; both configurations ended
SIGNOFF PASS. Every bench simulates the amplifier core as extracted from its
layout, and the bias block as a schematic. signoff marks these rows "on the
schematic" because tobra_bias is still a schematic, so the last column names
the netlists that each figure comes from. The DC gain stretch goal is missed
at 1.3 V input at the slow corners, gates nothing, and stands in
signoff/pending as out of reach after three recorded attempts (Section 7).
The sequencer and flow benches have no analog corner, and signoff lists
their rows under tt; the flow's slacks are the worse of its slow and fast
Liberty corners (datasheet, Section 3.5).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Phase margin in unity gain, 50 pF and 20 kOhm load | at least 50 | 61.573 | deg | ff_hot | 61.573 | 82.517 | met on the schematic | core extracted, bias schematic |
| Unity-gain bandwidth, 50 pF and 20 kOhm load | at least 10 | 16.52 | MHz | ss_hot | 16.52 | 23.785 | met on the schematic | core extracted, bias schematic |
| Settling to 1 mV, input step 1.0 V to 1.3 V | at most 300 | 175.78 | ns | ss_cold | 90.234 | 175.78 | met on the schematic | core extracted, bias schematic |
| Settling to 1 mV, input step 1.3 V to 1.0 V | at most 300 | 185.82 | ns | ss_cold | 99.043 | 185.82 | met on the schematic | core extracted, bias schematic |
| Share of 40 samples with phase margin of 45 deg or more and offset within 10 mV at 1.15 V | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic | core extracted, bias schematic |
| Wake-up, enable to output settled within 1 mV, whole macro | at most 2 | 1.2161 | us | ss_hot | 0.64913 | 1.2161 | met on the schematic | core extracted, bias schematic, sequencer by d_cosim |
| Active supply current | at most 2.2 | 0.6824 | mA | tt | 0.6824 | 0.6824 | met on the schematic | core extracted, bias schematic, sequencer as routed kit cells |
| Power-down supply current | at most 10 | 0.7024 | uA | ff_hot | 0.7024 | 0.7024 | met on the schematic | core extracted, bias schematic, sequencer as routed kit cells |
| DC open-loop gain | at least 66 | 60.667 | dB | ss_hot | 60.667 | 71.108 | missed on the schematic (stretch) | core extracted, bias schematic |
| Input-referred noise at 1 MHz | at most 12 | 11.279 | nV/rtHz | tt | 11.279 | 11.279 | met on the schematic (stretch) | core extracted, bias schematic |
| Output current with enable low, output held at VSS and at VDD | at most 1 | 0.0031447 | uA | ff_hot | 7.0878e-05 | 0.0031447 | met on the schematic | core extracted, bias schematic |
| Ready rise after the output has settled within 1 mV | at least 0 | 354.47 | ns | ss_hot | 354.47 | 921.56 | met on the schematic | core extracted, bias schematic, sequencer by d_cosim |
| Wake-up after enable toggles at every phase of the sequence | at most 2 | 1.2666 | us | ss_hot | 0.68611 | 1.2666 | met on the schematic | core extracted, bias schematic, sequencer by d_cosim |
| Ready rise after settling, for every enable toggle | at least 0 | 354.38 | ns | ss_hot | 354.38 | 932.5 | met on the schematic | core extracted, bias schematic, sequencer by d_cosim |
| Whole macro, largest output error after ready, typical | at most 10 | 0.16941 | mV | tt | 0.16941 | 0.16941 | met on the schematic | core extracted, bias schematic, sequencer by d_cosim |
| Whole macro, largest output error after ready | at most 10 | 0.44012 | mV | ff_hot | 0.0634 | 0.44012 | met on the schematic | core extracted, bias schematic, sequencer by d_cosim |
| Bias start-up, enable to reference current within 1 percent | at most 1000 | 231.87 | ns | ss_hot | 122.38 | 231.87 | met on the schematic | core extracted, bias schematic |
| Model settling time against the transistors | at most 15 | 6.042 | % | ff_cold | 2.082 | 6.042 | met on the schematic | model, and the core extracted, bias schematic |
| Sequencer self-checking bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | sequencer RTL in Icarus |
| Sequencer reset test in Icarus, unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met | sequencer RTL in Icarus |
| Sequencer setup slack, slow and fast, 5 percent derate | at least 0 | 5.9105 | ns | tt | 5.9105 | 5.9105 | met | routed sequencer |
| Sequencer hold slack, slow and fast, 5 percent derate | at least 0 | 0.1172 | ns | tt | 0.1172 | 0.1172 | met | routed sequencer |
| Sequencer routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |

## 1. Set-up

The project needs these tools of the EDA image: `signoff` (the sign-off
command), ngspice 45 with d_cosim and the Icarus interface (ivlng), Icarus
Verilog 13, Magic and netgen (run by signoff), OpenROAD and Yosys with the
stock OpenROAD flow for sky130hd under `FLOW_HOME`, KLayout with its Python
module in the interpreter named by `PYTHON_EXE`, and the sky130A kit under
`PDK_ROOT`. The model and the plots use NumPy, SciPy and Matplotlib, pinned in
requirements.txt, which `make venv` installs into build/venv. Two commands
cover normal use.

| Command | What it does |
|---|---|
| `make run` | builds the sequencer and simulates the whole macro at typical, printing its figures |
| `make test` | builds everything, runs the model's tests and `signoff run` on every configuration in signoff/, then prints signoff/pending; this is the test command, and CI runs it through `.ci/run` |

`make build` makes, under build/: the Python environment, the sequencer's RTL
for d_cosim, the GDS of the amplifier core, the sequencer through the stock
OpenROAD flow (`make flow`, flow/run.sh, about 75 s) and its routed netlist as
a SPICE subcircuit of kit cells (`make sequencer-spice`,
flow/netlist_to_spice.py). These come before signoff, because the flow and
supply benches read them.

`make BENCH CORNER=NAME` runs one testbench at one corner (for example
`make step CORNER=ss_hot`). The testbenches are loop, step, mismatch, noise,
hiz, bias, m5leak, wake, toggle, macro, supply and model. The sequencer and
flow benches have no corners: `signoff sim signoff/tobra_drive.toml
sequencer` runs the sequencer's self-checking testbench and its reset run in
Icarus, and `signoff sim signoff/tobra_drive.toml flow` times and checks the
routed sequencer.

The following targets serve design work and are not part of CI.

| Command | What it does |
|---|---|
| `make gds` | draws the amplifier core with layout/tobra_amp.py into build/gds/tobra_amp.gds (also part of `make build`) |
| `make picture` | renders doc/tobra_amp_layout.png from that GDS with layout/picture.py |
| `make plots` | runs the benches once at each corner, one run at a time, and draws the datasheet's plots (doc/plot_*.png) with doc/plots.py |
| `make model-test` | runs the model's unit tests (tests/test_model.py, also part of `make test`) |
| `make record-settling` | the model's settling record over 10,000 random steps at ss_cold (doc/records.rst) |
| `make record-offset` | the model's offset record over 100,000 mismatch samples at ss_cold, beside the 40 transistor samples (doc/records.rst) |
| `make noise-split` | prints each amplifier device's share of the input noise on the schematic (bench/noise_split.sp through bench/split.toml); CORNER=NAME picks the corner |
| `make crossings` | runs the bias, loop, step, hiz and wake testbenches once at each of nine crossings of process, supply, temperature and passives (bench/crossings.toml), one run at a time, with each log in build/crossings |
| `make crossings-drawn` | runs loop and step at the same nine crossings on the extracted amplifier core (bench/crossings_drawn.toml) |

The results of both crossing runs are in the design notes, Section 4.

`signoff` judges what the project builds. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands
in signoff/pending with its reason.

## 2. Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| vin | input | buffer input, 1.0 V to 1.3 V |
| vout | output | buffer output, high impedance while en is low |
| en | input | enable, active high, core-domain logic level |
| clk | input | 16 MHz bench clock, gated inside by en |
| ready | output | high once the output has settled after en rose |

## 3. Blocks

Each block is one file. The analog blocks are hand-written SPICE subcircuits,
and the sequencer is synthesisable SystemVerilog.

| Block | File | Function |
|---|---|---|
| tobra_amp | netlist/tobra_amp.spice, layout/tobra_amp.py | NMOS input pair with low-Vt PMOS mirror, low-Vt PMOS common source M5 behind a regular-Vt header, feed-forward sink M6 with Cf and Rb, Rz and Cc, power-down clamps and the precharge switch |
| tobra_bias | netlist/tobra_bias.spice | beta-multiplier reference (10 uA at tt), start-up injector, power-down clamps, the vbff leg and its boost leg while pre is high |
| tobra_seq | rtl/tobra_seq.sv | clock gate on the raw en, enable synchroniser, counter and phase state machine; flow/ takes it through the stock OpenROAD flow for sky130hd |
| tobra_drive | netlist/tobra_drive.spice | top level; drives each control line through a kit buffer. A testbench includes one view of tobra_seq ahead of it: the RTL by d_cosim (netlist/tobra_seq_cosim.spice), or, in the supply testbench, the routed kit cells (build/flow/tobra_seq.spice) |
| model | model/tobra_model.py, model/tobra_bench.py | the buffer's small-signal model: transfer function, slew-limited settling, input noise and offset spread, from the parameters that ngspice reports at a corner |

## 4. Operating sequence

The sequencer counts the gated 16 MHz clock after en rises. The counts are
parameters of tobra_seq.

| Phase | Asserted | Cycles | Ends about |
|---|---|---|---|
| Synchronise | pre | 2 | 125 ns |
| BIAS | bias_en, pre | 6 | 500 ns |
| DRIVE | bias_en, pre, out_en | 12 | 1.25 us |
| COUPLE | bias_en, out_en | 6 | 1.625 us |
| READY | bias_en, out_en, ready | until en falls | |

en low clears every register asynchronously, and each analog control is also
gated by the raw en, so power-down takes effect without a clock edge. In
power-down the bias current is zero, node A is clamped to VDD, the header and
M5 are off, and G is held at VSS through the precharge switch, so the output
is high impedance.

## 5. Power-up rule

en must stay low while VDD ramps and until VDD is within its range. The
sequencer has no power-on clear of its own, so with en high during the ramp
its registers can start in any state. en belongs to the chip's core domain,
whose power-on reset holds it low.

## 6. Layout

The amplifier core (tobra_amp) is drawn by layout/tobra_amp.py with the
klayout.db module, from layer rectangles, and measures 111.0 um by 267.0 um
(29,643 um^2, the tobra_amp.area_um2 figure of `signoff run
signoff/tobra_amp.toml`). Its own configuration, signoff/tobra_amp.toml,
checks Magic and KLayout DRC, netgen LVS, the extraction and the phase margin
of the drawn core at the five corners, and plants one layout fault. In
signoff/tobra_drive.toml every bench simulates the extracted core, while
tobra_bias stays a schematic.

The figure below shows the core. From the bottom, the blocks are the
precharge switch with the inverter's NMOS, the six tail units, the input pair
in two rows (ABBA over BAAB, with a dummy at each end), the interdigitated
mirror, the clamps with the inverter's PMOS, the header beside M5, M6, and
the Rb and Rz strips. The Cc and Cf arrays of MIM units sit at the top, and
the met3 trunks that join the blocks run up the left side. Each block has its
own tap ring. The picture is generated by `make picture`.

![Layout of tobra_amp](doc/tobra_amp_layout.png)

## 7. Open items

signoff/pending lists every row that is not met, with its reason, and CI
prints it. It now holds one row: the DC gain stretch goal, which is missed at
1.3 V input at the slow corners and which three recorded attempts did not
reach (design notes, 1.11). The design review and its covering runs are in
doc/design_review.rst, design failures with their causes and fixes in
doc/design_notes.rst, the model's long records in doc/records.rst, and the
datasheet in doc/datasheet.rst.
