Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. A second reading of the plan and the specification added cases R1 to R3.
Each finding below held for the plan and changed it. No requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Near a fold every later cell sits at the top of its range, so the range errors of all later
       cells add with weights 2^(8-m). Lines that each spent 0.9 LSB summed to 2.2 to 2.5 LSB at
       3 sigma beside mid-scale and at codes 0 and 255.
     - blocking
     - Weighted sums budgeted at code 0, code 255 and beside mid-scale, shared by root sum of squares.
     - dc bench, row missing_codes_mismatch (20 seeds)
   * - 2
     - The output mirror was neither cascoded nor budgeted. With its drain 0.7 V above its diode the
       gain error was 1.5 %, moving the centre of code 254 by about 0.9 LSB over the supply range.
     - blocking
     - Cascoded output mirror, its gain h in every sum. The first chain biased its cascode from a
       line VBPCL. The second fold cell biases its output cascode inside the cell (finding 22), and
       a block run of cell 1 gave h1 of -0.15 % at 7.5 uA at tt. The mirror devices are now two
       L=4 in series and the cascode bias puts P2 at OMIN near full scale; the fold bench
       (schematic, tt) puts the output-current error of cell 1 within -0.3 to +3.1 nA from -10 to
       +10 uA.
     - supply bench (supply_shift), func at code 224, dc (dnl)
   * - 3
     - The inverter's switching point followed each 100 mV ripple edge by about 50 mV, and 39 nA
       could not re-centre Vc within a 50 ns half period, so D7 toggled at codes 127 and 128.
     - blocking
     - Comparator is an NMOS common-source stage on a PMOS current source from VBP, decoupled to VDD,
       with a MOS capacitor at its output. The switching point no longer follows VDD.
     - ripple bench (supply_ripple) at codes 127 and 128; cellloop prints trip_shift_mv and
       vdd_to_vc_ff
   * - 4
     - Comparator and steering pair form a two-pole loop whose Vc pole moves over a 250:1 range of
       difference current. Without a dominant pole the margin was 13 to 50 degrees.
     - major
     - MOS capacitor of about 0.8 pF at the comparator output makes it the dominant pole.
     - cellloop bench (cell_loop), six difference currents
   * - 5
     - With standard PMOS in the input buffer, IIN fell to cell 1's input at ss_cold and the
       amplifier railed.
     - major
     - Low-Vt amplifier and cascode in rgc_buffer, cascode well on IIN.
     - loop bench (buffer_loop) at every corner; its printed cascode_vsd_min_v and pd_bias_min_v
   * - 6
     - Function rows judged each code against the circuit's own operating point and were blind to
       static error. A 10 Mohm reference source alone moved codes 160 and 224.
     - major
     - Function rows compare with the ideal word G(n) xor 0x7F. The bench reference has 100 Mohm
       and 1 pF to VSS.
     - func bench (function_typical, function)
   * - 7
     - The ripple bench held each centre for 3 us while cell 2 settles with a time constant of 11 to
       13 us at 39 nA.
     - major
     - Each centre is held under ripple for 65 us at codes 127 and 128 and 20 us elsewhere, toggles
       counted over the whole window.
     - ripple bench (supply_ripple)
   * - 8
     - The speed line for cell 2 used 78 nA and 27 C, and the output mirror's turn-on was missing.
     - minor
     - Lines corrected and the turn-on line added.
     - step bench (step_settle) at ff_hot, codes 129 and 160
   * - 9
     - Reset set both ranks and the previous sample alike, so ``stable`` rose at release with a wrong
       code.
     - major
     - A two-bit valid count cleared by reset keeps ``stable`` low during reset and for three clocks
       after release, since the outputs are registered.
     - logic bench (logic_bench checks ``stable`` in reset and after each release, with the input at
       the reset word at release; logic_reset); the planted logic fault
   * - R1
     - Cell 1's output mirror cannot both match and settle. With a standing current the 6 us turn-on
       budget limits it to about 127 pF at ff_hot, while at ss_cold the diode has only 0.12 V of
       overdrive, so 3 sigma of 128 h1 is 0.97 LSB.
     - major
     - Level-shifted standard-Vt output mirror of 1,408 um2 a side in cell 1, with a standing
       current of 1 uA removed by a matched sink, so it moves as a small signal at code 128. The
       fold bench with 20 samples gives its output-current error at 10 uA a deviation of 0.33 %,
       so 3 sigma of 128 h1 is 1.3 LSB.
     - dc bench (missing_codes_mismatch), step bench at codes 129 and 160; listed in signoff/pending
   * - R2
     - A standard PMOS inverter load is about 0.3 V below threshold at ss_cold, so the comparator
       output could not rise within the step time.
     - major
     - The current-source load on VBP is used from the start (the same change as finding 3).
     - step bench at ss_cold; cellloop at ss_cold
   * - R3
     - Three test currents can miss the buffer loop's lowest margin where the IIN pole meets the
       amplifier pole, about 37 degrees at 140 nA in a worked case.
     - major
     - The loop bench sweeps 18 currents from 20 nA to 10 uA (six a decade) and prints the lowest
       margin and its current.
     - loop bench (buffer_loop), pm_deg and pm_at_na

