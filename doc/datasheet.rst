inufold datasheet
=================

inufold is a clockless 8-bit current-input analog-to-digital converter for SKY130. It reads a laser
monitor-photodiode current of 0 to 10 uA and drives an 8-bit Gray code that a host can latch at any
instant, with no sample-and-hold and no clock. The converter is a chain of eight folding current
cells after Pouliquen, Boahen and Andreou, "A Gray-Code MOS Current-Mode Analog-to-Digital Converter
Design" (section 5). Each cell doubles its input, compares it with its own copy of the reference and
passes the folded difference |Iref - 2 Iin| to the next cell, so a slow input changes one bit at a
time. A regulated-cascode buffer holds the photodiode a fixed drop below VDD, and the capture block
on the host side synchronises the word, decodes it to binary and flags a stable reading.

Every figure below names its run. Chain figures come from ``signoff run signoff/inufold.toml`` with
cells 1 to 3 and their reference legs simulated as the extraction of the drawn core and the input
buffer, bias bank and cells 4 to 8 as schematics with estimated wire loads (written "chain" below).
Model figures come from the model bench of the same run, whose blocks are schematic. The plots are
drawn from that run by ``make datasheet`` (doc/plots.py).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - IIN
     - input
     - photodiode anode, 0 to 10 uA into the pin; the cathode returns to VDD
   * - IREF
     - input
     - 10 uA reference into the pin
   * - D7 to D0
     - output
     - Gray code, D7 from cell 1, full CMOS swing
   * - VDD
     - supply
     - 1.62 to 1.98 V, shared with switching logic
   * - VSS
     - ground
     -

The word is the reflected binary Gray code G of the input index n with bits 6 to 0 complemented,
D = G xor 0x7F, where G = n xor (n >> 1). One LSB is 39.0625 nA, and the centre of code n is
(n + 0.5) LSB. The capture block (Capture logic) takes D7 to D0 on its input d[7:0] and gives the
index n on code[7:0].

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
   * - supply VDD
     - 1.62 to 1.98 V, with 100 mV, 10 MHz ripple of 1 ns edges through 1 ohm
   * - temperature
     - -40 to 85 C
   * - input current
     - 0 to 10 uA, photodiode of 1 pF returned to VDD
   * - reference
     - 10 uA from a source of 100 Mohm and 1 pF to VSS
   * - output load
     - one sky130_fd_sc_hd__buf_1 and 20 fF on each bit
   * - host clock
     - up to 200 MHz

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistance and capacitance) and
ff_hot (1.98 V, 85 C, low resistance and capacitance). No trim is provided, and every figure is
untrimmed.

Results
-------

.. list-table:: Results of ``signoff run signoff/inufold.toml``
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - bench and netlist
   * - wrong codes at eight code centres (function_typical, function)
     - 0
     - 0
     - 0
     - 0
     - func, chain
   * - missing codes, DC sweep (missing_codes)
     - 0
     - 0
     - 0
     - 0
     - dc, chain
   * - steps not in Gray order (gray_order)
     - 0
     - 0
     - 0
     - 0
     - dc, chain
   * - largest DNL (dnl)
     - 0.9 LSB
     - 0.125
     - 0.1875
     - 0.125
     - dc, chain
   * - largest INL
     -
     - 0.158
     - 0.192
     - 0.156
     - dc, chain
   * - missing codes in 20 mismatch samples (missing_codes_mismatch)
     - 0
     - 1 in 4 samples (code 255)
     -
     -
     - dc, chain, unmet
   * - largest DNL in 20 mismatch samples (dnl_mismatch, stretch)
     - 0.5 LSB
     - 0.5625
     -
     -
     - dc, chain, unmet
   * - bit toggles under supply ripple (supply_ripple)
     - 0
     - 0
     - 0
     - 0
     - ripple, chain
   * - code-centre shift over the supply range (supply_shift)
     - 0.25 LSB
     - 0.0625
     - 0.0625
     - 0.0625
     - supply, chain; one stair of the sweep
   * - settling after a step from zero (step_settle)
     - 15 us
     - 9.60
     - 8.88
     - 11.00
     - step, chain
   * - multi-bit changes on a slow ramp (async_ramp)
     - 0
     - 0
     -
     -
     - ramp, chain
   * - supply current at mid-scale (supply_current)
     - 900 uA
     - 395.4
     -
     -
     - power, chain
   * - input buffer loop phase margin (buffer_loop)
     - 45 deg
     - 65.34
     - 65.57
     - 65.22
     - loop, schematic blocks
   * - folding cell loop phase margin (cell_loop)
     - 45 deg
     - 67.59
     - 67.68
     - 63.64
     - cellloop, schematic blocks
   * - wrong codes after start-up from zero supply (startup)
     - 0
     - 0
     - 0
     - 0
     - startup, chain
   * - transition currents, model against transistors (model_agreement)
     - 0.25 LSB
     - 0.138
     -
     -
     - model (schematic blocks) against its own staircase of the chain
   * - 100 Hz full-scale sine capture error (model_sine, stretch)
     - 1.5 LSB
     - 1
     -
     -
     - model
   * - DNL and missing codes predicted by the model (model_dnl, model_missing_codes)
     - 0.9 LSB, 0
     - 0.130, 0
     -
     -
     - model
   * - capture logic bench failures and unknowns after reset (logic_bench, logic_reset)
     - 0, 0
     - 0, 0
     -
     -
     - logic, RTL in Icarus
   * - routing and DRC violations (flow_violations)
     - 0
     - 0
     -
     -
     - flow, routed capture block
   * - worst slack at the slow and fast corners, 5 % derate (slack_slow, slack_fast)
     - 0 ns
     - 0.446, 0.097
     -
     -
     - flow, routed capture block

