* bankstart: bias bank and its line loads from zero supply, reference present and 20 us late
.include benches/fixture.spice

.subckt bank_loads IREF VBN VBNC VBP VBPC VC VDD VSS
xbias IREF VBN VBNC VBP VBPC VDD VSS bias_bank
cpd VDD iin 1p
xbuffer iin in1 VBN VDD VSS rgc_buffer
xmirror1 in1 VC VBNC VBP VBPC VDD VSS gain_mirror_a
xmirror2 in2 VC VBNC VBP VBPC VDD VSS gain_mirror_a
xmirror3 in3 VC VBNC VBP VBPC VDD VSS gain_mirror_b
xmirror4 in4 VC VBNC VBP VBPC VDD VSS gain_mirror_b
xmirror5 in5 VC VBNC VSS gain_mirror_c
xmirror6 in6 VC VBNC VSS gain_mirror_c
xmirror7 in7 VC VBNC VSS gain_mirror_c
xmirror8 in8 VC VBNC VSS gain_mirror_c
xref1 VC VBP VBPC VDD ref_leg
xref2 VC VBP VBPC VDD ref_leg
xref3 VC VBP VBPC VDD ref_leg
xref4 VC VBP VBPC VDD ref_leg
xref5 VC VBP VBPC VDD ref_leg
xref6 VC VBP VBPC VDD ref_leg
xref7 VC VBP VBPC VDD ref_leg
xref8 VC VBP VBPC VDD ref_leg
.ends

* copy on a steady supply, whose operating point every line is compared with
vsteady steady 0 {vdd}
vcsteady vcs 0 {0.89 * vdd / 1.8}
xrefsource refs 0 reference_source
xsteady refs sbn sbnc sbp sbpc vcs steady 0 bank_loads

* supply ramped from zero in 1 us, comparison nodes held at their share of it
vramp ramp 0 pwl(0 0 1u {vdd})
evc vcr 0 ramp 0 {0.89 / 1.8}

* reference present from the start
iearly 0 refe pwl(0 0 10n 10u)
rearly refe 0 100meg
cearly refe 0 1p
xearly refe ebn ebnc ebp ebpc vcr ramp 0 bank_loads

* reference arriving 20 us late
ilate 0 refl pwl(0 0 20u 0 20.01u 10u)
rlate refl 0 100meg
clate refl 0 1p
xlate refl lbn lbnc lbp lbpc vcr ramp 0 bank_loads

.control
op
let value = v(sbn)
set steady_bn = $&value
let value = v(sbnc)
set steady_bnc = $&value
let value = v(sbp)
set steady_bp = $&value
let value = v(sbpc)
set steady_bpc = $&value
tran 20n 120u 0 50n uic

* a line has settled once it stays within 5 mV of the steady copy
foreach case e l
  let off = 0 * time
  let off = off + (abs(v({$case}bn) - $steady_bn) gt 0.005)
  let off = off + (abs(v({$case}bnc) - $steady_bnc) gt 0.005)
  let off = off + (abs(v({$case}bp) - $steady_bp) gt 0.005)
  let off = off + (abs(v({$case}bpc) - $steady_bpc) gt 0.005)
  let last = length(time) - 1
  let index = last
  while index > 0
    if off[index] > 0
      break
    end
    let index = index - 1
  end
  let settle_us = time[index] * 1e6
  let lines_off = off[last]
  let vbp_error_mv = (v({$case}bp)[last] - $steady_bp) * 1e3
  let vbpc_error_mv = (v({$case}bpc)[last] - $steady_bpc) * 1e3
  let vbn_error_mv = (v({$case}bn)[last] - $steady_bn) * 1e3
  let vbnc_error_mv = (v({$case}bnc)[last] - $steady_bnc) * 1e3
  echo "{$case}_settle_us = $&settle_us"
  echo "{$case}_lines_off = $&lines_off"
  echo "{$case}_vbp_error_mv = $&vbp_error_mv"
  echo "{$case}_vbpc_error_mv = $&vbpc_error_mv"
  echo "{$case}_vbn_error_mv = $&vbn_error_mv"
  echo "{$case}_vbnc_error_mv = $&vbnc_error_mv"
end
echo "vbn = $steady_bn"
echo "vbnc = $steady_bnc"
echo "vbp = $steady_bp"
echo "vbpc = $steady_bpc"
.endc
.end
