Design failures
===============

Each entry gives the failure as it was met, its cause and the fix.

Output mirror gain at high current
----------------------------------

The func bench at tt read code 224 as 225 on the first chain with the drawn bias bank. A transition
scan showed the codes near 224 starting 33 nA (0.85 LSB) early. Cell 1's output mirror delivered
7.555 uA for 7.508 uA in, a gain error of +0.62 %. The cascode bias VBPCL sat at 0.92 V, which left
the mirror devices (L=2) at a source-drain voltage of 0.19 V, so the small difference in their drain
voltages moved the current. The fix lowered VBPCL to 0.70 V at tt (triode device L=4.5 over a replica
of the new cascode, W=20 L=2) and lengthened the mirror devices to L=4. A single-cell run then gave a
gain error of 0.04 % at 7.5 uA and 0.06 % at 10 uA with W=5 devices, and func met at tt. The
mirror was later widened to W=10 (next entry), and its gain error has not been measured again.

A fixed cascode bias cannot keep both the mirror and its input cascode saturated over the full
250:1 current range. Below about 1 uA the input-side cascode enters triode and the mirror gain error
grows to 3 % at 40 nA, which is 1.4 nA absolute. This is accepted at present because it sits where the
current is smallest. A standing current in the mirror would narrow the range and is the planned fix.

Steering NMOS out of headroom at 10 uA
--------------------------------------

The cellloop bench found no unity crossing of the loop gain with 10 uA flowing through the steering
NMOS. A W=5 device needed 0.72 V of gate drive, which pushed the comparator output to 1.66 V at tt,
where its current-source load left saturation and the comparator gain fell below one. The steering
NMOS was widened to W=20, which brings the output to 1.62 V with the load still in saturation, and
the margin is 128 degrees there.

DC sweep convergence
--------------------

A DC sweep of the whole chain takes about 12 minutes at tt, although a sweep of one or two cells
takes seconds. At each transition of cells 7 and 8 the previous solution is a poor first guess,
because one input step of 2.44 nA moves the residue of cell 8 by 625 nA and swings the comparator
across its dead band, so ngspice falls back to gmin stepping. Larger iteration limits, another gmin
factor, source stepping and the KLU solver did not help. Shunt resistors of 10 Mohm on every node
removed the failures but load every node with 0.1 uA/V, so they were not used. A coarser sweep does not
help, because the cost follows the number of transitions, not the number of points (257 points took
720 s against 737 s for 4097).

With eight sweeps running together on the eight cores, each one had used more than 28 minutes of
processor time without finishing, since they compete for the shared cache. The 12 minutes above were
measured with ideal bias sources in place of the bias bank and the reference legs. A hand run of the
dcsweep bench on the real chain at tt, beside a CI run, had not finished after 60 minutes and was
stopped by its time limit. The 23 runs of the dc
bench (three corners and 20 mismatch samples) and the nine sweeps of the supply bench could not fit
the CI time, so both decks were moved to hand-run benches (dcsweep and supplysweep) and their rows
are listed in signoff/pending. The fix is open. The next step is to find the node whose conditioning
fails at a transition of the last cells and to give the chain a DC-only help that costs no accuracy.

The whole-chain figures that this note quoted as 12 minutes a sweep were measured with ideal bias
sources in place of the bias bank and the reference legs, and not on the real chain. The fix is the
staircase of the dc and supply benches. The input steps by 1/16 LSB in 0.5 us and is held for 160 us,
and the word is read at the end of each stair, so no DC operating point is solved after the first.
A sweep of 4,097 stairs takes about 3 core-minutes at tt and 5 at ss_cold, and matched the longer
stairs of the doubling check (Hand-run results).

Steering NMOS headroom at full output-mirror current
----------------------------------------------------

