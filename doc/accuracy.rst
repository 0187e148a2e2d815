Matching, speed and start-up
============================

The copies that set the code widths are the reference legs, the 2x gain mirrors and the transfer of
IREF in the bias bank. Each matched group is drawn as a few full-area instances, and where the area
needs a longer channel than the kit's largest bin (L=20) the devices are stacked in series at the
W/L of the first chain. The figures below are on the schematic netlists with the kit's mismatch
models (``MC_MM_SWITCH=1``).

Devices
-------

.. list-table::
   :header-rows: 1

   * - block
     - group
     - devices
     - gate area
     - current
     - gm/Id at tt
   * - ref_leg (every cell)
     - copy of VBP
     - pfet_01v8, two of W=245 L=20 (ten 24.5 um fingers) in series
     - 9,800 um2
     - 10 uA
     - 8
   * - bias_bank
     - pmos diode
     - pfet_01v8, two of W=294 L=20 (twelve 24.5 um fingers) in series
     - 11,760 um2
     - 12 uA
     - 8
   * - bias_bank
     - reference diode (VBR)
     - nfet_01v8, four of W=100 L=20 (eight 12.5 um fingers) in series
     - 8,000 um2
     - 10 uA
     - 7.6
   * - bias_bank
     - copy to the pmos diode (VBR)
     - nfet_01v8, four of W=112.5 L=20 (nine 12.5 um fingers) in series
     - 9,000 um2
     - 11.25 uA
     - 7.6
   * - bias_bank
     - level-shift current (VBR)
     - nfet_01v8, eight of W=15.3 L=20 in series
     - 2,448 um2
     - 0.75 uA
     - 7.6
   * - gain_mirror_a (cells 1 and 2)
     - input, output
     - nfet_01v8, two of W=140 L=14 in series, output two such stacks
     - 3,920 and 7,840 um2
     - Ib to 10 uA + Ib
     - 14
   * - gain_mirror_b (cells 3 and 4)
     - input, output
     - nfet_01v8, two of W=100 L=10 in series, output two such stacks
     - 2,000 and 4,000 um2
     - Ib to 10 uA + Ib
     - 14
   * - gain_mirror_c (cells 5 to 8)
     - input, output
     - nfet_01v8, W=40 L=8, output two such devices
     - 320 and 640 um2
     - 0 to 10 uA
     - 14
   * - gain_mirror_a
     - standing current Ib, 2 Ib
     - pfet_01v8, two of W=48 L=20 in series a unit, one unit in and two out
     - 1,920 um2 a unit
     - 2 uA a unit
     - 8
   * - gain_mirror_b
     - standing current Ib, 2 Ib
     - pfet_01v8, two of W=24 L=20 in series a unit, one unit in and two out
     - 960 um2 a unit
     - 1 uA a unit
     - 8

The 2x mirrors keep W/L 5 for 10 uA, so the diode of cell 1's mirror, which is the input of cell 2,
stays at 0.705 V at ss_cold with 10 uA and the standing current. Every mirror cascode is W=20 L=1 in
four fingers for each 10 uA, the density of grade a. Grades b and c had two fingers and one finger
before, which ran their cascodes at two and four times that density.

Standing current
----------------

Each 2x mirror of cells 1 to 4 carries a standing current Ib at its input from a cascoded unit on
VBP and VBPC, and two matched units feed 2 Ib into its output node, which is the comparison node of
the cell. The fold therefore still sees 2 Iin and the mirror gate never leaves Vgs(Ib). The three
units of a mirror form one array that the layout draws in common centroid. The array is placed in
the gain_mirror block, whose ports are now IN, OUT, VBNC, VBP, VBPC, VDD and VSS for grades a and b.
Grade c keeps IN, OUT, VBNC and VSS. Ib is 2 uA in grade a and 1 uA in grade b.

Ib enters at the mirror input. A unit that fed it through the input buffer, so that the buffer
would also stay on at zero input, starved at ff_hot, because the photodiode keeps only 0.29 V from
VDD there. The func bench then read six wrong codes at ff_hot.

Gate lines
----------

Every gate line keeps the current density of the first chain, so the blocks on it keep their
currents. Because the long stacks carry less current than a W=5 L=4 unit at the same gate voltage,
their widths are scaled so that the unit devices of the other blocks are unchanged to within 3 %.

