* step: from zero to each code centre
.include spice/inufold.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
xreference iref 0 reference_source
xloads d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 bit_loads
cpd vdd iin 1p
ipd vdd iin dc 0 pulse(0 1u 1u 10n 10n 100u 200u)
xdut iin iref d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 inufold

.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
.control
set wr_singlescale
set wr_vecnames
echo "" > step_points.txt
foreach code 32 64 96 127 128 129 160 224
  let level = ($code + 0.5) * 39.0625e-9
  alter @ipd[pulse] = [ 0 $&level 1u 10n 10n 100u 200u ]
  * 100 ns largest step, the error control sets the rest
  tran 10n 26u 0 100n
  wrdata step_{$code}.dat v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
  echo "$code 1e-6" >> step_points.txt
  destroy all
end
.endc
.end
