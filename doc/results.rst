Hand-run results
================

These runs are made by hand, outside CI, and are recorded here with the command that made them and
the netlist that they ran on.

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
     - 68.22
     - 0
     - 0
   * - ff, 85 C, 1.62 V, low R and C
     - 65.28
     - 63.45
     - 0
     - 0
   * - ss, -40 C, 1.62 V, low R and C
     - 65.57
     - 62.92
     - 0
     - 0
   * - ff, 85 C, 1.98 V, high R and C
     - 65.22
     - 69.22
     - 0
     - 0

Every block works at every crossing, and each of these rows is met there. The lowest margins that
the loop bench prints at the crossings are 0.24 V on the buffer cascode and 0.25 V on its sink (ss,
-40 C, 1.62 V, low R and C), and 0.29 V of photodiode bias (ff, 85 C). The bias lines settle within
73 us of the reference's arrival. These figures come from the run with the drawn core and the
stacked output mirror; func and startup simulate the extracted core.

Stair length of the dc bench
----------------------------

The dc and supply benches read the chain on a staircase of 4,097 stairs of 160 us at every corner.
The stair length was checked by running dc once more with every stair doubled,
``signoff sim signoff/inufold.toml dc --corner tt,ss_cold,ff_hot --samples 0 --at stair_factor=2``,
and comparing the word at each stair with the 160 us run of the same chain. Both runs were made on
the schematic chain with estimated wire loads, before the core was drawn, and were not repeated
on the extracted core.

.. list-table:: dc with 160 us and 320 us stairs
   :header-rows: 1

   * - corner
     - stairs that read another code
     - missing codes, order errors
     - DNL (LSB), 160 / 320 us
     - INL (LSB), 160 / 320 us
     - wall time (s), 160 / 320 us
   * - tt
     - 0
     - 0, 0 in both
     - 0.3125 / 0.3125
     - 0.457 / 0.457
     - 239 / 350
   * - ss_cold
     - 1 (192.125 LSB reads 191 and 192)
     - 0, 0 in both
     - 0.375 / 0.375
     - 0.542 / 0.542
     - 245 / 354
   * - ff_hot
     - 3 (47.19, 93.19 and 229.25 LSB)
     - 0, 0 in both
     - 0.3125 / 0.3125
     - 0.533 / 0.533
     - 227 / 356

Note that the rule that doubling the stair changes no code is not met at ss_cold and ff_hot. Each
differing stair moves one edge by one stair (1/16 LSB), and at ff_hot the moves go in both
directions (two edges earlier and one later with the longer stair), so they are not a settling
shortfall of the shorter stair. Every figure that a row reads is the same in both runs, so the
160 us stair is kept. The wall times were taken on a loaded machine, three runs at once beside
other work. An earlier check on the first chain by the same method found 5 differing stairs at
ss_cold with 160, 320 and 640 us stairs, again in both directions.