.. list-table:: One unit on each line (match bench, nominal)
   :header-rows: 1

   * - unit
     - tt
     - ss_cold
     - ff_hot
   * - nfet_01v8 W=5 L=4 on VBN under W=5 L=1 on VBNC
     - 2.507 uA
     - 2.480 uA
     - 2.549 uA
   * - pfet_01v8 W=5 L=4 on VBP
     - 2.526 uA
     - 2.501 uA
     - 2.569 uA

The transfer of IREF runs on an internal line VBR at four times the density of VBN (gm/Id 7.6 in
place of 14). At the density of VBN the same matching would need about 23,000 um2 a side. VBN is
now made from a VBP unit through a cascoded diode of one VBN unit, and the sinks of VBPC and of the
level-shift current hang on VBR. The IREF pin sits at 0.794 V at tt in place of 0.664 V, so the
bench source's 100 Mohm takes 7.9 nA in place of 6.6 nA.

Every PMOS cascode on VBPC (reference legs, standing-current units, bias bank) is low-Vt, which
lifts VBPC by about 0.45 V. At ss_cold it sits at 0.438 V in place of 0.078 V, so its sink is back
in saturation, and each main device keeps 0.34 V across it. These cascodes are L=2 at the W/L of
the former L=0.5 devices (W=32 in 16 fingers for a leg, W=8 in four fingers for 2.5 uA), for the
output resistance that the supply rejection needs (see Supply rejection).

.. list-table:: Bias lines (V, bankstart bench, steady copy)
   :header-rows: 1

   * - line
     - tt
     - ss_cold
     - ff_hot
   * - VBN
     - 0.664
     - 0.715
     - 0.622
   * - VBNC
     - 0.948
     - 0.966
     - 0.929
   * - VBP
     - 0.535
     - 0.265
     - 0.797
   * - VBPC
     - 0.718
     - 0.438
     - 0.995

Measured copy errors
--------------------

The match bench biases one bank, five reference legs and the mirrors of cells 1 to 5 at the
comparator trip point (0.89 V) with 10 uA at each mirror input, which is the top of each cell's
range where the range errors act. It prints each error in percent. Two runs of 20 samples were made
at tt with ``signoff sim signoff/inufold.toml match --corner tt --samples 20 --seed N``. Seed 1
draws samples 10001 to 10020 and seed 2 draws samples 20001 to 20020. The pooled column is the root
mean square of the two.

.. list-table:: Standard deviations at tt
   :header-rows: 1

   * - quantity
     - seed 1
     - seed 2
     - pooled
   * - gain of gain_mirror_a at 10 uA, with its standing current
     - 0.105 %
     - 0.098 %
     - 0.102 %
   * - gain of gain_mirror_b at 10 uA, with its standing current
     - 0.187 %
     - 0.111 %
     - 0.154 %
   * - gain of gain_mirror_c at 10 uA
     - 0.331 %
     - 0.356 %
     - 0.344 %
   * - leg pair 1 and 2
     - 0.080 %
     - 0.086 %
     - 0.083 %
   * - leg pair 2 and 3
     - 0.086 %
     - 0.077 %
     - 0.082 %
   * - leg pair 3 and 4
     - 0.076 %
     - 0.071 %
     - 0.074 %
   * - leg pair 4 and 5
     - 0.047 %
     - 0.063 %
     - 0.056 %
   * - range error e1 (legs 1 and 2, mirror of cell 2)
     - 0.121 %
     - 0.130 %
     - 0.126 %
   * - range error e2 (legs 2 and 3, mirror of cell 3)
     - 0.163 %
     - 0.130 %
     - 0.147 %
   * - range error e3 (legs 3 and 4, mirror of cell 4)
     - 0.161 %
     - 0.128 %
     - 0.145 %
   * - range error e4 (legs 4 and 5, mirror of cell 5)
     - 0.318 %
     - 0.373 %
     - 0.347 %
   * - leg 1 against IREF (bank transfer and leg 1)
     - 0.084 %
     - 0.092 %
     - 0.088 %
   * - mean of five legs against IREF (bank transfer)
     - 0.057 %
     - 0.057 %
     - 0.057 %
   * - full-scale error f
     - 0.120 %
     - 0.113 %
     - 0.117 %
   * - standing-current residue, cell 1 (2 Ib = 4 uA)
     - 7.8 nA
     - 5.9 nA
     - 6.9 nA
   * - standing-current residue, cell 2
     - 4.8 nA
     - 9.3 nA
     - 7.4 nA
   * - standing-current residue, cell 3 (2 Ib = 2 uA)
     - 6.6 nA
     - 3.4 nA
     - 5.2 nA
   * - standing-current residue, cell 4
     - 5.2 nA
     - 5.1 nA
     - 5.1 nA

