* dc: the chain read on a staircase from 0 to 10 uA, 16 stairs per lsb
.include spice/inufold.spice
.include benches/fixture.spice

* klu takes a fifth off each staircase; .noise is the only analysis that it breaks
.option klu

* stair_factor lengthens every stair for the settling check (signoff sim --at stair_factor=2)
.param stair_factor=1
.param factor={stair_factor}
.param stair={160u * factor}
.csparam length={stair}
.param lift=2.44140625n
.param edge=0.5u
vsupply supply 0 {vdd}
rsupply supply vdd 1
xreference iref 0 reference_source
xloads d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 bit_loads
xdut iin iref d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 inufold

* photodiode staircase, one lift a stair
cpd vdd iin 1p
vmeter vdd pd 0
bpd pd iin i={lift} * max(0, floor(time / {stair}) - 1 + min(1, (time - floor(time / {stair}) * {stair}) / {edge}))

* the behavioural source sets no breakpoints, so this pulse puts a time point on each edge
vtick tick 0 pulse(0 1 0 {edge} {edge} 1u {stair})
rtick tick 0 1meg

.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) i(vmeter)
.control
set wr_singlescale
set wr_vecnames

let stair_us = length * 1e6
echo "stair_us = $&stair_us"

* the record starts at the end of the first stair
let stop = 4097 * length
tran $&length $&stop $&length
linearize v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) i(vmeter)
let input_current = i(vmeter)
wrdata dc.dat input_current v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
.endc
.end
