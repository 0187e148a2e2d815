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
     - Cascoded output mirror, its gain h in every sum. Mirror L=4 and the cascode bias VBPCL at
       0.70 V held h within 0.06 % from 7.5 to 10 uA at tt in a single-cell run with W=5 devices.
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
     - A two-bit valid register cleared by reset keeps ``stable`` low during reset and two clocks
       after it.
     - capture logic, not built yet (listed in signoff/pending)
   * - R1
     - Cell 1's output mirror cannot both match and settle. With a standing current the 6 us turn-on
       budget limits it to about 127 pF at ff_hot, while at ss_cold the diode has only 0.12 V of
       overdrive, so 3 sigma of 128 h1 is 0.97 LSB.
     - major
     - Not fixed yet. The mirror runs without a standing current at L=4, and its matching is open with
       the mismatch rows. A level-shifted or standing-current mirror is the planned fix.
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