The standing-current residue is the output current with no input, which is 2 Ib against twice the
mirrored Ib. It is contained in the mirror gains above, so it is not added again. The bank transfer
still holds a fifth of one leg's own error. With 20 samples each standard deviation is known to
about 16 %.

The level-shift stack of the bank has eight devices in place of four, and the extra instances
change the draw of every later device in a sample, so these runs are not paired with those of the
former bank. On seeds 1 to 100 of the match deck, the former bank and the new one with its
level-shift stack held at four devices (so that the draws stay paired) gave 0.087 % and 0.089 % for
leg 1 against IREF, 0.072 % and 0.073 % for the bank transfer, and 0.130 % and 0.137 % for f.

One run of 20 samples with seed 1 at each of the other corners gives the deviations below. The
gm/Id of every copy rises in the cold, so ss_cold is the worst corner, where the code 0 sum, taken
as above, reaches 0.71 LSB at 3 sigma.

.. list-table:: Standard deviations at the corners (seed 1)
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
   * - gain of gain_mirror_a at 10 uA
     - 0.105 %
     - 0.124 %
     - 0.092 %
   * - range error e1
     - 0.121 %
     - 0.141 %
     - 0.108 %
   * - range error e2
     - 0.163 %
     - 0.193 %
     - 0.143 %
   * - range error e3
     - 0.161 %
     - 0.189 %
     - 0.143 %
   * - range error e4
     - 0.318 %
     - 0.373 %
     - 0.283 %
   * - leg 1 against IREF
     - 0.084 %
     - 0.097 %
     - 0.075 %
   * - full-scale error f
     - 0.120 %
     - 0.141 %
     - 0.107 %
   * - standing-current residue, cell 1
     - 7.8 nA
     - 9.1 nA
     - 6.9 nA

The nominal runs show these systematic errors, which include the 100 Mohm of the bench source:

.. list-table:: Systematic errors (match bench, nominal)
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
   * - leg 1 against 10 uA
     - +0.042 %
     - +0.048 %
     - +0.038 %
   * - gain of gain_mirror_a at 10 uA
     - +0.010 %
     - +0.009 %
     - +0.011 %
   * - full-scale error f
     - +0.032 %
     - +0.038 %
     - +0.027 %

The level-shift current was 2.5 uA from four W=25 L=20 devices, and leg 1 then read +0.005 %,
-0.117 % and +0.082 % at the three corners. Most of that spread came from the level-shift sink,
which sits in triode at ss_cold and lost 1 % of its current there.

Block means over 100 samples
----------------------------

The 20 samples of the dc bench put the top edges 0.38 LSB above the nominal chain on average,
growing steadily from code 128, which is 2.4 standard errors of that mean. To tell a real shift from
the draw, the match and fold benches were run once with 100 samples at tt on the schematic blocks,
``signoff sim signoff/inufold.toml match --corner tt --samples 100`` and the same for fold, beside a
nominal run of each. The table compares each mean with its nominal value, with the standard error of
the mean (sigma over the square root of 100).

.. list-table:: Block means against nominal (match and fold, 100 samples, tt, schematic)
   :header-rows: 1

   * - term
     - nominal
     - mean
     - sigma
     - (mean - nominal) / standard error
   * - gain of gain_mirror_a at 10 uA
     - +0.010 %
     - +0.024 %
     - 0.098 %
     - +1.4
   * - gain of gain_mirror_b at 10 uA
     - +0.009 %
     - +0.024 %
     - 0.123 %
     - +1.2
   * - gain of gain_mirror_c at 10 uA
     - +0.012 %
     - +0.041 %
     - 0.318 %
     - +0.9
   * - range error e1 (legs 1 and 2, mirror 2)
     - +0.010 %
     - +0.017 %
     - 0.144 %
     - +0.5
   * - range error e2
     - +0.009 %
     - +0.019 %
     - 0.146 %
     - +0.7
   * - leg 1 against 10 uA
     - -0.072 %
     - -0.080 %
     - 0.088 %
     - -0.8
   * - bank transfer
     - -0.072 %
     - -0.076 %
     - 0.067 %
     - -0.6
   * - full-scale error f
     - -0.082 %
     - -0.103 %
     - 0.132 %
     - -1.6
   * - standing-current residue, cell 1
     - 0.64 nA
     - 1.51 nA
     - 7.2 nA
     - +1.2
   * - output-current error of fold_cell_a at -10 uA (h1)
     - -0.26 nA
     - -0.63 nA
     - 30.2 nA (0.30 %)
     - -0.1
   * - output-current error of fold_cell_a at +10 uA
     - +2.51 nA
     - +2.79 nA
     - 6.8 nA
     - +0.4
   * - output-current error of fold_cell_b at -10 uA (h2 to h8)
     - -8.44 nA
     - -5.57 nA
     - 33.2 nA (0.33 %)
     - +0.9
   * - output-current error of fold_cell_b at +10 uA
     - -7.00 nA
     - -6.48 nA
     - 10.3 nA
     - +0.5

