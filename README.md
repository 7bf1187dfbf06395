# tobra-drive

tobra-drive is a unity-gain buffer hard macro for an industrial sensor-interface
chip, on the SKY130 1.8 V devices. It drives 50 pF in parallel with 20 kOhm
with at least 10 MHz of unity-gain bandwidth from a 1.62 V to 1.98 V supply
over -40 C to 125 C, powers down to microamps, and wakes in under
2 us. The output stage is a feed-forward push-pull pair: the NMOS sink's gate
is AC-coupled from the first-stage output, so the output transconductance is
gm5 + gm6, while its quiescent current is set by a mirror. The pin light
selects a light-load range at each wake-up, for 10 pF in parallel with
100 kOhm and lighter loads, which runs the output stage on a light segment
for 0.264 mA instead of 0.695 mA at typical. A static seven-bit code on
trim6 .. trim0 trims the input offset over +-6 mV in steps of 0.09 to
0.12 mV.

The macro is one hard macro of 196.34 um by 283.54 um (55,670 um2), drawn on
met1 to met4 with its supplies as met4 straps, vin and vout on its left edge
and the logic pins on its top edge (datasheet, Section 10). The picture is
made by `make picture` from the GDS.

![Layout of the whole macro](doc/tobra_drive_layout.png)

A chip takes the macro as the views below, each built by the make target
given. Only SIGNOFF PASS from `signoff run` signs a view off.

| View | File | Target | Use in a chip's flow |
|---|---|---|---|
| GDS | build/gds/tobra_drive.gds | `make macro-gds` | merged at the macro's placement |
| LEF abstract | build/lef/tobra_drive.lef | `make lef` (Magic) | floorplan and routing: CLASS BLOCK, 15 pins with direction and use, every other shape under OBS, met5 blocked over the amplifier core |
| Black-box Verilog | netlist/tobra_drive.v | committed source | the chip's netlist and synthesis, with vdd and vss |
| Extracted netlist | build/extracted/tobra_drive.spice | `make extracted` | chip-level simulation: flat, in the schematic's port order, capacitance only |
| Model | model/tobra_model.py | `make model-test` tests it | system-level settling, noise, offset and trim |
| Datasheet | doc/datasheet.rst | committed | the integrator's reference |

The GDS, LEF and extracted netlist are generated and not committed.

```
                ┌────────────────┐ bias_en, pre  ┌──────────────┐  vbn, vbff  ┌──────────────────────────────┐
 en ───────────►│ tobra_seq      │──────────────►│ tobra_bias   │────────────►│ tobra_amp                    │
 clk 16 MHz ───►│ clock gate     │               │ beta mult.   │             │ vin ► M1/M2 ─ A ─ hdr/M5 ─┬─► vout
 ready ◄────────│ synchroniser   │               │ start-up     │             │       A ─ Rz ─ Cc ────────┤    │
 light ────────►│ range latch    │               └──────────────┘             │       A ─ Cf ─ G ─ M6 ────┘    │
                │ counter, FSM   │──────────────────────────────────────────► │ light_en ► range gate        │
                └────────────────┘ out_en, light_en, pre                      │ vout ► inn (wire)            │
                 each control line through a kit buffer (buf_2) in tobra_seq  └──────────────────────────────┘
```