The drawn core alone (``signoff run signoff/inufold_core.toml``) passes DRC and LVS and reads the
upper three bits right at the eight code centres at every corner (corefunc, extracted core).

Transfer and linearity
----------------------

.. image:: dc_transfer.png

The dc bench reads the chain on a staircase of 4,097 stairs of 1/16 LSB, each held for 160 us and
read at its end. Every code is present in Gray order at each corner. The largest DNL is 0.125 LSB at
tt and ff_hot and 0.1875 LSB at ss_cold, always beside mid-scale, and the largest INL is 0.16 to
0.19 LSB. The edge of code 255 lies -0.03 LSB from its ideal place at tt, +0.09 LSB at ss_cold and
-0.09 LSB at ff_hot, which is the full-scale error of the converter with the bench's reference
source. Every figure is a multiple of the stair, so each is known to 1/16 LSB.

Mismatch
--------

.. image:: edge_spread.png

The 20 mismatch samples of the dc bench at tt give the spread of every edge, drawn beside the
model's prediction from 16 block samples and 10,000 drawn chains. The spread grows from about
0.2 LSB at mid-range to 0.70 LSB at edge 254, where the model predicts 0.75 LSB. The largest ratio
of measured to predicted spread is 1.29, at edge 161.

.. list-table:: Mismatch at tt
   :header-rows: 1

   * - figure
     - value
     - source
   * - spread of edge 254, 1 sigma
     - 0.70 LSB
     - dc, 20 samples, chain
   * - spread of edge 254, 1 sigma
     - 0.75 LSB
     - model, Monte Carlo
   * - samples missing code 255
     - 4 of 20
     - dc, 20 samples, chain
   * - likelihood that one chain misses a code
     - 7.8 %
     - model, Monte Carlo
   * - likelihood that a run of 20 samples misses a code
     - 80 %
     - model, Monte Carlo
   * - worst DNL at 3 sigma (code 128)
     - 0.84 LSB
     - model, Monte Carlo
   * - largest DNL over 20 samples
     - 0.5625 LSB
     - dc, 20 samples, chain

Code 255 is the only code ever missing. Its edge then lies beyond 10 uA, an end-of-range error
carried by the output mirrors of cells 1 and 2 (70 % of the variance at edge 254) and the 2x mirror
of cell 1 (13 %). The specification's row of no missing code over 20 samples is not met. The model
gives the allocation of area and inversion that would meet it (Model of errors and noise,
Allocation), and the block means over 100 samples show no systematic shift behind the spread
(Matching, speed and start-up, Block means over 100 samples).

Step response
-------------

.. image:: step_settle.png

A step from zero to a code centre gives the ideal word within 11.00 us at every corner (step bench,
chain). The slowest case is code 128 at ff_hot, where cell 2 settles towards 39 nA.

