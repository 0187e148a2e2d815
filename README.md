# inufold

inufold is a clockless 8-bit current-input ADC for SKY130. It digitises a laser monitor-photodiode
current of 0 to 10 uA and drives a Gray code that a host can latch at any instant, with no clock and
no sample-and-hold. The converter is a chain of eight folding current cells after Pouliquen, Boahen
and Andreou, "A Gray-Code MOS Current-Mode Analog-to-Digital Converter Design" (section 5). Each cell
doubles its input, compares it with its own copy of the 10 uA reference and passes the folded
difference |Iref - 2 Iin| to the next cell. The bit of a cell changes only where its residue passes
through zero, so a slow input moves one bit at a time.

```
   VDD ──┬──────────────────────────────────────────────────────────────────────
         PD (1 pF)
   IIN ──┴─ rgc_buffer ─ gain_mirror_a ─┬─ fold_cell_a ─ gain_mirror_a ─┬─ fold_cell_b ─ ... ─ cell 8 ─ dummy input
                          (Ib, 2 Ib)    │   (cell 1)      (cell 2)      │
                                ref_leg ┘      │                ref_leg ┘      │
                                           restorer ─ D7                   restorer ─ D6 ...
   IREF ─ bias_bank ─ VBN VBNC VBP VBPC (to every block)

   D7..D0 ─ capture (host side: two ranks on clk, mask and Gray-to-binary, stable) ─ code[7:0], stable
```

The error and noise model (inufold/model.py) composes the chain from block simulations at the run's
corner and predicts the transition currents, linearity, slew limit, step settling, sine capture and
the mismatch spread of every edge.

## Blocks

| block | view | function |
|---|---|---|
| rgc_buffer | xschem | low-Vt PMOS regulated cascode, holds IIN one source-gate drop below VDD |
| bias_bank | xschem | IREF into a stacked cascoded NMOS diode on an internal line VBR, a level-shifted PMOS diode for VBP, the gate lines VBN, VBNC, VBP and VBPC, each decoupled to its own rail, and a start-up path |
| ref_leg | xschem | cascoded PMOS copy of the 10 uA reference, 9,800 um2 of gate, one for each cell |
| gain_mirror_a, _b, _c | xschem | cascoded 2x NMOS mirror in three grades (cells 1 and 2, 3 and 4, 5 to 8); grades a and b carry a standing current Ib (2 and 1 uA) at the input from a PMOS array whose 2 Ib units cancel it at the output |
| fold_cell_a, _b | xschem | NMOS comparator on a VBP current source with a 0.8 pF MIM capacitor, second comparator stage for the bit, low-Vt steering pair in a deep n-well pocket on the comparison node, level-shifted standard-Vt output mirror, each device two L=4 in series, with an NMOS follower and a standing current removed by a matched sink; grade a (cell 1) has twice the output-mirror area of grade b (cells 2 to 8) |
| restorer | xschem | two inverters that make a full-swing bit |
| capture | SystemVerilog (rtl/capture.sv) | host-side logic: two flip-flop ranks on the host clock, Gray-to-binary decoder and a stable flag, described in doc/capture.rst |
| inufold_core | Magic Tcl (layout/core.tcl), SPICE (spice/inufold_core.spice) | cells 1 to 3 with their reference legs, drawn and extracted; every chain bench simulates its extraction |
| inufold | SPICE (spice/inufold.spice) | the whole chain |
| model | Python (inufold/model.py) | the chain's errors, timing and noise from block simulations, with a Monte Carlo over block sigmas |

The sizes of the matched groups, their measured mismatch and the accuracy and speed sums are given in
doc/accuracy.rst (Matching, speed and start-up), and the model of errors and noise in doc/model.rst.
The drawn core, its floorplan, checks and extraction are described in doc/layout.rst.

## Ports

| port | direction | description |
|---|---|---|
| IIN | input | photodiode anode; 0 to 10 uA flows into the pin, the cathode returns to VDD |
| IREF | input | 10 uA reference flowing into the pin |
| D7 to D0 | output | cell bits, D7 from cell 1; each drives one sky130_fd_sc_hd__buf_1 and 20 fF |
| VDD | supply | 1.62 to 1.98 V, shared with switching logic |
| VSS | ground | |

