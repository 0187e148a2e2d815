* speed: gate capacitance and settling of the 2x mirrors of cells 1 and 2
.include benches/fixture.spice

vsupply vdd 0 {vdd}
xreference iref 0 reference_source
xbias iref vbn vbnc vbp vbpc vdd 0 bias_bank

* cell 1 behind the input buffer, photodiode step to the centre of code 32
cpd vdd iin 1p
ipd vdd iin pwl(0 0 1u 0 1.001u 1.26953u)
xbuffer iin in1 vbn vdd 0 rgc_buffer
xmirror1 in1 out1 vbnc vbp vbpc vdd 0 gain_mirror_a
vout1 out1 0 0.89

* cell 2 falling from full range to the 39 nA residue of codes 127 and 128
iin2 0 in2 pwl(0 10u 1u 10u 1.001u 39.0625n)
xmirror2 in2 out2 vbnc vbp vbpc vdd 0 gain_mirror_a
vout2 out2 0 0.89

* gate capacitance at the standing current, grades a and b
iac3 0 in3 dc 0 ac 1
xmirror3 in3 out3 vbnc vbp vbpc vdd 0 gain_mirror_a
vout3 out3 0 0.89
iac4 0 in4 dc 0 ac 1
xmirror4 in4 out4 vbnc vbp vbpc vdd 0 gain_mirror_b
vout4 out4 0 0.89

.control
ac lin 1 10k 10k
let gate_a_pf = imag(1 / v(in3)) / (2 * pi * 10k) * 1e12
let gate_b_pf = imag(1 / v(in4)) / (2 * pi * 10k) * 1e12
echo "gate_a_pf = $&gate_a_pf"
echo "gate_b_pf = $&gate_b_pf"

* output tolerance is half an LSB at the converter input, 39 nA at cell 1 and 78 nA at cell 2
tran 2n 41u 0 20n
meas tran cell1_final find i(vout1) at=41u
meas tran cell2_final find i(vout2) at=41u
let cell1_edge = cell1_final + 39.0625n
let cell2_edge = cell2_final - 78.125n
meas tran cell1_cross when i(vout1) = $&cell1_edge cross=last
meas tran cell2_cross when i(vout2) = $&cell2_edge cross=last
let code32_settle_us = (cell1_cross - 1.001u) * 1e6
let code127_settle_us = (cell2_cross - 1.001u) * 1e6
let cell1_final_ua = -cell1_final * 1e6
let cell2_final_na = -cell2_final * 1e9
echo "code32_settle_us = $&code32_settle_us"
echo "code127_settle_us = $&code127_settle_us"
echo "cell1_final_ua = $&cell1_final_ua"
echo "cell2_final_na = $&cell2_final_na"
.endc
.end
