Operating points
================

The op bench (benches/op.sp) runs the whole chain on the schematic at the centres of codes 0, 1,
127, 128, 254 and 255 and prints the saturation margin, Vds - Vdsat, of every device group of every
cell. The figures below come from ``signoff sim signoff/inufold.toml op`` at each corner, with the
chain as it stands after the supply-rejection change of the bias bank. Each margin is the lowest over
the eight cells and six codes, with the cell and code where it falls. The lowest margin of all is
0.115 V, at ss_cold, so no margin is under the 0.1 V at which a block is redesigned.

.. list-table:: Bias lines (V)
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
     - 0.534
     - 0.265
     - 0.796
   * - VBPC
     - 0.717
     - 0.438
     - 0.995

.. list-table:: Lowest margins (V)
   :header-rows: 1

   * - device group
     - tt
     - ss_cold
     - ff_hot
   * - reference leg, lower device
     - 0.202 (cell 1, code 0)
     - 0.155 (cell 1, code 0)
     - 0.243 (cell 1, code 0)
   * - reference leg cascode
     - 0.345
     - 0.230
     - 0.466
   * - 2x mirror output, upper device
     - 0.120 (cell 1, code 255)
     - 0.115 (cell 1, code 255)
     - 0.121 (cell 1, code 255)
   * - 2x mirror output cascode
     - 0.476
     - 0.587
     - 0.385
   * - steering PMOS
     - 0.133 (cell 1, code 0)
     - 0.149 (cell 1, code 0)
     - 0.123 (cell 1, code 0)
   * - steering NMOS
     - 0.381 (cell 2, code 0)
     - 0.155 (cell 2, code 0)
     - 0.629 (cell 2, code 0)
   * - output-mirror diode device
     - 0.213 (cell 2, code 127)
     - 0.311 (cell 2, code 127)
     - 0.126 (cell 2, code 127)
   * - output-mirror output device
     - 0.260 (cell 1, code 255)
     - 0.337 (cell 1, code 255)
     - 0.192 (cell 1, code 255)
   * - output cascode
     - 0.647
     - 0.385
     - 0.898
   * - follower sink
     - 0.469
     - 0.217
     - 0.716
   * - standing-current sink, diode side
     - 0.574
     - 0.187
     - 0.947
   * - standing-current sink, output side
     - 0.212 (cell 1, code 128)
     - 0.328 (cell 1, code 128)
     - 0.118 (cell 1, code 128)
   * - OMIN - VC (plain voltage)
     - 0.441 (cell 2, code 0)
     - 0.203 (cell 2, code 0)
     - 0.699 (cell 2, code 0)

The comparison node sits at the comparator's trip point, 0.86 to 0.93 V. OMIN, the output mirror's
diode node, stays at least 0.20 V above it in every cell at ss_cold, where the follower drop is
smallest. The margin of the steering NMOS there is 0.155 V.
