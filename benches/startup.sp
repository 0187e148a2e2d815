* startup: the chain powered up from zero, reference present and 20 us late
.include spice/inufold.spice
.include benches/fixture.spice

.param lsb=39.0625n
* the bank needs about 60 us from a cold supply, and the chain up to 15 us more
.csparam settle=100u
.csparam hold=26u
.csparam first_level={128.5*lsb}
.csparam second_level={32.5*lsb}
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
xloads d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 bit_loads
xdut iin iref d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 inufold

* reference source as in the fixture, with an arrival time
ireference 0 iref pulse(0 10u 0 100n 100n 1 2)
rreference iref 0 100meg
creference iref 0 1p

* photodiode: code 128 from power-up, then code 32
cpd vdd iin 1p
ipd vdd iin pulse(0 0 0 100n 100n 1 2)

.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
+ v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc)
.control
set wr_singlescale
set wr_vecnames
echo "" > startup_points.txt

* code 128 sits beside the fold of cell 1, where a reference or bias line short of its value flips
* bits first, and code 32 differs from it in the four upper bits, so a word frozen at power-up fails
foreach delay 0 20
  let arrival = $delay * 1e-6
  let first = arrival + settle
  let second = first + hold
  alter @ireference[pulse] = [ 0 10u $&arrival 100n 100n 1 2 ]
  alter @ipd[pulse] = [ $&first_level $&second_level $&first 100n 100n 1 2 ]
  * 100 ns largest step, the error control sets the rest
  tran 10n $&second 0 100n uic
  let bias_vbn = v(xdut.vbn)
  let bias_vbnc = v(xdut.vbnc)
  let bias_vbp = v(xdut.vbp)
  let bias_vbpc = v(xdut.vbpc)
  wrdata startup_{$delay}.dat v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) bias_vbn bias_vbnc bias_vbp bias_vbpc
  let read_first = first - 0.5e-6
  let read_second = second - 0.5e-6
  echo "$delay 128 $&arrival $&read_first" >> startup_points.txt
  echo "$delay 32 $&arrival $&read_second" >> startup_points.txt
  destroy all
end
.endc
.end