The word equals the reflected binary Gray code of the input index with bits 6 to 0 complemented
(D = G xor 0x7F). One LSB is 39.0625 nA and the centre of code n is (n + 0.5) LSB. The capture
block's ports (clk, rst_n, d[7:0], code[7:0], stable) are given in doc/capture.rst, and the datasheet
is doc/datasheet.rst.

## Results

The figures below come from `signoff run signoff/inufold.toml` and `signoff run
signoff/inufold_core.toml` as `make test` runs them (spec/table.md and spec/values.csv of each).
The netlist column names what each row simulated. "Chain" is the whole converter with cells 1 to 3
and their reference legs as Magic's extraction of the drawn core (fingers merged, doc/layout.rst)
and the input buffer, bias bank and cells 4 to 8 as schematics with estimated wire loads; signoff's
own table calls these rows "on the schematic" because most blocks are. The mismatch rows ran 20
samples at tt.

| row | limit | tt | ss_cold | ff_hot | status | bench | netlist |
|---|---|---|---|---|---|---|---|
| function_typical: wrong codes at eight code centres | 0 | 0 | | | met | func | chain |
| function: wrong codes at eight code centres | 0 | 0 | 0 | 0 | met | func | chain |
| missing_codes | 0 | 0 | 0 | 0 | met | dc | chain |
| gray_order | 0 | 0 | 0 | 0 | met | dc | chain |
| dnl | 0.9 LSB | 0.125 | 0.1875 | 0.125 | met | dc | chain |
| missing_codes_mismatch (20 samples) | 0 | 1 in 4 samples (code 255) | | | missed | dc | chain |
| dnl_mismatch (20 samples, stretch) | 0.5 LSB | 0.5625 | | | missed (stretch) | dc | chain |
| supply_ripple: bit toggles | 0 | 0 | 0 | 0 | met | ripple | chain |
| supply_shift, bounded by the stair of 0.0625 LSB | 0.25 LSB | 0.0625 | 0.0625 | 0.0625 | met | supply | chain |
| step_settle | 15 us | 9.60 | 8.88 | 11.00 | met | step | chain |
| async_ramp: multi-bit changes | 0 | 0 | | | met | ramp | chain |
| supply_current | 900 uA | 395.37 | | | met | power | chain |
| buffer_loop: phase margin | 45 deg | 65.34 | 65.57 | 65.22 | met | loop | schematic blocks |
| cell_loop: phase margin | 45 deg | 67.59 | 67.68 | 63.64 | met | cellloop | schematic blocks |
| startup: wrong codes | 0 | 0 | 0 | 0 | met | startup | chain |
| model_agreement: transition currents, model against its staircase | 0.25 LSB | 0.138 | | | met | model | model (schematic blocks) against the chain |
| model_sine: 100 Hz full-scale sine (stretch) | 1.5 LSB | 1 | | | met (stretch) | model | model |
| model_dnl (the project's own row) | 0.9 LSB | 0.130 | | | met | model | model |
| model_missing_codes (the project's own row) | 0 | 0 | | | met | model | model |
| logic_bench: self-checking bench failures | 0 | 0 | | | met | logic | RTL in Icarus |
| logic_reset: unknown outputs about reset | 0 | 0 | | | met | logic | RTL in Icarus |
| flow_violations: routing and DRC violations | 0 | 0 | | | met | flow | routed capture block |
| slack_slow: worst setup and hold slack, 5 % derate | 0 ns | 0.4459 | | | met | flow | routed capture block |
| slack_fast: worst setup and hold slack, 5 % derate | 0 ns | 0.0967 | | | met | flow | routed capture block |
| inufold_core function: wrong upper three bits | 0 | 0 | 0 | 0 | met | corefunc | extracted core |

The dc and supply benches read the chain on stairs of 1/16 LSB, so DNL, supply_shift and every edge
are known to one stair; supply_shift reads one stair at every corner and therefore bounds the shift
without measuring it. The flow runs its own slow and fast corners and the logic bench no corner, so
their rows stand in the tt column. The core passes DRC and LVS (158 devices and 14 ports) in
signoff/inufold_core.toml. All four planted faults are caught. Every row that is not met stands in
signoff/pending with its reason, together with the parts of the design review that come with the
resized core. The corner crossings and the stair-length check are recorded in doc/results.rst; the
crossings were run with the drawn core, the stair-length check on the schematic chain before it was
drawn. `.ci/run` on a clean clone with an empty HOME took 35.4 minutes on eight cores (254
core-minutes), the chain's spec check 30.6 of them and its faults 3.1, which is over the 30 minutes
that CI aims at (signoff/pending, ci_time). The figures above are that run's, and `make` on a clean
clone took 86 s in an earlier run.

## Use

`signoff` is a tool this project needs; it is installed on the build machine and is not part of the
repository. Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list in signoff/pending, which `make test` prints.

    make             netlists every schematic, draws and extracts the core, and runs the whole chain
                     at typical, printing the eight code centres
    make test        runs what CI runs: the pytest suite, then signoff run on signoff/inufold.toml
                     (the chain, the model and the capture logic) and signoff/inufold_core.toml
                     (the drawn core alone)
    make BENCH       runs one bench at tt, or at another corner with CORNER=ss_cold
    make crossings   runs loop, cellloop, startup and func at the four crossings of the ranges
    make layout      draws the core of cells 1 to 3 with Magic into build/layout/inufold_core.gds
    make model       runs the model bench at tt
    make logic       runs the capture logic's Icarus benches
    make flow        runs the capture logic through the stock OpenROAD flow and reads its slack and
                     violations
    make capture     runs the flow alone, in build/flow
    make datasheet   draws the datasheet plots into doc and writes the figures that they quote into
                     doc/datasheet_figures.txt, from the run in build/signoff/inufold (RUN=FOLDER
                     reads another); it needs matplotlib for python3
    python3 -m inufold.model allocation RECORDS
                     prints the matched area and inversion that bring the spread at code 254 to
                     0.33 LSB, from the block records of a model run (RECORDS is its blocks folder)

The benches that rows use are func, dc, supply, ripple, step, ramp, power, startup, loop, cellloop,
model, logic and flow, and corefunc for the core alone. op (margins at six codes), match (copy errors,
run with `--samples`), speed (mirror settling), bankstart (the bias bank from zero supply) and fold
(the output-current error of each fold-cell grade against its input) are run by hand, and `signoff
run` leaves them out; op probes devices inside the core and runs with `--schematic`. Schematics are
netlisted into build/xschem with the kit's xschemrc, and the core is drawn and extracted into
build/layout with Magic. Every ngspice run takes one thread, set by the configurations' [spice] init
for the decks and by inufold/bench.py for the command benches.

The planted faults are patches in tests/faults, applied by `signoff run` to a copy of the project:

| patch | slip | configuration | caught by |
|---|---|---|---|
| bank_diode_width | MPD1 of the bias bank's PMOS diode typed W=249 in place of 294, so the legs carry more than 10 uA | inufold | function |
| mirror_c_width | one output device of the grade c 2x mirror (cells 5 to 8) typed W=44 in place of 40 | inufold | model_dnl, from the model's block runs |
| core_missing_via | the via stack that takes the fold output of cell 1 down to the input of mirror 2 stops at via2 | inufold_core | LVS |
| stable_early | `stable` gated by the upper bit of the valid count alone, so it can rise while the previous sample still holds its reset value | inufold | logic_bench |

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf schematics |
| spice | the chain |
| layout | the drawn core in one Magic Tcl script, its extraction script, the finger merge and the script that draws its picture in doc |
| rtl | the capture logic |
| flow | the capture logic's flow script, flow configuration and constraints |
| benches | ngspice decks, the command benches (supply, loop, cellloop, model, logic, flow), the capture logic's Icarus testbench and the crossings configuration |
| inufold | Python measurement code that turns bench records into figures, the shared staircase deck, the model and the datasheet's readers |
| tests | pytest tests of the measurement code and the model, their inputs (cases) and the planted faults (faults) |
| signoff | the configurations, the locked limits (copied unchanged) and the pending list |
| doc | datasheet, design review, design failures, matching and speed (accuracy.rst), the model (model.rst), the capture logic, the drawn core, operating points, hand-run results, and the datasheet's plot generator |
