* match: copy errors of the 2x mirrors, reference legs and bias bank
.include benches/fixture.spice

vsupply vdd 0 {vdd}
xreference iref 0 reference_source
xbias iref vbn vbnc vbp vbpc vdd 0 bias_bank

* reference legs of cells 1 to 5
xref1 vc1 vbp vbpc vdd ref_leg
xref2 vc2 vbp vbpc vdd ref_leg
xref3 vc3 vbp vbpc vdd ref_leg
xref4 vc4 vbp vbpc vdd ref_leg
xref5 vc5 vbp vbpc vdd ref_leg
vleg1 vc1 0 0.89
vleg2 vc2 0 0.89
vleg3 vc3 0 0.89
vleg4 vc4 0 0.89
vleg5 vc5 0 0.89

* one unit of each gate line, as the other blocks draw them
xunitn nunit vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunitnc dunitn vbnc nunit 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vunitn dunitn 0 0.89
xunitp dunitp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vunitp dunitp 0 0.89

* 2x mirrors of cells 1 to 5, output held at the comparator trip point
xmirror1 in1 out1 vbnc vbp vbpc vdd 0 gain_mirror_a
xmirror2 in2 out2 vbnc vbp vbpc vdd 0 gain_mirror_a
xmirror3 in3 out3 vbnc vbp vbpc vdd 0 gain_mirror_b
xmirror4 in4 out4 vbnc vbp vbpc vdd 0 gain_mirror_b
xmirror5 in5 out5 vbnc 0 gain_mirror_c
iin1 0 in1 10u
iin2 0 in2 10u
iin3 0 in3 10u
iin4 0 in4 10u
iin5 0 in5 10u
vout1 out1 0 0.89
vout2 out2 0 0.89
vout3 out3 0 0.89
vout4 out4 0 0.89
vout5 out5 0 0.89

.control
op
let leg1 = i(vleg1)
let leg2 = i(vleg2)
let leg3 = i(vleg3)
let leg4 = i(vleg4)
let leg5 = i(vleg5)
let gain1 = -i(vout1) / 20u
let gain2 = -i(vout2) / 20u
let gain3 = -i(vout3) / 20u
let gain4 = -i(vout4) / 20u
let gain5 = -i(vout5) / 20u

* gain error at full input, leg pairs, range errors and the full-scale error
let mirror_a_pct = (gain1 - 1) * 100
let mirror_b_pct = (gain3 - 1) * 100
let mirror_c_pct = (gain5 - 1) * 100
let legs_12_pct = (leg1 / leg2 - 1) * 100
let legs_23_pct = (leg2 / leg3 - 1) * 100
let legs_34_pct = (leg3 / leg4 - 1) * 100
let legs_45_pct = (leg4 / leg5 - 1) * 100
let range_1_pct = (leg1 * gain2 / leg2 - 1) * 100
let range_2_pct = (leg2 * gain3 / leg3 - 1) * 100
let range_3_pct = (leg3 * gain4 / leg4 - 1) * 100
let range_4_pct = (leg4 * gain5 / leg5 - 1) * 100
let leg1_pct = (leg1 / 10u - 1) * 100
let bank_pct = ((leg1 + leg2 + leg3 + leg4 + leg5) / 50u - 1) * 100
let full_scale_pct = (leg1 / (gain1 * 10u) - 1) * 100
echo "mirror_a_pct = $&mirror_a_pct"
echo "mirror_b_pct = $&mirror_b_pct"
echo "mirror_c_pct = $&mirror_c_pct"
echo "legs_12_pct = $&legs_12_pct"
echo "legs_23_pct = $&legs_23_pct"
echo "legs_34_pct = $&legs_34_pct"
echo "legs_45_pct = $&legs_45_pct"
echo "range_1_pct = $&range_1_pct"
echo "range_2_pct = $&range_2_pct"
echo "range_3_pct = $&range_3_pct"
echo "range_4_pct = $&range_4_pct"
echo "leg1_pct = $&leg1_pct"
echo "bank_pct = $&bank_pct"
echo "full_scale_pct = $&full_scale_pct"
let vbn_unit_ua = -i(vunitn) * 1e6
let vbp_unit_ua = i(vunitp) * 1e6
echo "vbn_unit_ua = $&vbn_unit_ua"
echo "vbp_unit_ua = $&vbp_unit_ua"

* standing-current residue with no input, 2 Ib out against twice the mirrored Ib
alter iin1 dc = 0
alter iin2 dc = 0
alter iin3 dc = 0
alter iin4 dc = 0
op
let standing_1_na = -i(vout1) * 1e9
let standing_2_na = -i(vout2) * 1e9
let standing_3_na = -i(vout3) * 1e9
let standing_4_na = -i(vout4) * 1e9
echo "standing_1_na = $&standing_1_na"
echo "standing_2_na = $&standing_2_na"
echo "standing_3_na = $&standing_3_na"
echo "standing_4_na = $&standing_4_na"
.endc
.end