The results below are spec/table.md of `signoff run signoff/tobra_drive.toml`
and of `signoff run signoff/tobra_macro.toml` at commit b7971b8 (run D of
the datasheet), with the netlists of each row added. All four configurations
ended SIGNOFF PASS in that run, with the six planted faults of
signoff/tobra_drive.toml and the assembly fault of signoff/tobra_macro.toml
caught. Every bench of signoff/tobra_drive.toml simulates both analog
blocks, tobra_amp and tobra_bias, as extracted from their layouts, at the
trim's mid code (64), and its whole-macro benches add the top's wire loads
taken from the drawn macro's extraction. signoff marks those rows "on the
schematic" because the sequencer and its kit buffers are simulated from the
kit's SPICE netlists with no layout extracted, so the last column names the
netlists that each figure comes from. The last three rows are the whole
macro's, from signoff/tobra_macro.toml: the wake-up on the extracted macro,
Magic's antenna count and the outline. The DC gain stretch goal is missed at
1.3 V input at the slow corners and at ff_hot, gates nothing, and stands in
signoff/pending (Section 7). The sequencer, flow and antenna benches have no
analog corner, and signoff lists their rows under tt; the flow's slacks are
the worse of its slow and fast Liberty corners (datasheet, Section 3.5). The
rows after the specification's are the project's own: the mismatch bandwidth
and phase margin, the model's noise, the sequencer's gated-clock edges in
READY, the load range's rows, whose Where column gives the range (light) and
the load (cload, rload) of each figure, the wrong range's three goals, which
gate nothing, and the offset trim's rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Phase margin in unity gain, 50 pF and 20 kOhm load | at least 50 | 57.715 | deg | ff_hot | 57.715 | 79.049 | met | both blocks extracted |
| Unity-gain bandwidth, 50 pF and 20 kOhm load | at least 10 | 12.44 | MHz | ss_hot | 12.44 | 18.846 | met | both blocks extracted |
| Settling to 1 mV, input step 1.0 V to 1.3 V | at most 300 | 113.81 | ns | ss_cold | 62.894 | 113.81 | met | both blocks extracted |
| Settling to 1 mV, input step 1.3 V to 1.0 V | at most 300 | 125.27 | ns | ss_cold | 63.465 | 125.27 | met | both blocks extracted |
| Share of 40 samples with phase margin of 45 deg or more and offset within 10 mV at 1.15 V | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met | both blocks extracted |
| Wake-up, enable to output settled within 1 mV, whole macro | at most 2 | 1.2086 | us | ff_hot | 0.81825 | 1.2086 | met on the schematic | both blocks extracted, sequencer by d_cosim |
| Active supply current | at most 2.2 | 0.69446 | mA | tt | 0.69446 | 0.69446 | met on the schematic | both blocks extracted, sequencer as routed kit cells |
| Power-down supply current | at most 10 | 1.0745 | uA | ff_hot | 1.0745 | 1.0745 | met on the schematic | both blocks extracted, sequencer as routed kit cells |
| DC open-loop gain | at least 66 | 60.352 | dB | ss_hot | 60.352 | 70.865 | missed (stretch) | both blocks extracted |
| Input-referred noise at 1 MHz | at most 12 | 11.348 | nV/rtHz | tt | 11.348 | 11.348 | met (stretch) | both blocks extracted |
| Output current with enable low, output held at VSS and at VDD | at most 1 | 0.0018747 | uA | ss_hot | 6.5537e-05 | 0.0018747 | met | both blocks extracted |
| Ready rise after the output has settled within 1 mV | at least 0 | 361.93 | ns | ff_hot | 361.93 | 752.47 | met on the schematic | both blocks extracted, sequencer by d_cosim |
| Wake-up after enable toggles at every phase of the sequence | at most 2 | 1.2581 | us | ff_cold | 0.80035 | 1.2581 | met on the schematic | both blocks extracted, sequencer by d_cosim |
| Ready rise after settling, for every enable toggle | at least 0 | 362.42 | ns | ff_hot | 362.42 | 766.07 | met on the schematic | both blocks extracted, sequencer by d_cosim |
| Whole macro, largest output error after ready, typical | at most 10 | 0.30169 | mV | tt | 0.30169 | 0.30169 | met on the schematic | both blocks extracted, sequencer by d_cosim |
| Whole macro, largest output error after ready | at most 10 | 0.66306 | mV | ff_hot | 0.188 | 0.66306 | met on the schematic | both blocks extracted, sequencer by d_cosim |
| Bias start-up, enable to reference current within 1 percent | at most 1000 | 359.88 | ns | ss_hot | 244.69 | 359.88 | met | both blocks extracted |
| Model settling time against the transistors | at most 15 | 6.673 | % | ss_cold | 2.968 | 6.673 | met | model, and both blocks extracted |
| Sequencer self-checking bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | sequencer RTL in Icarus |
| Sequencer reset test in Icarus, unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met | sequencer RTL in Icarus |
| Sequencer setup slack, slow and fast, 5 percent derate | at least 0 | 6.0544 | ns | tt | 6.0544 | 6.0544 | met | routed sequencer |
| Sequencer hold slack, slow and fast, 5 percent derate | at least 0 | 0.1055 | ns | tt | 0.1055 | 0.1055 | met | routed sequencer |
| Sequencer routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |
| Unity-gain bandwidth of every one of 40 mismatch samples, 50 pF and 20 kOhm load | at least 10 | 11.492 | MHz | ss_cold sample 27 | 11.492 | 13.998 | met | both blocks extracted |
| Phase margin of every one of 40 mismatch samples, 50 pF and 20 kOhm load | at least 50 | 56.745 | deg | ff_hot sample 36 | 56.745 | 62.171 | met | both blocks extracted |
| Sequencer gated-clock edges in READY, self-checking and reset runs | at most 0 | 0 |  | tt | 0 | 0 | met | sequencer RTL in Icarus |
| Model input noise at 1 MHz against .noise | at least -15, at most 15 | -2.777 | % | ff_cold | -2.777 | -2.388 | met | model, and both blocks extracted |
| Light range, phase margin in unity gain, 10 pF and 100 kOhm load | at least 50 | 67.869 | deg | ff_hot cload=10p light=1 rload=100k | 67.869 | 83.786 | met | both blocks extracted |
| Light range, unity-gain bandwidth, 10 pF and 100 kOhm load | at least 10 | 11.383 | MHz | ss_hot cload=10p light=1 rload=100k | 11.383 | 19.402 | met | both blocks extracted |
| Light range, settling to 1 mV, input step 1.0 V to 1.3 V | at most 300 | 108.31 | ns | ss_cold cload=10p light=1 rload=100k | 51.994 | 108.31 | met | both blocks extracted |
| Light range, settling to 1 mV, input step 1.3 V to 1.0 V | at most 300 | 121.41 | ns | ss_cold cload=10p light=1 rload=100k | 55.326 | 121.41 | met | both blocks extracted |
| Light range, wake-up, enable to output settled within 1 mV | at most 2 | 1.2078 | us | ff_hot cload=10p light=1 rload=100k | 0.82343 | 1.2078 | met on the schematic | both blocks extracted, sequencer by d_cosim |
| Light range, ready rise after the output has settled within 1 mV | at least 0 | 363.58 | ns | ff_hot cload=10p light=1 rload=100k | 363.58 | 747.75 | met on the schematic | both blocks extracted, sequencer by d_cosim |
| Light range, whole macro, largest output error after ready | at most 10 | 0.96785 | mV | ff_hot cload=10p light=1 rload=100k | 0.31704 | 0.96785 | met on the schematic | both blocks extracted, sequencer by d_cosim |
| Light range, active supply current with the gate-level sequencer | at most 0.3 | 0.26416 | mA | tt cload=10p light=1 rload=100k | 0.26416 | 0.26416 | met on the schematic | both blocks extracted, sequencer as routed kit cells |
| Light range, model settling time against the transistors | at most 15 | 9.249 | % | ff_hot cload=10p light=1 rload=100k | 5.715 | 9.249 | met | model, and both blocks extracted |
| Full range, phase margin in unity gain, 10 pF and 100 kOhm load | at least 50 | 91.621 | deg | ff_hot cload=10p light=0 rload=100k | 91.621 | 106.45 | met | both blocks extracted |
| Full range, unity-gain bandwidth, 10 pF and 100 kOhm load | at least 10 | 14.309 | MHz | ss_cold cload=10p light=0 rload=100k | 14.309 | 25.78 | met | both blocks extracted |
| Full range, settling to 1 mV, 1.0 V to 1.3 V, 10 pF and 100 kOhm load | at most 300 | 126.45 | ns | ss_cold cload=10p light=0 rload=100k | 66.862 | 126.45 | met | both blocks extracted |
| Full range, settling to 1 mV, 1.3 V to 1.0 V, 10 pF and 100 kOhm load | at most 300 | 137.97 | ns | ss_cold cload=10p light=0 rload=100k | 73.232 | 137.97 | met | both blocks extracted |
| Light range with 50 pF and 20 kOhm, phase margin (goal) | at least 30 | 40.014 | deg | ff_hot cload=50p light=1 rload=20k | 40.014 | 54.183 | met (stretch) | both blocks extracted |
| Light range with 50 pF and 20 kOhm, settling, 1.0 V to 1.3 V | at most 300 | 190.89 | ns | ff_hot cload=50p light=1 rload=20k | 158.36 | 190.89 | met (stretch) | both blocks extracted |
| Light range with 50 pF and 20 kOhm, settling, 1.3 V to 1.0 V | at most 300 | 180.88 | ns | ss_cold cload=50p light=1 rload=20k | 162.35 | 180.88 | met (stretch) | both blocks extracted |
| Offset trim, range from the mid code down to code 0 | at least 4 | 6.212 | mV | ss_hot | 6.212 | 7.2282 | met | both blocks extracted |
| Offset trim, range from the mid code up to code 127 | at least 4 | 6.1156 | mV | ss_hot | 6.1156 | 7.1081 | met | both blocks extracted |
| Offset trim, largest step between adjacent codes | at most 0.15 | 0.12188 | mV | ff_hot | 0.09867 | 0.12188 | met | both blocks extracted |
| Offset trim, smallest step between adjacent codes | at least 0.001 | 0.089188 | mV | ss_cold | 0.089188 | 0.10911 | met | both blocks extracted |
| Trimmed offset of every one of 40 mismatch samples at 27 C and 1.8 V | at least -0.1, at most 0.1 | -0.058209 | mV | ff_cold sample 10 | -0.058209 | 0.057997 | met | both blocks extracted |
| Trimmed offset of every one of 40 mismatch samples at the corner's supply and temperature | at least -1, at most 1 | 0.46324 | mV | ff_hot sample 36 | -0.21654 | 0.46324 | met | both blocks extracted |
| Wake-up of the extracted macro, enable to output settled within 1 mV, ready on the 26th clock edge and after settling | at most 2 | 1.2079 | us | ff_hot | 0.81887 | 1.2079 | met | whole macro extracted, sequencer as extracted kit cells |
| Antenna violations in Magic's check of the macro's GDS, with the kit's rules | at most 0 | 0 |  | tt | 0 | 0 | met | whole macro extracted, sequencer as extracted kit cells |
| Outline area of the whole macro | at most 60000 | 55670 | um2 | the bounding box of tobra_drive | 55670 | 55670 | met | whole macro extracted, sequencer as extracted kit cells |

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
for d_cosim, the GDS of both analog blocks, the sequencer through the stock
OpenROAD flow (`make flow`, flow/run.sh, about 55 s), its routed netlist as
a SPICE subcircuit of kit cells (`make sequencer-spice`,
flow/netlist_to_spice.py), the whole macro's GDS (`make macro-gds`,
layout/tobra_drive.py) and its LEF (`make lef`, layout/write_lef.py). These
come before signoff, because the flow, supply and whole-macro benches read
them.