The op bench showed that the steering NMOS of cell 1 kept only 76 mV between its drain and source at
code 255 at tt, and 91 mV at code 128 and none at code 255 at ss_cold. Its drain sat one output-mirror
diode drop below VDD (about 0.76 V at 10 uA with W=5 L=4 mirror devices) and its source at the
comparator's trip point (about 0.96 V). Lengthening the mirror to L=4 for its gain error had cost
about 0.1 V of this window. The comparator input device was widened from W=0.5 to W=0.8, which moves
the trip point to 0.89 V, and the mirror devices from W=5 to W=10. The steering NMOS then keeps 0.25 V
at tt and 0.17 V at code 128 at ss_cold, the steering PMOS keeps 0.23 V at tt, and the cell loop margin
at tt went from 66.6 to 58.7 degrees. At ss_cold code 255 still has no headroom, which needs the
level-shifted or standing-current mirror. It is listed in signoff/pending. The level-shifted output mirror of
the second fold cell closed it. The op bench now gives at least 0.15 V of margin (Vds - Vdsat) to the
steering NMOS of every cell at ss_cold.

Offset at ff_hot
----------------

The func bench at ff_hot read code 127 as 128 and code 224 as 225, so the transitions of cell 1 sat
0.5 to 1 LSB low at 85 C, while tt and ss_cold read every centre correctly. The same offset put
codes 127 and 224 on a transition at ff_hot, so the ripple bench counted 1639 toggles there and the
step to code 224 took 16.7 us. After the steering-window change above, code 127 reads correctly, the
ripple bench counts 6 toggles (at code 160), the step settles within 5.6 us, and code 224 still reads
225.

An input that reads high means that cell 1 compares twice its input with less than its reference.
A scratch operating point at ff_hot rules out the copies themselves. One reference leg gave 9.998 uA
and the 2x mirror a gain of 1.00017 at 4.98 uA, as at tt. The cellloop bench, which runs cell 1 alone
with the bias bank, put the trip point of the earlier cell at 4.978 uA at ff_hot against 4.992 uA at
tt, moving 13.7 nA for 100 mV of supply at ff_hot against 3.5 nA at tt (its trip.log). The likely
cause is off-state current of the low-Vt steering pair at 85 C. At the decision the comparator output
sits near the restorer's threshold, a few tens of millivolts from the steering devices' sources, and
the short steering PMOS (L=0.35) then draws current out of the comparison node. This has not been
measured then, and the block run below showed another cause.

A block run of the old cell 1 at ff_hot later showed the cause. The low-Vt output mirror gained
+0.53 % at 7.5 uA and passed about 6 nA with no input, which is 40 nA of residue error at code 224,
0.51 LSB at the input. At tt the same mirror was within 0.0004 %. The standard-Vt level-shifted
mirror of the second fold cell removed it, and func reads every centre at ff_hot.

Ripple and loop gain at ss_cold
-------------------------------

At ss_cold the ripple bench counted 1315 toggles at code 128 and 378 at code 129 on the first
chain, and the cellloop bench found no unity crossing with the steering NMOS conducting. The toggles
at codes 128 and 129 were on D0 (cell 8), not on cell 1, and both came from the closed steering
window. The second fold cell opened it. The cellloop bench now gives 66.3 degrees at ss_cold, and the
ripple bench counts 6 toggles there, each a single change of one bit (see Full scale against the
supply).

Steering body on the comparison node
------------------------------------

With the steering NMOS body moved to VC, func at ff_hot read codes 128 and 129 as 62 and code 224 as
207. The restorer switched near VDD/2, about 0.13 V above VC, and the body-free low-Vt NMOS carried
more than 40 nA at that gate drive at 85 C. A second comparator stage, a copy of the input device at
1.75 times its current, now makes the bit where the steering currents balance (1.5 and 2 times
missed by -3 and +5 nA). The short steering PMOS (L=0.35) also carried 45 nA at -0.11 V at ff_hot,
and carries 0.4 nA at L=1 W=60.

Follower loop margin
--------------------

