Drawn core
==========

Cells 1 to 3 with their reference legs are drawn as one Magic cell, inufold_core, by the script
layout/core.tcl (`make layout`). The script draws each block as its own cell with the kit's device
generators and plain paint, places the blocks and wires them by hand. The chain's other blocks stay
schematic.

.. image:: inufold_core.png

Floorplan
---------

The core is 796.0 by 320.7 um (255,640 um2). Positions are lower-left corners in um.

.. list-table::
   :header-rows: 1

   * - block
     - cell
     - orientation
     - position
   * - mirror of cell 1
     - gain_mirror_a
     - flipped left to right
     - (0, 0)
   * - mirror of cell 2
     - gain_mirror_a
     - rotated 180 degrees
     - (0, 147.4)
   * - fold cell 1
     - fold_cell_a
     - rotated 180 degrees
     - (336.0, 39.7)
   * - fold cells 2 and 3
     - fold_cell_b
     -
     - (336.0, 144.5), (336.0, 213.0)
   * - reference legs 1 to 3
     - ref_legs
     -
     - (470.0, 0)
   * - mirror of cell 3
     - gain_mirror_b
     - flipped top to bottom
     - (470.0, 159.1)
   * - restorers 1 to 3
     - restorer
     - restorer 1 flipped
     - (322.0, 94.5), (433.5, 168.5), (436.0, 236.1)

Rings run round the core, from the outside in: VSS and VDD (4 um each), VBP, a VDD shield and VBPC.
VBP enters the blocks between VDD straps, so it runs between VDD shields everywhere. The
comparison nodes VC1 and VC2 cross the fold-cell column on metal 2 in the gap between fold cells 1
and 2, whose VSS straps face the gap, and VC3 is one metal 3 trunk beside the legs. No metal 3 runs
over a fold cell, whose MIM capacitors use metal 3 and 4.

Matching
--------

Each 2x mirror is a common-centroid array of unit fingers with a dummy at each end of a row. The
mirror of grade a is a 3 by 3 array of finger pairs with the input pairs on the diagonal, and that of
grade b one row in the order output, input, output, output, input, output. Output pairs alternate in
orientation. The standing-current units lie in one row, in the order unit 2, unit 1, unit 3, with
dummies. The three reference legs are interleaved in five rows (123, 231, 321, 312, 123), so that
the mean position of each leg is the centre of the array. The output mirror of each fold cell is a
row of diode and output fingers in the order diode, output, output, diode, and fold cell 1 has a
second row in reverse order. Each device of the output mirror is two L=4 fingers in series on one
diffusion, and the middles of a side's stacks in a row are joined on metal 2. Each steering pair sits in one deep n-well pocket tied to its VC, and
the follower in a pocket of its own tied to G.

Fingers are at most about 28 um wide, because every point of a diffusion must lie within 15 um of
a tap. The legs use 24.5 um fingers, ten to a device, and the bias bank's PMOS diode pair is drawn in
its schematic as twelve fingers of the same width. The kit's continuous models depend on finger
width, so a single 306 um finger in the bank made the drawn legs carry 1.8 % more than their copy
of the reference (Design failures, "Reference legs against the bank's diode").

Checks and extraction
---------------------

The configuration signoff/inufold_core.toml judges the core alone. Its run of the final commit
gives the results below.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc (KLayout deck and Magic's full rules)
     - no violation
   * - lvs
     - 158 devices and 14 ports match
   * - pex
     - 17,710 fF of wiring capacitance, no resistance
   * - corefunc, upper three bits at eight code centres
     - 0 wrong at tt, ss_cold and ff_hot

The netlist that both configurations simulate is made by layout/extract.tcl and layout/fingers.py:
Magic extracts the flattened core with its capacitance, and equal parallel fingers are then merged
into one device with nf fingers, its width and junctions the sums of theirs. The 540 drawn
transistors become 140. The kit's mismatch terms read the whole width and area, so a merged device
has the mismatch of its fingers together. Unmerged, the core of the first drawing made the func
bench at tt take 230 s against 61 s on the schematic; merged, it took 77 s. signoff checks that
this netlist matches the schematic and holds Magic's capacitance.

The capacitance from VDD to each comparison node in the extraction is 3.09 fF (VC1), 3.04 fF (VC2)
and 3.28 fF (VC3), against 20 fF. The wiring adds at most 0.2 fF of it. Each node also sees 6 to
7 fF to VBPC, mostly inside the legs and mirrors, and VC1 and VC2 see 1.7 fF between them.

The extractor draws no junction of a deep n-well pocket, so the chain and the corefunc bench add
each pocket's junction to VSS as a kit diode at the drawn size (190 um2, 55 um).

Not checked: antenna rules and density, which signoff runs on neither configuration here.
