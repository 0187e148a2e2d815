Model of errors and noise
=========================

The model (inufold/model.py) composes the chain from block simulations made at the run's corner. It
predicts the transition currents, DNL and INL, the slew that keeps single-bit changes, the settling
of a step from zero against code, the capture of a 100 Hz full-scale sine and the input-referred
noise. The model bench (benches/model.py, ``signoff sim signoff/inufold.toml model``) simulates the
blocks, runs the dc bench's staircase on the whole chain for comparison, and prints the figures of
the rows model_agreement, model_sine, model_dnl and model_missing_codes. Every figure that it prints
is a prediction of the model unless its name says staircase, and the staircase simulates the
extracted core.

Cell equations
--------------

Cell k takes its input current I, which its 2x mirror turns into 2 g(I) I + s, where g is the
mirror's gain relative to 2 and s its standing-current residue. The reference leg delivers Iref, so
the comparison node carries the difference d = Iref - 2 g(I) I - s. The bit is 1 when twice the
input exceeds the reference, that is when d is below the comparator's trip error delta. The next
cell receives d plus the leakage lambda(d) on the direct side (d > 0), and |d| (1 + h(|d|)) plus the
output-mirror residue lambda0 through the output mirror (d < 0). The word is D = G xor 0x7F, with
D7 from cell 1.

The 2x mirror is read as one table of 2 g(I) I + s against I, and the fold cell as one table of the
output current against d, so that g, s, h, lambda and lambda0 are the table's own terms. The input
buffer's transfer is read as a third table and is exactly one at tt.

Cell k's input is monotonic between the folds of the cells before it, so each such interval holds
one bit change of cell k at most. The model finds every change in its interval, and reads the edges
as the dc bench does, where code n starts at the first input at which the index reaches n.

Timing
------

Each input node (the photodiode node at the buffer input and the gate of every 2x mirror) is read as
its voltage against the current fed into it and its capacitance at 10 kHz. Its current follows its
input with the time constant C dV/dI. A comparator turns once the difference current has delivered
the charge Q(|d|) = |d| t(|d|), where t is the delay of a step of the difference current from -d to
+d (or back) measured on the fold cell with its bit load. While a comparator turns it passes no
current to the next cell.

For a slowly moving input, a bit change is the crossing of its transition current, delayed by the
lags of every input node up to its cell and by the decision on a difference current that ramps with
the input, where r t^2 / 2 = Q(r t). These events give the word read at any instant
(``Chain.events``). The slew limit is the largest ramp over the full range, up and down, at which no
two bits change within 1 ns and the index moves by one code between successive words. It is
compared with the relation of the Gray-code converter's analysis (Pouliquen, Boahen and Andreou, "A
Gray-Code MOS Current-Mode Analog-to-Digital Converter Design", section 4), input slew below
A / (d n 2^n), with n d taken as the longest delay of any bit change at that slew.

A step from zero is simulated in time on every code at once: the photodiode node charges until the
buffer conducts, each mirror gate follows with its own lag, and each comparator turns after its
decision charge.

Noise is the current noise into each comparison node held at the trip level, from .noise between
1 Hz and 1 MHz with the cell's input at its fold point, divided by the chain's gain of 2^k to that
node and summed in root mean square down the chain. ngspice's devices are silent in transient, so
this is an estimate, and the bench prints it as one.

Block runs
----------

The bench writes its own decks around the run's header and netlist in $SIGNOFF_DIR. The schematic
blocks are simulated with the bias bank, the next cell's mirror as load, the pocket junction and wire
estimates of an undrawn cell and the bit load of the chain. Comparison nodes and mirror outputs are
held at 0.886 V, the trip level. Up to three one-thread ngspice runs go side by side.

Dc sweeps of the bias bank and the fold cells fall back to gmin stepping at every point under the
kit's compatibility mode, so the mirrors and the fold cells are read on staircases, as the dc bench
reads the chain, with 20 to 60 us stairs read at their end.

