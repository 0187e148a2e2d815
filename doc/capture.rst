Capture logic
=============

rtl/capture.sv latches the converter's word on the host clock. Two flip-flop ranks synchronise d,
the 0x7F mask is removed, an xor chain turns the Gray code into the binary index, and ``stable`` is
raised when two successive synchronised samples agree. The outputs are registered, so the host sees
flip-flop outputs only. The host clock is up to 200 MHz.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - input
     - host clock, up to 200 MHz
   * - rst_n
     - input
     - active low, asserted asynchronously and released in step with clk
   * - d[7:0]
     - input
     - the converter's word D7 to D0, asynchronous to clk
   * - code[7:0]
     - output
     - binary index of the sampled word
   * - stable
     - output
     - high when code equals the code of the clock before

Registers
---------

.. list-table::
   :header-rows: 1

   * - register
     - width
     - reset value
     - content
   * - first
     - 8
     - 0x7F
     - first rank, the only register that d reaches
   * - second
     - 8
     - 0x7F
     - second rank, the synchronised sample
   * - previous
     - 8
     - 0x7F
     - the synchronised sample of the clock before
   * - valid
     - 2
     - 0
     - clocks since release, saturating at 3
   * - code
     - 8
     - 0
     - binary index of second
   * - stable
     - 1
     - 0
     - second equals previous and valid is 3

The ranks reset to the word of code 0, so code reads 0 in reset. The valid count keeps ``stable`` from
comparing a sample with a reset value.

Timing
------

Code after a rising edge shows d as sampled two edges before. After release, code first shows d after
the third rising edge and ``stable`` can first rise after the fourth, so ``stable`` is low during reset
and for three clocks after release.

.. list-table::
   :header-rows: 1

   * - rising edges after release
     - code
     - stable
   * - 0 to 2
     - 0
     - 0
   * - 3
     - d at edge 1
     - 0
   * - 4 and later
     - d at edge n - 2
     - code equals the code of the edge before

Verification
------------

The logic bench (``make logic``, benches/logic.py) drives capture.sv in Icarus with the model's word
sequence. Each bit edge lies at the model's asynchronous transition time, so several input edges fall
close to a sampling edge. The bench checks code and ``stable`` at every falling clock edge against the
words on d. Where an input edge lies within 250 ps of the sampling edge, either the old or the new value
of that bit is accepted.

.. list-table::
   :header-rows: 1

   * - run
     - input
     - host clock
     - span
   * - ramp_fast
     - ramp of benches/ramp.sp, 64 codes about mid-scale at 1 LSB per 20 us
     - 200 MHz
     - whole ramp, 1.3 ms
   * - ramp_slow
     - the same ramp
     - 7.29 MHz (137.171 ns)
     - whole ramp
   * - sine_fast
     - 100 Hz sine from the centre of code 0 to that of code 255
     - 200 MHz
     - the steepest millisecond, 2 to 3 ms
   * - sine_slow
     - the same sine
     - 7.29 MHz
     - whole period, 10 ms
   * - reset
     - d unknown and changing during reset, known words after each release
     - 200 MHz
     - 240 clocks

Each run asserts reset before the first clock edge and once more between edges. The sine starts at
code 0, the reset word, so a ``stable`` flag raised one clock early shows. An unknown output from an
assertion through eight clocks after its release counts as a reset unknown (row logic_reset), and every
other mismatch as a failure (row logic_bench).

Flow
----

flow/run.sh takes capture.sv through the stock OpenROAD flow on sky130hd (``make capture`` runs it in
build/flow, and the flow bench in its own run folder). The slow corner is ss at 100 C and 1.60 V and the
fast corner ff at -40 C and 1.95 V. The clock is 5 ns with 0.1 ns of uncertainty and 5 % derates, early
and late. d carries a bound of one period and no hold check, since it enters only the first rank. rst_n
and the outputs have 1 ns budgets against clk. The flow bench reads the worst setup and hold slack of
each corner from the flow's report 6_corners.rpt, the detailed router's DRC and antenna counts from its
metrics, and the markers of the kit's KLayout DRC deck.

.. list-table:: Flow results (``signoff sim signoff/inufold.toml flow``)
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - setup slack, ns
     - 0.9855
     - 3.1949
   * - hold slack, ns
     - 0.4459
     - 0.0967
   * - routing and DRC violations
     - 0
     -

The fast corner's library is characterised at 1.95 V, 30 mV below the top of the supply range.