No mean departs from its nominal value by more than 1.6 standard errors, and h1, the largest term of
the code 254 edge, sits 0.1 standard errors from nominal. With its weight of 128 at that edge, a
shift of 0.38 LSB from h1 alone would need a mean h1 of 0.3 % (30 nA at 10 uA), ten standard errors
of this mean, and the other terms' means are smaller still against their weights. The block terms
therefore hold no shift of that size, and the 0.38 LSB of the 20-sample run is taken as the draw of
those samples. The sigmas agree with the 20-sample runs above within their
own uncertainty (h1 0.30 % here against 0.33 %). The nominal leg and f differ from the systematic
table above, which predates the bank's last rework.

Supply rejection
----------------

The reference legs and the pmos diode share VBP and VBPC, but their outputs do not move alike with
the supply. Each leg output sits at the comparator trip point, while the diode output pdy is a
level shift above VBP and follows VDD. The copy of IREF sinks at pdy, and the level-shift sink
drains into VBP. Every output-conductance error on this path therefore turns into a full-scale
error that moves with VDD. Operating-point probes of the match deck at tt, at 1.62 V and 1.98 V,
split the change of leg 1 into three similar parts:

.. list-table:: Change of leg 1 from 1.62 V to 1.98 V at tt, former design
   :header-rows: 1

   * - part
     - change
   * - copy of IREF through its cascode (drain pdy)
     - +0.029 %
   * - level-shift current of 2.5 uA (drain VBP), as a share of the diode
     - +0.023 %
   * - leg against the pmos diode (leg output fixed, diode output follows VDD)
     - +0.034 %

Each part is reduced as follows:

- The reference and copy cascodes MRC and MTC, and the level-shift cascode MSC, are L=4 at the
  W/L of the former L=1 devices. The VBR stacks run near triode (gm/Id 7.6, drains at 0.26 to 0.33 V), so
  a few millivolts at the copy's stack drain move its current, and the longer cascode holds that
  node. A low-Vt cascode that lifts the stack drains by 0.1 V was also simulated. It removed this
  part, but the level-shift stack, whose drain VBP falls to 0.22 V, could not follow, and the
  full-scale error moved by -0.14 %.
- The level-shift current is 0.75 uA, 6.25 % of the diode current, and the copy carries the rest
  (11.25 uA, 9/8 of the reference). The diode pair is 6/5 of a leg in the legs' own 24.5 um
  fingers, and the copy stack 9/8 of the reference stack in its own 12.5 um fingers, because the
  kit's continuous models depend on finger width (Design failures, "Reference legs against the
  bank's diode"). The shift stack is eight W=15.3 L=20 devices in series. W=15.3 in place of 15
  makes up the 2 % that the eight-high stack loses against the reference fingers, and a leg then
  gives 10.0006 uA at tt (scratch operating point of the bank and one schematic leg). A stack of
  four W=5 L=20 devices loses 4.4 % this way, which alone moves the full-scale error by -0.18 %.
- The cascodes on VBPC are L=2 (see Gate lines). At L=0.5 the source of a leg cascode rose 16 mV
  less than that of the diode cascode from 1.57 V to 1.98 V at ss_cold, where the leg cascode keeps
  only 0.31 V across it at the low end.
  The longer cascodes need a larger source-gate voltage, so the lower device of a leg keeps
  0.155 V above its saturation voltage at ss_cold and 1.57 V, in place of 0.191 V.

Gain-boosted cascodes and a source follower from pdy to VBP, which would take the level-shift
current out of the diode, were not simulated. The follower would leave the high-impedance node pdy
in the loop ahead of the large capacitance on VBP, and an estimate puts its compensation at
several hundred picofarads.

The drain area of a leg on its output grows with its cascode from 1.16 um2 to 4.64 um2. The
coupling deck of the cellloop bench still reads less capacitance from VDD to Vc for fold_cell_a at
tt, 14.2 fF against 21.3 fF with the former leg.