With a series resistor of 21 and 52 kohm beside the compensation capacitor on the output mirror's
gates, the follower loop kept 33 and 20 degrees at 10 uA, because a resistor above 1/gm of the
mirror keeps the loop gain above one past the zero. A resistor of about 5 kohm, followers of 30 uA
(cell 1) and 15 uA (cells 2 to 8) and larger capacitors give 58 degrees at ff_hot. The kit's
p-well to deep n-well diode on the follower's own p-well stopped the transient at 1.2 ns with a
time step too small, so that junction is not modelled.

Cell loop fixture
-----------------

The cellloop fixture returned the photodiode's 1 pF to VDD, so the VDD-to-VC capacitance read about
1.9 pF on the first chain, and that recorded figure was wrong. The capacitor now returns to VSS and
the fixture's own share is printed apart. A fine dc sweep of 1,000 points about the trip took over
five minutes, because ngspice falls back to gmin stepping near the trip, so the trip search is a
coarse sweep followed by a fine one.

Standing current through the input buffer
-----------------------------------------

The input buffer carries no current at zero input, so the step to code 32 took 8.7 us. A standing
unit fed through IIN starved at ff_hot, where the photodiode keeps only 0.29 V from VDD, and func
read six wrong codes there. Ib is fed at the mirror input again, and grade a carries 2 uA, which
brings cell 2 to 5.8 us at codes 127 and 128.

Stacked devices and the gate lines
----------------------------------

The kit's longest channel is L=20, so the large matched devices are stacks in series. At the unit
W/L of the first chain the stacks carried 18 % less current than a W=5 L=4 unit at the same gate
voltage and pulled VBP down by 25 mV, which would have given the other blocks' units 20 % more. The
stacks were widened by 10/8.17. Leg 1 then read +0.5 % at tt, because the bank's shift-current sink
was a stack of another geometry than the copy, and it is now a stack of four at a quarter of the
copy's width. A pfet_01v8_lvt of L=0.5 with 1 um fingers aborted ngspice (its bin has a negative
Vsat), so such devices use 2 um fingers. Stacked mirrors show half their gate capacitance at
10 MHz, so the speed bench measures at 10 kHz.

Bias bank start-up time
-----------------------

The bank took 88 us to start at tt, because VBP slewed through a cascode whose gate VBNC was only
half up. A stronger MNSU and the pull device MNSP bring it to about 60 to 73 us. The startup bench
first read its code 128 centre 60 us after the reference arrived, 1 us after the bias lines
settled, and read 56 for 191. It now reads after 100 us.

Standing-current sink of cells 2 to 8
-------------------------------------

The op bench gave the cascode of the standing-current sink at the output of cell 7 a margin of
0.047 V at code 254 at ff_hot, because a grade c input with little current sits near 0.33 V there.
The sink in cells 2 to 8 is no longer cascoded. Its drain then follows the next input, which moves
its current by about 2 nA for 0.1 V. At the input of cell 3 one LSB is 156 nA, so this is under
0.02 LSB. The dummy after cell 8 (W=5 L=2) sat high at 10 uA and left cell 8's steering PMOS 0.076 V.
It is now the input device of a grade c mirror.

Full scale against the supply
-----------------------------

The ripple bench at ss_cold counts 6 toggles, each a single change of one bit long after the first
edge (codes 127, 128, 129, 160 and twice at 224). The bench starts from the operating point at
50 mV below the corner supply, 1.57 V at ss_cold, where func reads codes 128, 129, 160 and 224 one
code high. The match bench shows the reference path losing full scale as the supply falls: at
ss_cold -0.36 % at 1.57 V, -0.13 % at 1.62 V and -0.02 % at 1.98 V, and about 0.09 % over 1.62 to
1.98 V at every corner. An operating-point probe at tt split the change into three similar parts,
the bank's NMOS copy (+0.029 %), its shift current (+0.023 %) and the legs against the PMOS diode
(+0.034 %), each an output-conductance error where one drain follows VDD and the other does not.
A shift current cut from 2.5 to 0.5 uA removed only a fifth of the change and moved the systematic
full scale to -0.15 to -0.3 %, so it was reverted.