.. list-table::
   :header-rows: 1

   * - deck
     - runs
     - record
   * - mirrors
     - eight reference legs and the 2x mirror of each cell on a bank that draws no mismatch, each
       mirror fed directly on a staircase from 0 to 10.6 uA; a leg that draws no mismatch on a bank
       that does
     - mirrors_TAG.dat, cells_TAG.dat (reference, bank leg)
   * - fold
     - the fold cell of each position on a staircase of its difference current from -11 to +11 uA,
       then a ramp through zero each way at 0.24 nA/us; the trip error is the mean of the two
       crossings, which cancels the decision delay
     - fold_TAG.dat, cells_TAG.dat (offset)
   * - input
     - the buffer behind the photodiode (dc sweeps), and the node capacitances of the buffer input
       and each mirror grade (ac at 10 kHz)
     - input.dat, capacitance.dat
   * - delay
     - steps of each cell's difference current through zero, from 1 nA to 10 uA, each way
     - delay.dat
   * - noise
     - .noise of the current into each held comparison node, default solver
     - noise.dat
   * - inversion
     - gm/Id of each matched stack to its common gate, with 10 uA through it; the gate area of
       each matched group from the netlist
     - groups.dat
   * - staircase_1 to staircase_3
     - the dc bench's staircase on the whole chain with the extracted core, in three segments side
       by side; a segment above zero is reached by a ramp of at most 0.21 LSB/us and a hold, and
       drops the 16 stairs below its first
     - dc.dat

The mirrors and fold decks run once at nominal and once for each of 16 mismatch samples with the
fixed seeds 7001 to 7016 (``.param MC_MM_SWITCH=1`` and ``.option seed``), the other decks at
nominal only. The records are plain text in $SIGNOFF_DIR/blocks, and the model reads them with
``Chain.from_records``. A missing or garbled record fails the bench.

Monte Carlo
-----------

The block groups are the bank (its transfer to every leg), and each cell's leg, 2x mirror with its
standing-current units, and fold cell with its output mirror, sinks and comparator. Loads and the
bank beside the blocks under test draw no mismatch, so every group is drawn apart from the others.
In each sample, each group's deviation moves the edges of the nominal chain. A drawn chain adds, for
every group, a Gaussian combination of that group's centred sample shifts, so each group keeps the
variance and the correlation over the edges that its samples show, the bank moves every leg together,
and the groups stay independent. The model draws 10,000 chains with a fixed seed, centred on the
nominal chain. ``MonteCarlo.chain`` builds any drawn chain from its blocks.

A code is missing in a drawn chain where an edge does not lie above the one before it, where edge 1
lies below zero or where edge 255 lies above 10 uA. The likelihood that a run of 20 samples misses a
code is 1 - (1 - p)^20 for a likelihood p per chain. The worst DNL at 3 sigma is the largest mean
magnitude plus three standard deviations of any code's DNL.

Results at tt
-------------

``signoff sim signoff/inufold.toml model --corner tt -j 3`` gave the figures below. The run took
5.4 minutes of wall time and 9.3 core-minutes, with other runs on the machine for part of the time.
These figures were taken with the staircase in one run. With the three segments, still on the
default solver, ``signoff sim signoff/inufold.toml model --corner tt`` gave the same transition
difference (0.1382 LSB at code 235), DNL (0.12994 LSB) and slew limit (0.543 LSB/us), and the joined
staircase differed from the single run at two stairs beside edges (2157 and 3134). The staircases
have since moved to the KLU solver, and the model bench has not been run alone with it; the whole
run's figures are in the README.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - largest transition difference, model against staircase (code 235)
     - 0.138 LSB
     - 0.25 LSB (model_agreement)
   * - largest capture error of a 100 Hz full-scale sine
     - 1 LSB
     - 1.5 LSB (model_sine, stretch)
   * - DNL, model (code 128)
     - 0.130 LSB
     - 0.9 LSB (model_dnl)
   * - INL, model
     - 0.135 LSB
     -
   * - missing codes, model
     - 0
     - 0 (model_missing_codes)
   * - slew limit, model
     - 0.54 LSB/us
     -
   * - A / (d n 2^n), n d = 3.95 us
     - 0.25 LSB/us
     -
   * - input-referred noise, estimate from .noise
     - 0.048 LSB rms
     -

The model's nominal edges sit from -0.23 to +0.01 LSB of ideal, and the staircase's from -0.22 to
+0.03 LSB. The model is below the staircase by about 0.1 LSB at the top of the range, which the
drawn legs and mirrors of cells 1 to 3, simulated as schematic blocks here, may hold.

.. list-table:: Settling after a step from zero (model_settle.txt)
   :header-rows: 1

   * - code
     - 1
     - 2
     - 4
     - 8
     - 16
     - 32
     - 64
     - 127
     - 128
     - 129
     - 160
     - 224
     - 255
   * - us
     - 52.3
     - 33.0
     - 20.7
     - 13.8
     - 10.3
     - 8.7
     - 8.1
     - 8.7
     - 9.2
     - 8.6
     - 7.0
     - 7.6
     - 8.1

The slowest code from 32 up is code 35, at 9.3 us, against the step bench's slowest of 9.60 us at
tt over its eight code centres. Below
code 32 the photodiode node must first charge about 0.8 V of its 3.7 pF from the input current
alone, so the time grows as 1/I.