Review of the first chain
-------------------------

The first chain on transistors was reviewed on its netlists, operating points and sign-off
waveforms, and the revised plan was read once more by a reviewer who had no part in it. Findings 10
to 25 below held and changed the design. No requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - Matched devices five to ten times short of the accuracy budget. Units of W=5 L=4 gave a 2x
       mirror sigma of 0.55 to 0.73 % and a leg-to-leg sigma of 0.61 %, so code 0 went missing in
       about a quarter of all samples.
     - blocking
     - Legs, mirrors and the bank transfer sized from the accuracy table as a few full-area
       instances, stacked in series where L=20 is not long enough. Sigmas measured in the match
       bench (20 samples, two seeds) and every sum recomputed (Matching, speed and start-up).
     - dc bench with 20 samples (missing_codes_mismatch, dnl_mismatch); match bench by hand
   * - 11
     - Steering window closed at ss_cold in every cell. Cells 2 to 8 pass 10 uA through the steering
       NMOS at codes 0 and 1, whose drain sat on OMIN = 0.76 V while VC must stay above 0.82 V.
     - blocking
     - Steering pair in a deep n-well pocket on VC, level-shifted standard-Vt output mirror with an
       NMOS follower. The op bench prints every margin (Vds - Vdsat) of every cell at codes 0, 1,
       127, 128, 254 and 255.
     - op bench at tt, ss_cold, ff_hot (lowest margin 0.11 V); cellloop and ripple at ss_cold
   * - 12
     - The NMOS compensation capacitor lost most of its value whenever the comparator output sat low.
     - major
     - 0.8 pF MIM capacitor (cap_mim_m3_1, 20 by 20 um) at the comparator output.
     - cellloop, 18 points a direction about the measured trip
   * - 13
     - The bias bank has a zero-current state and its start-up path was never run.
     - major
     - Start-up devices MNSU and MNSP in the bank. The startup bench powers the chain from zero.
     - startup bench (startup), bankstart bench by hand
   * - 14
     - The cell loop bench set its points against an ideal 10 uA and could read a failed
       measurement as zero.
     - major
     - cellloop measures the trip current first, sets six points a decade each way from 20 nA to
       10 uA about it, checks the conducting steering device, and exits non-zero on any missing
       measurement.
     - cellloop; tests/test_cellloop.py
   * - 15
     - The step bench judged each step against the circuit's own operating-point word.
     - major
     - step compares with the ideal word G(n) xor 0x7F and fails its run on a wrong final word.
     - step bench (step_settle); tests/test_post.py
   * - 16
     - No whole-chain DC sweep ran in CI, so the main rows had no figure.
     - blocking
     - dc and supply benches as staircases (finding 25).
     - dc (missing_codes, gray_order, dnl), supply (supply_shift)
   * - 17
     - At ss_cold the first ripple edge swung VC8 by more than 1 V and pulsed D0.
     - major
     - The window of finding 11. The bench still counts from the first edge.
     - ripple bench (supply_ripple)
   * - 18
     - The ramp bench passed a stuck output.
     - minor
     - The ramp now crosses exactly 64 transitions and fails its run with fewer single-bit steps.
     - ramp bench (async_ramp); tests/test_post.py
   * - 19
     - Every measurement test built its stimulus from the code's own LSB constant.
     - minor
     - One test in literal amperes for each figure that scales with the LSB.
     - tests/test_measure.py, tests/test_post.py
   * - 20
     - Records said more than was run: toggles blamed on cell 1 that were D0, missing_codes_mismatch
       listed only for time, a sweep time of the chain measured with ideal bias, step_settle shown
       as met though its row needs the extracted core.
     - major
     - Records corrected. step_settle is reported as a schematic figure and its extracted case is
       listed as open.
     - reading of the README, signoff/pending and Design failures
   * - 21
     - The follower loop of the level-shifted output mirror kept about 7 degrees at 10 uA.
     - blocking
     - Standing current through the output mirror removed by a matched sink, series RZ and MIM
       capacitor from OMIN to VDD, follower of 30 uA in cell 1 and 15 uA in cells 2 to 8.
     - cellloop prints the follower loop of both grades from 20 nA to 10 uA at every corner
   * - 22
     - With a cascode on the diode side OMIN cannot reach VC + 0.25 V at ss_cold.
     - major
     - No cascode on the diode side. The output cascode's gate comes from a device that carries the
       standing current from OMIN, so the output drain sits near OMIN.
     - op bench (diode drain margin, OMIN - VC)
   * - 23
     - The full-scale error f holds leg 1 and cell 1's mirror as well as the bank.
     - major
     - f budgeted over both paths and measured (0.10 % at 1 sigma at tt). The code 255 and code 224
       sums remain over budget (Matching, speed and start-up).
     - missing_codes_mismatch, function at code 224
   * - 24
     - A standing current of 0.5 uA leaves cell 2 unsettled at codes 127 and 128 at ff_hot.
     - major
     - Ib of 2 uA in grade a and 1 uA in grade b, one and two units of one array.
     - step bench at ff_hot; speed bench by hand
   * - 25
     - Whole-chain DC sweeps fall back to gmin stepping at almost every point.
     - blocking
     - Staircase of 4,097 stairs of 160 us, read at each stair's end. The stair length was checked
       by doubling at each corner (Hand-run results).
     - dc, supply

