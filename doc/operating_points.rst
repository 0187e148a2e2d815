Operating points
================

The op bench (benches/op.sp) runs the whole chain on the schematic at the centres of codes 0, 1,
127, 128, 254 and 255 and prints the saturation margin, Vds - Vdsat, of every device group of every
cell. The figures below come from ``signoff sim signoff/inufold.toml op --schematic`` at each
corner, with the output-mirror devices as two L=4 in series and the wider follower. For a stack the
margin is that of its drain-side device. Each margin is the lowest over the eight cells and six
codes, with the cell and code where it falls. The lowest margin of all is 0.112 V, at ss_cold, so
no margin is under the 0.1 V at which a block is redesigned.

.. list-table:: Bias lines (V)
   :header-rows: 1

   * - line
     - tt
     - ss_cold
     - ff_hot
   * - VBN
     - 0.663
     - 0.713
     - 0.621
   * - VBNC
     - 0.944
     - 0.963
     - 0.925
   * - VBP
     - 0.536
     - 0.267
     - 0.799
   * - VBPC
     - 0.715
     - 0.435
     - 0.994

.. list-table:: Lowest margins (V)
   :header-rows: 1

   * - device group
     - tt
     - ss_cold
     - ff_hot
   * - reference leg, lower device
     - 0.204 (cell 1, code 0)
     - 0.157 (cell 1, code 0)
     - 0.244 (cell 1, code 0)
   * - reference leg cascode
     - 0.347 (cell 1, code 0)
     - 0.230 (cell 1, code 0)
     - 0.468 (cell 1, code 0)
   * - 2x mirror output, upper device
     - 0.117 (cell 1, code 255)
     - 0.112 (cell 1, code 255)
     - 0.118 (cell 1, code 255)
   * - 2x mirror output cascode
     - 0.509 (cell 1, code 0)
     - 0.597 (cell 8, code 1)
     - 0.435 (cell 1, code 0)
   * - steering PMOS
     - 0.131 (cell 1, code 0)
     - 0.147 (cell 1, code 0)
     - 0.120 (cell 1, code 0)
   * - steering NMOS
     - 0.359 (cell 2, code 255)
     - 0.130 (cell 2, code 255)
     - 0.610 (cell 2, code 255)
   * - output-mirror diode device
     - 0.204 (cell 2, code 127)
     - 0.311 (cell 2, code 127)
     - 0.113 (cell 2, code 127)
   * - output-mirror output device
     - 0.307 (cell 1, code 255)
     - 0.384 (cell 1, code 255)
     - 0.237 (cell 1, code 255)
   * - output cascode
     - 0.574 (cell 2, code 255)
     - 0.315 (cell 2, code 255)
     - 0.825 (cell 2, code 255)
   * - follower sink
     - 0.473 (cell 2, code 255)
     - 0.216 (cell 2, code 255)
     - 0.725 (cell 2, code 255)
   * - standing-current sink, diode side
     - 0.503 (cell 2, code 255)
     - 0.119 (cell 2, code 255)
     - 0.876 (cell 2, code 255)
   * - standing-current sink, output side
     - 0.213 (cell 1, code 127)
     - 0.329 (cell 1, code 127)
     - 0.119 (cell 1, code 127)
   * - OMIN - VC (plain voltage)
     - 0.420 (cell 2, code 255)
     - 0.179 (cell 2, code 255)
     - 0.681 (cell 2, code 255)

The comparison node sits at the comparator's trip point, 0.86 to 0.93 V. OMIN, the output mirror's
diode node, stays at least 0.18 V above it in every cell at ss_cold, where the follower drop is
smallest. The margin of the steering NMOS there is 0.130 V.