With the reference path's supply rejection improved (Matching, speed and start-up, Supply
rejection) func reads every centre at ss_cold and 1.57 V, and the ripple bench counts 2 toggles
at ss_cold. A probe of code 224 at ss_cold measured the output currents of cells 1 and 2 with 0 V
sources. Under the ripple, whose mean is 1.62 V, they averaged 7.5132 and 4.9987 uA, against 7.5260
and 5.0366 uA in the operating point at 1.57 V. The input of cell 3 then sits 1.3 nA under its
threshold of 5 uA and D5 changes after 6 us. About a third of the 38 nA comes from cell 1's output
mirror (12.8 nA, doubled by cell 2) and the rest from cell 2's own.

That comparison was against the operating point at 1.57 V rather than at the ripple's mean. Against
the operating point at 1.62 V, a probe of code 224 at ss_cold on the chain with L=4 output mirrors
(Code 255 under mismatch), averaged over 10 to 20 us of ripple, put the change of the output
currents of cells 1 and 2 at -7.5 and -30.4 nA, of which the output mirrors gave +2.9 and +0.3 nA.
Every reference leg delivered 10.3 nA (0.10 %) more and the standing-current units 0.10 % more,
because the source-gate voltage of the VBP line averages 0.11 mV above its value at 1.62 V while it
follows VDD within 0.1 mV. This is rectification in the bias bank, a full-scale error of about
+0.1 % under ripple. It is not fixed. With the L=4 mirrors the input of cell 3 kept 27 nA above its
trip and the ripple bench counted no toggle at any corner, but that change was not taken. The CI run
with the first drawn core counted 2 toggles at ss_cold (codes 127 and 224). With the stacked output
mirror (Code 255 under mismatch), whose errors are as small as those of the L=4 mirrors, the ripple
bench counts no toggle at any corner in ``signoff run signoff/inufold.toml``. The rectification in
the bias bank remains.

Code 255 under mismatch
-----------------------

The dc bench with 20 samples at tt found code 255 missing in 8 samples, and no other code missing
in any. The nominal run put every upper edge late. The edge into code 129 sat 0.22 LSB low and the
error then rose steadily to +0.66 LSB at code 254, and the lower half rose from -0.22 LSB at code 1
to +0.34 LSB at code 127. The random full-scale error, 0.12 % at 1 sigma (0.3 LSB at code 255),
then moved the edge of code 255 beyond 10 uA in a large share of samples.

Block runs of cells 1 to 4, each cell measured in its place with its own next input as load and
the transfers composed into a chain, gave the dc bench's edges within 0.04 LSB. The slope is the
sum of the output mirrors of all cells, not of cell 1 alone. Each cell lost 21 to 27 nA at 10 uA
and gained up to 10 nA near zero, and near the top of either half every later cell passes its
residue through its own mirror, so the errors add as 128 h1 + 64 h2 + 32 h3 and so on. Within a
mirror the error follows the drain voltage of the output device. P2 - OMIN moved from -71 mV at
0.4 uA to +43 mV at 10 uA in cell 1, and the L=8 pfet_01v8 has an output conductance of 4 to 8 % a
volt, about three times that of L=4. The sinks, the cascode, leakage, the next cell's mirror and
the legs each gave under 1 nA in cell 1.

Attempts, each with its 20-sample dc run at tt:

.. list-table::
   :header-rows: 1

   * - attempt
     - nominal upper edges, tt
     - samples missing code 255
     - result
   * - first sized chain, schematic
     - -0.22 to +0.66 LSB
     - 8
     -
   * - output mirrors at L=4 of the same area, followers four times wider, MQR half as wide, schematic
     - -0.09 to +0.16 LSB
     - 3
     - not taken: the L=4 devices raise the random gain deviation of an output mirror pair from
       0.27 to 0.35 % (grade a) and 0.32 to 0.46 % (grade b) over 100 samples, which brings the
       code 255 sum near 0.67 LSB at 1 sigma, and the drawn fold cells would have to be drawn again
   * - bias bank in whole fingers (legs at 10.000 uA in place of 10.012 uA), extracted core
     - up to +0.59 LSB (code 255)
     - 5
     - taken for the core's function; the nominal slope is unchanged
   * - each output-mirror device two L=4 in series of the same area, MQR narrowed (grade a W=15,
       grade b W=5.1) so that P2 meets OMIN near full scale, extracted core
     - -0.22 to +0.03 LSB
     - 4
     - taken
   * - the same with every output-mirror device four times as wide, schematic core
     - -0.22 to +0.03 LSB
     - 1, as the schematic core without the change
     - not taken: the follower loops keep 26 degrees at ff_hot, under the cell_loop row's 45

