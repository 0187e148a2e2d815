* func: the chain read at eight code centres
.include spice/inufold.spice
.include benches/fixture.spice

.param lsb=39.0625n
.param hold=25u
vsupply supply 0 {vdd}
rsupply supply vdd 1
xreference iref 0 reference_source
xloads d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 bit_loads

* photodiode: staircase of code centres, 100 ns edges
cpd vdd iin 1p
ipd vdd iin pwl(0 {32.5*lsb}
+ {1*hold} {32.5*lsb} {1*hold+100n} {64.5*lsb}
+ {2*hold} {64.5*lsb} {2*hold+100n} {96.5*lsb}
+ {3*hold} {96.5*lsb} {3*hold+100n} {127.5*lsb}
+ {4*hold} {127.5*lsb} {4*hold+100n} {128.5*lsb}
+ {5*hold} {128.5*lsb} {5*hold+100n} {129.5*lsb}
+ {6*hold} {129.5*lsb} {6*hold+100n} {160.5*lsb}
+ {7*hold} {160.5*lsb} {7*hold+100n} {224.5*lsb})

xdut iin iref d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 inufold

.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
.control
* 100 ns largest step, the error control sets the rest
tran 10n 200u 0 100n
set wr_singlescale
set wr_vecnames
let vdd_in = v(vdd)
wrdata func.dat v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) vdd_in
echo "32 24.5e-6" > func_points.txt
echo "64 49.5e-6" >> func_points.txt
echo "96 74.5e-6" >> func_points.txt
echo "127 99.5e-6" >> func_points.txt
echo "128 124.5e-6" >> func_points.txt
echo "129 149.5e-6" >> func_points.txt
echo "160 174.5e-6" >> func_points.txt
echo "224 199.5e-6" >> func_points.txt
.endc
.end