Review of the chain closed at the corners
-----------------------------------------

The landed chain and its drawn core were reviewed on a clean clone's sign-off run, its bench records,
the layout and its extraction, with a pair Monte Carlo of the kit's devices. Findings 26 to 31 and 36
change the circuit or the drawing and belong to the change that resizes and redraws the core. They
stand in signoff/pending until then. No requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - Code 255 is missing in 4 of 20 samples, only as an end-of-range error. The edge of code 254
       spreads by 0.70 LSB at 1 sigma, and with every output mirror perfect it would still spread
       by 0.35 LSB, so output-mirror area alone cannot close the row.
     - blocking
     - The model of errors and noise draws 10,000 chains from block sigmas and sets the allocation
       of area and inversion level for the resized core (Error and noise model). The 100-sample
       block runs settle whether the mean shift of the top edges is a draw.
     - model bench (edge_254_sigma_lsb, miss_likelihood_20), dc bench with 20 samples
       (missing_codes_mismatch); resized core pending
   * - 27
     - The three reference legs draw VDD through one narrow metal-1 spine, 0.5 to 1.2 mV below the
       strap by hand estimate, about 0.9 % less leg current. The capacitance-only extraction cannot
       see it.
     - blocking
     - Wide supply straps with a via stack on every row, under 20 uV between leg sources, shown once
       by a hand-run resistance extraction.
     - redrawn core, pending (signoff/pending, leg_supply_drop)
   * - 28
     - Cells 4 to 8 and the cell loop bench load VC with 3 fF while the drawn cells measure 94 to
       105 fF.
     - major
     - VC estimates from the drawn cells with the pocket counted once, the loop of every grade at
       its real load.
     - resized core, pending (signoff/pending, vc_estimates)
   * - 29
     - A static input one stair above the edge of code 255 toggles D0 15 times at tt and 6 times at
       ss_cold. No bench holds an input beside an edge.
     - major
     - Loop fixed at its cause, and a held-edge bench (edge) beside edges 253 to 255 and 32, 64,
       128 and 192 as a row of the project's own.
     - resized core, pending (signoff/pending, edge)
   * - 30
     - The op bench omits the comparator loads, the mirror input cascode, the standing-current
       units, MQR, the follower and the bias bank, and never ran at the crossings.
     - major
     - Every group and the bank printed at three corners and four crossings, MSC saturated.
     - resized core, pending (signoff/pending, op_coverage)
   * - 31
     - The grade b standing-current sinks are W=2 L=8 and give 13 of the 35 nA output error at zero
       input.
     - major
     - Sinks four to eight times larger, booked in the sums.
     - resized core, pending (signoff/pending, standing_sinks)
   * - 32
     - ``make`` failed on a fresh clone, because ``all`` never drew the core.
     - major
     - ``all`` draws and extracts the core before it runs func.
     - ``make`` on a clean clone with an empty HOME
   * - 33
     - CI took 32.6 minutes, its tail three supply sweeps run one after another in each corner.
     - major
     - The supply bench runs its three levels as three one-thread ngspice runs side by side.
     - CI wall time in the README
   * - 34
     - supply_shift reads one stair (0.0625 LSB) at every corner, and a record at the wrong supply
       was never refused.
     - minor
     - A record whose supply departs from its label by more than 10 mV fails the bench. The figure
       is stated as bounded by the stair.
     - supply bench; tests/test_post.py
   * - 35
     - The generated tables call every chain row "schematic", though every chain run holds the
       extracted core.
     - minor
     - The README and the datasheet state each row's netlist.
     - README results, datasheet
   * - 36
     - The layout script is 1,878 lines with its own channel router and spacing check, hides failed
       saves by closing stdin, and fails when asked for four times the output-mirror rows.
     - major
     - One short Tcl file a drawn block and a short assembly, saves with writeall.
     - redrawn core, pending (signoff/pending, layout_script)
   * - 37
     - The record of finding 21 placed the follower's zero resistor and capacitor on the mirror
       gates.
     - minor
     - Record corrected. RZ and the MIM capacitors run from OMIN to VDD, as the netlist has them.
     - reading of this table and fold_cell_a
   * - 38
     - The datasheet gave the model's slew limit with no corner; at ff_hot single-bit changes fail
       below it.
     - minor
     - The datasheet gives the figure at tt and says that the fast corner fails below it.
     - datasheet, Dynamic input