.. list-table:: Settling after a step from zero, us
   :header-rows: 1

   * - code
     - tt
     - ss_cold
     - ff_hot
   * - 32
     - 9.42
     - 8.55
     - 10.55
   * - 64
     - 8.79
     - 8.02
     - 9.85
   * - 96
     - 7.97
     - 7.33
     - 8.74
   * - 127
     - 9.60
     - 8.88
     - 10.51
   * - 128
     - 9.24
     - 7.77
     - 11.00
   * - 129
     - 9.01
     - 7.87
     - 10.46
   * - 160
     - 7.41
     - 5.77
     - 8.27
   * - 224
     - 6.73
     - 7.42
     - 7.63

Below code 32 the photodiode node must charge from the input current alone, so the settling time
grows as 1/I. The model at tt gives 52.3 us at code 1, 33.0 us at code 2, 20.7 us at code 4,
13.8 us at code 8 and 10.3 us at code 16. These codes are not a row of the specification.

Supply
------

With 100 mV of 10 MHz ripple with 1 ns edges on VDD, no bit toggles at any of the eight code centres
at any corner (ripple bench, chain, each centre held for five time constants of its slowest node).
The code centres move by one stair of the sweep, 0.0625 LSB, over 1.62 to 1.98 V at every corner
(supply bench, chain). The sweep cannot resolve less than one stair, so the figure bounds the shift
and does not measure it. The supply current at mid-scale is 395.4 uA at tt (power bench, chain).

Dynamic input
-------------

A ramp through the 64 codes about mid-scale at 1 LSB per 20 us changes one bit at a time at tt
(ramp bench, chain). At tt the model puts the largest slew that keeps single-bit changes at
0.54 LSB/us (21 nA/us), where the paper's relation A / (d n 2^n) with the chain's longest delay of
3.95 us gives 0.25 LSB/us (model bench, tt). At ff_hot the lowest cells lag more, and on the chain
single-bit changes fail at a slew below this figure. No bench runs a fast ramp at ff_hot, so no slew
limit is given for that corner. A 100 Hz full-scale sine is captured within 1 LSB at any instant on
the model.

Noise
-----

The input-referred noise is estimated at 0.048 LSB rms (1.9 nA) from .noise of each cell with its
comparison node held at the trip level, between 1 Hz and 1 MHz (model bench, schematic blocks).
ngspice's devices are silent in transient, so this figure is an estimate and no transient run
includes noise.

Stability and start-up
----------------------

The input buffer's loop keeps at least 65.2 degrees of phase margin from 20 nA to 10 uA with the
1 pF photodiode (loop bench), and every folding cell's loops at least 63.6 degrees over difference
currents from 20 nA to 10 uA in both directions (cellloop bench), at every corner. From a supply
ramped from zero in 1 us, with the reference present and with it 20 us late, the bias lines settle
within 68 us of the reference at tt and the chain reads its code centres right at every corner
(startup bench, chain).

Capture logic
-------------

The capture block (rtl/capture.sv) samples d in two flip-flop ranks, removes the mask, decodes the
Gray code with an xor chain and raises ``stable`` when two successive samples agree. Its outputs are
registered, so ``code`` shows d as sampled two clock edges before. ``stable`` is low during reset
and for three clocks after release. The stock OpenROAD flow on sky130hd at 200 MHz with a 5 % derate
routes it with no violation, with a worst slack of 0.446 ns at the slow corner (ss, 100 C, 1.60 V)
and 0.097 ns at the fast corner (ff, -40 C, 1.95 V). Ports, registers and timing are given in
Capture logic.

Layout
------

.. image:: inufold_core.png

Cells 1 to 3 with their reference legs are drawn as one Magic cell of 796.0 by 320.7 um. The 2x
mirrors are common-centroid arrays with edge dummies, the reference legs of neighbouring cells are
interleaved, and each steering pair sits in its own deep n-well pocket. The rest of the chain is
not drawn.

Unmet rows
----------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - best figure
     - status
   * - missing_codes_mismatch
     - no missing code in 20 samples
     - code 255 missing in 4 of 20 samples (dc, chain)
     - open, four recorded attempts; the model's allocation is the next
   * - dnl_mismatch (stretch)
     - 0.5 LSB
     - 0.5625 LSB (dc, chain)
     - printed, gates nothing

The 3-sigma sums of the accuracy budget at codes 224 and 255 also exceed their budgets (Matching,
speed and start-up, Sums). The open items are listed in signoff/pending.
