Hand-run results
================

These runs are made by hand, outside CI, and are recorded here with the command that made them. All
are on the schematic netlists with estimated wire loads.

Corner crossings
----------------

``make crossings`` runs the shortest bench of each block once at the crossings of the specification's
ranges, from benches/crossings.toml, which adds four corners to the configuration: ss at -40 C and
1.98 V, ff at 85 C and 1.62 V, and ss_cold and ff_hot with their passives swapped (low resistance and
capacitance on ss, high on ff). The loop bench holds the input buffer, the bias bank and a grade a
mirror, cellloop both fold cell grades with their mirror, leg, bank and restorer, startup and func
the whole chain.

.. list-table:: Crossings (``make crossings``)
   :header-rows: 1

   * - corner
     - loop pm_deg
     - cellloop pm_deg
     - startup code_errors
     - func code_errors
   * - ss, -40 C, 1.98 V, high R and C
     - 65.22
     - 66.76
     - 0
     - 0
   * - ff, 85 C, 1.62 V, low R and C
     - 65.28
     - 57.77
     - 0
     - 0
   * - ss, -40 C, 1.62 V, low R and C
     - 65.60
     - 57.35
     - 0
     - 0
   * - ff, 85 C, 1.98 V, high R and C
     - 65.21
     - 68.05
     - 0
     - 0

Every block works at every crossing, and each of these rows is met there. The lowest margins that
the loop bench prints at the crossings are 0.24 V on the buffer cascode and 0.25 V on its sink (ss,
-40 C, 1.62 V, low R and C), and 0.29 V of photodiode bias (ff, 85 C). The bias lines settle within
68 us of the reference's arrival.