.. list-table:: Full-scale error f over the supply (match bench, nominal)
   :header-rows: 1

   * - case
     - tt
     - ss_cold
     - ff_hot
   * - former design, 1.62 V
     - -0.062 %
     - -0.129 %
     - -0.037 %
   * - former design, 1.98 V
     - +0.025 %
     - -0.016 %
     - +0.068 %
   * - former design, change over 1.62 to 1.98 V
     - 0.087 %
     - 0.113 %
     - 0.105 %
   * - 1.62 V
     - +0.019 %
     - +0.038 %
     - +0.001 %
   * - 1.80 V
     - +0.032 %
     - +0.057 %
     - +0.018 %
   * - 1.98 V
     - +0.039 %
     - +0.064 %
     - +0.027 %
   * - change over 1.62 to 1.98 V
     - 0.021 %
     - 0.026 %
     - 0.026 %

At ss_cold and 1.57 V, where the ripple bench starts, f is -0.009 %, which is 0.047 % below its value
at 1.62 V (former design -0.361 %, 0.232 % below). Nearly all of that step is the level-shift sink,
which loses 0.9 % of its current when VBP falls to 0.22 V. MSC is in triode at ss_cold and also
at tt near 1.62 V, which the 5 % share keeps small. The largest change over 1.62 to 1.98 V,
0.026 %, is 0.07 LSB at code 255.

The match runs of this section and of the full-scale table above were made with the bank's former
diode pair (single 306 um fingers) and 0.625 uA of level-shift current, and were not repeated with
the bank in whole fingers. The supply bench of the CI run gives the supply shift of the present
design.

Sums
----

The sums of the accuracy budget are recomputed from the pooled deviations. The range errors e5 to
e7 are taken equal to e4, because each holds a leg pair and a grade c mirror. The output mirror
terms h belong to the fold cell and are not included.

.. list-table:: Sums at tt, untrimmed
   :header-rows: 1

   * - sum
     - terms used
     - 1 sigma
     - 3 sigma
     - budget
     - status
   * - code 0 present
     - 128 e1 = 0.161, 64 e2 = 0.094, 32 e3 = 0.047, 16 e4 = 0.055, 8 e5 to 2 e7 = 0.032 LSB
     - 0.202 LSB
     - 0.61 LSB
     - 0.9 LSB
     - met
   * - code 255 present below 10 uA
     - code 0 terms, 256 f = 0.298 LSB
     - 0.361 LSB
     - 1.08 LSB
     - 0.9 LSB
     - missed, before h1 and h2
   * - beside mid-scale
     - 64 e2 to 2 e7
     - 0.123 LSB
     - 0.37 LSB
     - 0.9 LSB
     - met, before h3 to h7
   * - function at code 224
     - 224 f = 0.261 LSB, systematic f 0.072 LSB at tt and 0.085 LSB at ss_cold
     - 0.261 LSB
     - 0.86 LSB at tt
     - 0.45 LSB
     - missed, before h1 and leakage

The output-mirror terms were measured afterwards with the fold bench (benches/fold.sp, schematic,
tt, 20 samples), each cell loaded by the next mirror. The output-current error at 10 uA has a
deviation of 33 nA in grade a (0.33 %) and 35 nA in grade b (0.35 %); at zero input it is 8 and
13 nA, the standing current and its sink. With 128 h1 = 0.42, 64 h2 = 0.23, 32 h3 = 0.11 and
16 h4 to 2 h7 = 0.06 LSB the code 255 sum is 0.61 LSB at 1 sigma and 1.8 LSB at 3 sigma. The dc
bench with 20 samples on the extracted core measures 0.68 LSB at code 254 (Design failures,
"Code 255 under mismatch").

The code 0 and mid-scale sums are within budget. The code 255 and code 224 sums miss because of
the full-scale error f, which needs about 0.07 % at 1 sigma. Most of it is the gain of cell 1's
mirror. A mirror at gm/Id 14 cannot run denser, because its diode is the input of cell 2 and must
stay under 0.72 V at ss_cold, and it cannot grow, because its 53 pF of gate already takes cell 1
beyond its settling budget at code 32 (next section). The reference half (leg 1 and the bank,
0.088 %) could be halved by four times the area of leg 1 and the pmos diode, which alone would bring
the code 255 sum to about 0.91 LSB.

Speed
-----