.. list-table:: Monte Carlo at tt (16 block samples, 10,000 chains)
   :header-rows: 1

   * - figure
     - model
     - 20-sample dc run of the chain
   * - spread of edge 254, 1 sigma
     - 0.75 LSB
     - 0.70 LSB
   * - likelihood that a chain misses code 255
     - 6.7 %
     - 4 of 20 samples
   * - likelihood that 20 samples miss a code
     - 80 %
     -
   * - worst DNL at 3 sigma (code 128)
     - 0.84 LSB
     -

At code 254 the output mirror of cell 1 carries 50 % of the variance, the output mirror of cell 2
20 %, the 2x mirror of cell 1 13 %, the bank 5 %, the output mirror of cell 3 4 % and the rest 8 %.
The mean of the 16 composed samples sits 0.18 LSB above the nominal edge 254, with a standard error
of 0.18 LSB. Per-term means and deviations of every cell are written to model_terms.txt; at cell 1
the 2x mirror's gain at 10 uA deviates by 0.081 %, the leg by 0.075 %, the output mirror by
0.36 % and the bank transfer by 0.066 %.

Allocation
----------

``python3 -m inufold.model allocation RECORDS`` reads a bench run's block records and finds the gate
area and inversion of the matched groups of cells 1 to 3, the bank and the legs that bring the
spread of edge 254 to 0.33 LSB or less and the likelihood that 20 samples miss a code to 5 % or
less. A group's deviation scales as gm/Id times A_VT over the square root of W L, so a group whose
gm/Id moves by rho and whose area grows by a moves by rho / sqrt(a). The 2x mirrors keep their
inversion, because each diode is the next cell's input and must stay under 0.72 V at ss_cold. The
output mirrors may take half their W/L, and the legs and the bank may go to gm/Id 5. New gm/Id
values come from the EKV interpolation with n = 1.3. The least added area for the spread follows
from a Lagrange condition, and the drawn chains, with each group's deviation scaled, then give the
spread and the miss likelihood. No circuit was built for it.

.. list-table:: Allocation from the run above
   :header-rows: 1

   * - group
     - share at code 254
     - gate area um2
     - gm/Id
     - new gm/Id
     - W/L
     - sigma scale
     - added um2
   * - bias bank
     - 5.0 %
     - 31,208
     - 8.3
     - 5.0
     - x0.31
     - 0.60
     - 0
   * - 2x mirror of cell 1 with its standing units
     - 13.4 %
     - 17,520
     - 12.6
     - 12.6
     - x1
     - 0.64
     - 25,449
   * - output mirror of cell 1 with its sinks
     - 49.6 %
     - 3,216
     - 12.4
     - 9.5
     - x0.5
     - 0.26
     - 23,812
   * - 2x mirror of cell 2
     - 2.8 %
     - 17,520
     - 12.6
     - 12.6
     - x1
     - 0.94
     - 2,166
   * - output mirror of cell 2
     - 20.0 %
     - 1,440
     - 10.3
     - 7.7
     - x0.5
     - 0.27
     - 9,869
   * - 2x mirror of cell 3
     - 1.7 %
     - 8,880
     - 13.0
     - 13.0
     - x1
     - 0.91
     - 1,953
   * - output mirror of cell 3
     - 4.4 %
     - 1,440
     - 10.3
     - 7.7
     - x0.5
     - 0.39
     - 3,875
   * - reference legs, all eight
     - 2.0 %
     - 78,400
     - 8.3
     - 5.0
     - x0.31
     - 0.60
     - 0

The allocation adds 67,100 um2 of gate and brings the spread of edge 254 to 0.32 LSB, the likelihood
that 20 samples miss a code to 0.4 % and the worst DNL at 3 sigma to 0.58 LSB. The legs and the bank
need no more area, only stronger inversion, which costs source-gate drop that the op bench must
show at ss_cold. The output mirrors of cells 2 and 3 become their own grade, since fold_cell_b also
serves cells 4 to 8.

Planted fault
-------------

The fault tests/faults/mirror_c_width.patch types one output device of the grade c 2x mirror
(cells 5 to 8) at W=44 in place of W=40, so those mirrors double with a gain of 2.1. The model's
block runs read it, and signoff's [[fault]] entry expects the row model_dnl to fail. The patch was
applied to a copy of the project, ``make netlists`` rebuilt it and the model bench ran at tt there.
The model's DNL rose to 1.20 LSB (code 223), beyond the 0.9 LSB of model_dnl, and the stretch row
model_sine read 2 LSB. The staircase of the same copy showed the same widening, and the model still
agreed with it within 0.146 LSB.
