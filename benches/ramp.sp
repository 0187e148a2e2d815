* ramp: from the centre of code 96 to that of code 160 at 1 lsb per 20 us
.include spice/inufold.spice
.include benches/fixture.spice

.param lsb=39.0625n
vsupply supply 0 {vdd}
rsupply supply vdd 1
xreference iref 0 reference_source
xloads d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 bit_loads
cpd vdd iin 1p
ipd vdd iin pwl(0 {96.5*lsb} 10u {96.5*lsb} {10u+64*20u} {160.5*lsb})
xdut iin iref d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 inufold

.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
.control
* 100 ns largest step, the error control sets the rest
tran 20n 1.3m 0 100n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
.endc
.end