`make BENCH CORNER=NAME` runs one testbench at one corner (for example
`make step CORNER=ss_hot`). The testbenches are loop, step, closed,
mismatch, noise, hiz, bias, m5leak, wake, toggle, macro, supply and model.
Each deck's .param line sets the full range with 50 pF and 20 kOhm, and a
row's at values set the range and the load (`signoff sim
signoff/tobra_drive.toml step --corner tt --at light=1 --at cload=10p --at
rload=100k`). The model's second
entry, model_range, takes the range and the load from a row's at alone
(`signoff sim signoff/tobra_drive.toml model_range --corner tt --at light=1
--at cload=10p --at rload=100k`). The sequencer and
flow benches have no corners: `signoff sim signoff/tobra_drive.toml
sequencer` runs the sequencer's self-checking testbench and its reset run in
Icarus, and `signoff sim signoff/tobra_drive.toml flow` times and checks the
routed sequencer.

The following targets serve design work and are not part of CI.

| Command | What it does |
|---|---|
| `make gds` | draws the amplifier core and the bias reference with layout/tobra_amp.py and layout/tobra_bias.py into build/gds/ (also part of `make build`) |
| `make macro-gds` | draws the whole macro from the two blocks' GDS and the flow's final GDS of the sequencer into build/gds/tobra_drive.gds, without rerunning the flow (also part of `make build`) |
| `make lef` | writes build/lef/tobra_drive.lef from the macro's GDS with Magic (also part of `make build`) |
| `make extracted` | writes the macro's extracted netlist, build/extracted/tobra_drive.spice, with `signoff extract` |
| `make wires` | extracts the macro and both blocks and regenerates the top's wire loads, bench/tobra_drive_wires.spice, with bench/top_wires.py |
| `make antenna` | runs Magic's antenna check on the macro's GDS (ANTENNA_CELL=tobra_amp or tobra_bias for a block) |
| `make picture` | renders doc/tobra_amp_layout.png, doc/tobra_bias_layout.png and doc/tobra_drive_layout.png from those GDS files with layout/picture.py |
| `make plots` | runs the benches once at each corner, one run at a time, and draws the datasheet's plots (doc/plot_*.png) with doc/plots.py, the loop gain and the step in both ranges |
| `make characteristics` | runs step, closed and loop once at each corner in the full range (50 pF, 20 kOhm), the light range (10 pF, 100 kOhm) and the wrong range (light with 50 pF, 20 kOhm), one run at a time, and writes their table to build/characteristics/table.md with doc/characteristics.py |
| `make model-test` | runs the unit tests under tests/: the model's (tests/test_model.py), the antenna bench's and the implant check's; also part of `make test` |
| `make record-settling` | the model's settling record over 10,000 random steps at ss_cold (doc/records.rst) |
| `make record-offset` | the model's offset record over 100,000 mismatch samples at ss_cold, beside the 40 transistor samples (doc/records.rst) |
| `make noise-split` | prints each amplifier device's share of the input noise on the schematic (bench/noise_split.sp through bench/split.toml); CORNER=NAME picks the corner |
| `make crossings` | runs the bias, loop, step, hiz and wake testbenches once at each of nine crossings of process, supply, temperature and passives (bench/crossings.toml), one run at a time, with each log in build/crossings |
| `make crossings-drawn` | runs the same testbenches at the same nine crossings on both extracted blocks (bench/crossings_drawn.toml) |

`SCHEMATIC=1` makes `make plots` and `make characteristics` simulate the
schematic of both blocks. The results of both crossing runs are in the design
notes, Section 4.

`signoff` judges what the project builds. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands
in signoff/pending with its reason.

## 2. Pins

The macro has the following pins. Their layers and places on the outline are
given in the datasheet, Section 10.2.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| vin | input | buffer input, 1.0 V to 1.3 V |
| vout | output | buffer output, high impedance while en is low |
| en | input | enable, active high, core-domain logic level |
| light | input | load range, taken at each wake-up: low for the full range (50 pF in parallel with 20 kOhm, down to 10 pF in parallel with 100 kOhm), high for the light range (10 pF in parallel with 100 kOhm and lighter) |
| trim6 .. trim0 | input | offset trim code trim[6:0], static, offset binary with trim6 the MSB; the code rises with the offset vout - vin (datasheet, Section 9) |
| clk | input | 16 MHz bench clock, gated inside: it runs from the rise of en until the phase reaches READY |
| ready | output | high once the output has settled after en rose |

## 3. Blocks

Each block is one file. The analog blocks are hand-written SPICE subcircuits,
and the sequencer is synthesisable SystemVerilog.

| Block | File | Function |
|---|---|---|
| tobra_amp | netlist/tobra_amp.spice, layout/tobra_amp.py | NMOS input pair with low-Vt PMOS mirror, low-Vt PMOS common source M5 behind a regular-Vt header, feed-forward sink M6 with Cf and Rb, Rz and Cc, power-down clamps and the precharge switch. M5, its header and M6 are split into a light segment and the rest, which the range gate turns off in the light range. A seven-bit current-steering DAC on vbff steers 127 LSB units between node A and the mirror node for the offset trim |
| tobra_bias | netlist/tobra_bias.spice, layout/tobra_bias.py | beta-multiplier reference (10 uA at tt, K = 8), start-up injector, power-down clamps, the vbff leg and its boost leg while pre is high |
| tobra_seq | rtl/tobra_seq.sv | clock gate, open while en is high and the phase is short of READY, enable synchroniser, range latch, counter and phase state machine, and a kit buf_2 on each control output; flow/ takes it through the stock OpenROAD flow for sky130hd with a met1 and met4 supply grid |
| tobra_drive | netlist/tobra_drive.spice, layout/tobra_drive.py | top level, drawn as one hard macro. A testbench includes one view of tobra_seq ahead of it: the RTL by d_cosim behind the same kit buffers (netlist/tobra_seq_cosim.spice), or, in the supply testbench, the routed kit cells (build/flow/tobra_seq.spice), and adds the top's wire loads (bench/tobra_drive_wires.spice) after it |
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

light is taken on the first two gated clock edges, while en is being
synchronised, and is held until en falls. The range is therefore set six
cycles before out_en rises, and a change of light while en is high takes
effect at the next wake-up, never within a transient. In the light range the
range gate holds the rest's header off and the rest's M6 gates at VSS, so the
output stage runs on its light segment alone (10 of the 32 fingers of M5, 6
of the 20 of the header and 14 of the 50 of M6).

The clock gate closes once the phase reaches READY, so the sequencer draws
no clock current beside the output that the chip samples. en low clears
every register asynchronously, and each analog control is also gated by the
raw en, so power-down takes effect without a clock edge, and the next rise
of en opens the clock gate again. In
power-down the bias current is zero, node A is clamped to VDD, the header and
M5 are off, and G is held at VSS through its pull-down and the precharge
switch, so the output is high impedance. The header and G take their edge
from the same inverter on out_en, so M5 and M6 stop within about 1 ns of each
other.

## 5. Power-up rule

en must stay low while VDD ramps and until VDD is within its range. The
sequencer has no power-on clear of its own, so with en high during the ramp
its registers can start in any state. en belongs to the chip's core domain,
whose power-on reset holds it low.

## 6. Layout

Both analog blocks are drawn with the klayout.db module from layer
rectangles, by layout/tobra_amp.py and layout/tobra_bias.py, which share the
primitives of layout/primitives.py (finger array, MIM unit, resistor strip,
tap ring and via stack). layout/tobra_drive.py places them with the
sequencer's routed GDS as the whole macro, and draws only the wires that join
them, the supply straps, a tap ring round the sequencer and the pins
(datasheet, Section 10). The table gives the sizes, the area_um2 and
wiring_fF figures of run D. The macro's wiring includes the blocks' own.

| Block | Width (um) | Height (um) | Area (um^2) | Wiring (fF) |
|---|---|---|---|---|
| tobra_amp | 108.3 | 283.5 | 30,719 | 2,151 |
| tobra_bias | 72.7 | 134.9 | 9,807 | 520 |
| tobra_drive | 196.3 | 283.5 | 55,670 | 3,572 |

Each block has its own configuration of kind analog, signoff/tobra_amp.toml
and signoff/tobra_bias.toml, which checks Magic and KLayout DRC, netgen LVS,
the extraction, one row of the block at the five corners (phase margin
for the core, start-up for the reference) and the row implant_enclosure.
That row runs bench/implant.py, the project's check that nsdm and psdm
enclose diffusion and tap by 0.125 um but on butting edges (nsd.5a and
psd.5a), a rule that the kit's KLayout deck lacks. The core's
configuration plants two layout faults. In signoff/tobra_drive.toml every
bench simulates both blocks as extracted. signoff/tobra_macro.toml checks the whole macro the same
way, with its LEF, LVS against netlist/tobra_drive.spice with the routed
sequencer's netlist, the wake-up on the extracted macro at the five corners,
Magic's antenna check, the implant check and one planted assembly fault.
The implant rows came after run D; each counts 0 violations in run F
(datasheet, Section 8.1).

The first figure shows the core. From the bottom, the blocks are the
precharge switch, the G pull-down and the NMOS of both inverters and of the
range gate, the six tail units, the input pair in two rows (ABBA over BAAB,
with a dummy at each end), the interdigitated mirror, the clamps with the
PMOS of both inverters and of the range gate, the two headers beside M5 with
the light segments side by side in the middle, M6 with its light segment
first and then the gate switch and the rest's pull-down, and the Rb and Rz
strips with Cf to their right. The seven Cc units sit at the top, and the
met3 trunks that join the blocks run up the left side. Each block has its
own tap ring. The trim's unit row, its steering switches and inverters are
placed beside the pair, the mirror and the clamps, in the white space to
their right, and trim6 .. trim0 are labelled on met3. The inner nets of the
range gate and the segments are not labelled.

![Layout of tobra_amp](doc/tobra_amp_layout.png)

The second figure shows the reference. From the bottom, the vbn diode sits
in the middle of one row with the eight K units and a dummy at each end,
with Rs as one strip beside them. Above them follow the three PMOS mirror
legs interdigitated with dummies, the start-up, clamp and enable devices in
two rows, the two vbff fingers in the middle of the boost leg's NMOS units,
and the boost PMOS at the top. Every port and the inner nets pg and kick are labelled on
met3 trunks on the left. Both pictures are generated by `make picture`.

![Layout of tobra_bias](doc/tobra_bias_layout.png)

## 7. Open items

signoff/pending lists every row that is not met, with its reason, and CI
prints it. It now holds one row: the DC gain stretch goal, which is missed at
1.3 V input at the slow corners, and since the offset trim also at ff_hot,
and which three recorded attempts did not reach (design notes, 1.11 and
9.3). It also lists, as a comment, one model unit test
that fails its bar and runs as an expected failure (design notes, 8.5). The
power-down glitch (66 to 88 mV with 50 pF, 177 to 290 mV with the light
range's 10 pF) is above the review's goal of about 10 mV, which gates
nothing (design notes, 1.13, 1.14 and 8.6). With 10 pF in the full range the
loop's gain margin is 5 to 8 dB, which no row judges (design notes, 8.2).
The design review and its covering runs are in
doc/design_review.rst, design failures with their causes and fixes in
doc/design_notes.rst, the model's long records in doc/records.rst, and the
datasheet in doc/datasheet.rst.