The speed bench measures the gate capacitance of each mirror at its standing current (from the
input admittance at 10 kHz) and the settling of the mirror output to within half an LSB referred
to the converter input, that is 39 nA at cell 1 and 78 nA at cell 2. Cell 1 is driven through the
input buffer and the photodiode model by a step from zero to the centre of code 32. Cell 2 is
driven by a current step from 10 uA to 39 nA, its input at codes 127 and 128.

.. list-table:: Speed (speed bench)
   :header-rows: 1

   * - case
     - tt
     - ss_cold
     - ff_hot
     - budget
   * - gate capacitance, gain_mirror_a
     - 52.8 pF
     - 54.9 pF
     - 51.7 pF
     -
   * - gate capacitance, gain_mirror_b
     - 26.3 pF
     - 27.4 pF
     - 25.8 pF
     -
   * - cell 1 at code 32, through the input buffer
     - 6.84 us
     - 6.02 us
     - 7.93 us
     - 4 us
   * - cell 2 towards 39 nA at codes 127 and 128
     - 5.76 us
     - 5.02 us
     - 6.49 us
     - 8 us at ff_hot

The step bench on the whole chain, which steps from zero to each of the eight code centres, gives
the slowest settling below. The first chain, with 80 um2 mirrors and no standing current, settled
within 5.1 to 5.6 us.

.. list-table:: Whole-chain step (step bench, schematic)
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
     - budget
   * - slowest settling
     - 9.51 us (code 129)
     - 7.66 us (code 32)
     - 10.50 us (code 32)
     - 15 us
   * - step to code 32
     - 8.74 us
     - 7.66 us
     - 10.50 us
     -
   * - step to code 127
     - 8.64 us
     - 7.34 us
     - 9.49 us
     -

The stacked mirror shows half its gate capacitance at 10 MHz (28 pF for grade a), because the lower
device of each stack charges through the channel of the upper one, so the settling follows the
low-frequency value. Cell 2 meets its line with Ib at 2 uA, where 1 uA gave 8.6 us at tt. Cell 1
misses its line. About 2.5 us of it is the input buffer, which carries no current at zero input and
must first charge the photodiode node and its cascode gate.

Input buffer
------------

The amplifier of rgc_buffer is widened from W=11 to W=22 (L=0.7), which lowers its source-gate
drop and lifts IIN. The op bench on the whole chain gives the results below. The loop bench gives a
phase margin of 65.3, 65.6 and 65.2 degrees at tt, ss_cold and ff_hot.

.. list-table:: Input buffer (op bench, whole chain)
   :header-rows: 1

   * - quantity
     - code
     - tt
     - ss_cold
     - ff_hot
   * - buffer cascode, IIN - IN1
     - 255
     - 0.666 V
     - 0.240 V (0.194 V before)
     - 1.062 V
   * - photodiode reverse bias, VDD - IIN
     - 1
     - 0.476 V
     - 0.675 V
     - 0.300 V (0.344 V before)
   * - input of cell 2, IN2
     - 1
     - 0.665 V
     - 0.710 V
     - 0.628 V

One sink in place of two would lift the cascode to 0.28 V at ss_cold, but it halves the loop's
unity-gain frequency and leaves the photodiode 0.24 V at ff_hot, so it was not taken.

Start-up
--------

The bias bank has a state with VBNC and every current at zero. MNSU, driven by the reference current
at the IREF pin, lifts VBNC until the reference diode's cascode conducts and then turns off. MNSP
lets the copy pull VBP down while the pmos diode is still off, which shortens the slew of VBP and
the gates of every leg on it (from 88 us to 63 us at tt with the former 2.5 uA level shift). Once the diode conducts MNSP is nearly
off, and what it still carries only shares the path from pdy to VBP with the level-shift device, so
the diode current does not change.

The bankstart bench ramps the supply from zero in 1 us with ``uic`` and runs the bank with its line
loads (eight reference legs, the mirrors of all eight cells and the input buffer, without the fold
cells) twice, once with the reference present from the start and once with it arriving 20 us late.
A line has settled once it stays within 5 mV of the operating point of a copy on a steady supply.

.. list-table:: Start-up (bankstart bench)
   :header-rows: 1

   * - case
     - tt
     - ss_cold
     - ff_hot
   * - reference present, every line settled after
     - 60.7 us
     - 63.7 us
     - 58.2 us
   * - reference 20 us late, every line settled after
     - 80.7 us
     - 83.7 us
     - 78.2 us
   * - largest line error at 120 us, either case
     - 0.004 mV
     - 0.004 mV
     - 0.002 mV