The stacked devices keep the area and so the random deviation of the L=8 devices, at a quarter of
their output conductance. The fold bench (benches/fold.sp, schematic, tt, with the wider follower
of the next note) puts the output-current error of a grade a cell within -0.3 to +3.1 nA from -10
to +10 uA, against -22.0 to +9.8 nA before, and of a grade b cell within -8.4 to -4.5 nA, against
-27.5 to +0.3 nA. At ss_cold and ff_hot the ranges are -1.2 to +1.5 and +0.7 to +5.9 nA (grade a)
and -13.0 to -9.1 and -5.3 to -0.7 nA (grade b), leaving aside the point at zero input where the
steering pair hands over. The nominal edges of the extracted chain now sit within -0.22 to
+0.03 LSB at tt, and code 255 begins at -0.03 LSB (dc bench of ``signoff run
signoff/inufold.toml``).

Code 255 is still missing in 4 of 20 samples, because the random part dominates. Over the 20
samples of the same run the edge errors have a spread (1 sigma) of 0.19 to 0.35 LSB in the lower
half, and in the upper half it grows from 0.23 LSB at code 128 to 0.68 LSB at code 254, so it is
carried by the output mirrors. The fold bench with 20 samples at tt gives the output-current error at
10 uA a spread of 33 nA in grade a (0.33 %, 8 nA of it the standing current's sink) and 35 nA in
grade b. Referred to the input that is 0.43 LSB at code 255 from cell 1 and 0.23 LSB from cell 2.
No missing code in 20 samples with a margin of three sigma needs a spread near 0.3 LSB at code 254,
so about a fifth of the present mismatch variance: some five times the matched area of the output
mirrors, 2x mirrors and legs of cells 1 to 3, which by the block areas would take the drawn core
from 0.26 mm2 to about 1 mm2 and redraw it. A stronger inversion in the same area (L four times
longer) would lower gm/Id by about 40 % by hand estimate, but also OMIN by about 0.15 V at ss_cold,
where OMIN - VC keeps 0.18 V. A stronger inversion was not tried.

The last attempt of the table measured the lever of the output mirrors alone, on the schematic core,
whose devices draw other random values than the extracted one: the dc bench with 20 samples at tt
(``--schematic``) misses code 255 in 1 sample (sample 14, whose edge into code 254 sits 1.53 LSB
late) and its spread at code 254 is 0.64 LSB. With every output-mirror device four times as wide,
the spread at code 254 falls to 0.47 LSB and that edge of sample 14 to 0.97 LSB, which still puts
code 255 beyond 10 uA. The cellloop bench at ff_hot then gives the follower loops 26 and 27 degrees,
because the loop was compensated for a quarter of that gate capacitance, and the step bench 12.1 us.
Four times the area of the output mirrors alone does not close the row, and with the rest of the
matched area it would take the core to about 1 mm2 with a new follower compensation. The row stays
open with 4 of 20 samples.

The model of errors and noise (Model of errors and noise) now carries this row's analysis. Its Monte
Carlo over 16 block samples at tt puts the spread of edge 254 at 0.75 LSB, against 0.70 LSB in the
20-sample dc run, and the likelihood that a run of 20 samples misses a code at 80 %. Block means of
the match and fold benches over 100 samples show no shift of h1 or of any other term (Matching,
speed and start-up, Block means over 100 samples), so the 0.38 LSB mean shift of the top edges in
the dc run is taken as the draw. The model's allocation adds about 67,000 um2 of gate to cells 1 to
3, halves the W/L of the output mirrors and runs the legs and the bank at gm/Id 5. It predicts a
spread of 0.32 LSB at edge 254 and a 0.4 % likelihood of a miss in 20 samples. That allocation is
the next attempt and is not yet drawn.

Reference legs against the bank's diode
---------------------------------------

The corefunc bench on the first extraction of the drawn core read 7 of 8 code centres wrong at tt,
ss_cold and ff_hot, with D7 changing between codes 129 and 160 in place of 127 and 128, while the
schematic core read none wrong. The drawn legs gave 10.193 uA against 10.012 uA for the schematic
leg. The kit's continuous models depend on finger width, and the legs were drawn as 24.5 um
fingers while the bank's PMOS diode pair, of 5/4 the leg width, was one 306 um finger. 12.5
fingers cannot be drawn, so the diode pair is now twelve 24.5 um fingers at 6/5 of a leg and 12 uA,
the copy into it 9/8 of the reference in whole 12.5 um fingers, and the level-shift current 0.75 uA.
The schematic leg states its ten fingers too. A leg then gives 10.0006 uA at tt, and corefunc reads
every code centre right at the three corners.

Run time of the extracted core
------------------------------

Magic extracts every finger as a device, so the first extraction of the core held 508 transistors
where its schematic holds 146, and the func bench at tt took 230 s against 61 s on the schematic.
At that ratio the dc bench's 20 samples alone would have passed the time that CI aims at. Equal
parallel fingers are now merged into one device with their finger count (layout/fingers.py), which
leaves 130 transistors, and func takes 77 s. A first merge let Magic read the core as a hierarchy
of blocks and missed wires joined only where two blocks overlap, so func read codes 32 and 64
wrong. The core is now flattened before extraction.

Output-mirror drain on a supply tie
-----------------------------------

The first drawing of the stacked output mirror failed LVS: in fold cell 1, OMIN was joined to VDD.
The narrower row of L=4 fingers put a drain column of the first mirror row on the same x as a VDD
tie that rises from the row of devices below it to channel U, and the two metal 1 lines overlapped.
Magic's DRC sees no error in a short, and the script's spacing check covered only the wires
of the core's assembly. The mirror row now starts at x = 2.0 um, and the script checks every wire
that it records inside a fold cell against the wires of other nets, with no GDS written while two
come closer than 0.14 um.

Diode margin of the stacked output mirror
-----------------------------------------

With each output-mirror device two L=4 in series, the op bench (schematic) gave the drain-side
device of the diode 0.085 V of margin at ff_hot in every grade b cell and 0.094 V in cell 1, where
the L=8 device had kept 0.126 V. It carries only the standing current there, in weak inversion,
and its drain-source voltage was 0.142 V, under five thermal voltages at 85 C. The follower's fingers
are now 10 um in place of 7.5 um, which lowers its gate-source drop by about 28 mV, and the margin is
0.113 V. OMIN - VC at ss_cold falls from 0.20 to 0.18 V.

Capture outputs at the slow corner
----------------------------------

The first capture logic drove ``code`` and ``stable`` straight from the second rank through the
decoder, and the stock flow missed setup by 0.06 ns on a ``code`` output at the slow corner against
the 1 ns output budget of the constraints. The outputs are now registered. ``code`` follows the
input one clock later, and ``stable`` stays low for three clocks after release in place of two, which
the logic bench checks.

Block sweeps in the model bench
-------------------------------

The first block decks of the model bench read the bias bank and the fold cells with ``dc`` sweeps.
Each point fell back to gmin stepping, as the whole chain does, and the bench ran far beyond its
budget of about 10 core-minutes. The mirrors and the fold cells are now read on staircases of 20 to
60 us stairs, as the dc bench reads the chain, and only the input buffer keeps a ``dc`` sweep. The
bench takes about 9.3 core-minutes at tt.

Planted fault in a shared schematic
-----------------------------------

The first planted circuit fault typed a width wrong in fold_cell_b. Cells 2 and 3 inside the drawn
core share that schematic, so signoff refused the extracted core as no extraction of the patched
cell, and func gave no value, which is a crash and no catch. The fault now sits in the bias bank,
which the chain simulates from its schematic alone.

CI time
-------

The landed chain's sign-off took 32.6 minutes, its tail three supply sweeps run one after another
in each corner. The supply bench now runs its three levels side by side, but with the model bench,
the capture logic's benches, the flow and four planted faults added, ``signoff run
signoff/inufold.toml`` in the work tree took 43 minutes on eight cores (37.5 in the spec check and 6
in the faults, whose longest rerun is the model bench) and 279 core-minutes, above the 240 that 30
minutes on eight cores allow. No ordering of the runs can then meet 30 minutes. The dc bench's 23
staircases (three corners and 20 samples) take about 130 core-minutes and the supply bench's nine
about 50.

Every deck bench ran ngspice with its default of two threads. Alone on the machine, a staircase at
tt took 523 core-seconds with two threads and 336 with one, with every code the same, so both
configurations now set one thread a run. In the whole run this saved nothing: the spec check took
2,373 s against 2,251 s, and both configurations together 47.3 minutes and 303 core-minutes. Halving
the stair to 80 us at tt and ff_hot would save about 60 core-minutes, but the doubling check against
160 us moved one code at two stairs at tt and at one stair at ff_hot (``signoff sim
signoff/inufold.toml dc --corner tt,ff_hot --samples 0 --at stair_factor=0.5``), so the stair stays
at 160 us. The KLU solver took 230 s against 264 s on the same staircase and was not taken. The CI
time stays open in signoff/pending. The next levers are a stair length checked for each corner
between 80 and 160 us, and staircases split into segments that run side by side.

A second round of runs, each alone or four to a machine at tt unless named, gave these results.

- Fewer breakpoints on each stair (the tick only at the input edge) cut the time points from
  103,000 to 15,000, but each then took 17 Newton iterations, the time was the same, and the words
  changed at 64 stairs. A largest step of 20 us changed them at 48. The iterations, about 56 a
  stair, follow the stair count and not its length: 120 us stairs took as many as 160 us stairs.
- A slow ramp in place of the stairs, read at the same 4,097 points, took half the time at tt and
  ff_hot and none less at ss_cold, and halving its rate moved an edge by one point at 6 to 10 edges.
  It is not a DC reading, so the staircase stays.
- The KLU solver took a fifth off a staircase and changed the word at two stairs of 4,097 (2141 and
  3118, both beside edges), with the same dc figures. The dc, supply and model staircases now use it.
- A largest step of 100 ns in the step, func, startup and ramp benches, whose time step had been
  held to the print step of 10 or 20 ns, cut them by 3 to 6 times with the same codes and the
  settling time within 0.09 us (step bench, ss_cold, 8.849 against 8.940 us). The ripple bench gained
  nothing from a longer step and keeps 10 ns.
- The cellloop bench runs its two grades side by side (202 s at ss_cold, same figures), and the
  model bench splits its staircase into three segments side by side (four minutes with the machine
  loaded, same figures, default solver). A segment above zero is reached by a ramp of at most
  0.21 LSB/us and a hold, and reads one LSB of stairs below its first that it drops; the joined
  record differed from the whole staircase at two stairs beside edges (2157 and 3134).

With these changes ``.ci/run`` on a clean clone took 35.4 minutes and 254 core-minutes, against
38.4 and 243 before: the chain's spec check 1,834 s against 1,914 s and its faults 188 s against
298 s. The dc bench's staircases took 250 to 390 s each, eight at once, and 107 core-minutes in
all, so KLU gained little on a full machine. The supply bench's nine staircases ran as nine
processes at once from minute 13 to minute 29 of the spec check and were its tail. The CI time stays
open. The remaining levers are the ripple bench's 26 core-minutes and the supply bench's nine
staircases.
