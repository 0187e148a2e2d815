* inufold converter chain
.subckt inufold IIN IREF D7 D6 D5 D4 D3 D2 D1 D0 VDD VSS
xbias IREF VBN VBNC VBP VBPC VDD VSS bias_bank
xbuffer IIN IN1 VBN VDD VSS rgc_buffer

* cell 1
xmirror1 IN1 VC1 VBNC VBP VBPC VDD VSS gain_mirror_a
xref1 VC1 VBP VBPC VDD ref_leg
xcell1 VC1 IN2 VO1 VBP VBN VBNC VDD VSS fold_cell_a
xbit1 VO1 D7 VDD VSS restorer

* cell 2
xmirror2 IN2 VC2 VBNC VBP VBPC VDD VSS gain_mirror_a
xref2 VC2 VBP VBPC VDD ref_leg
xcell2 VC2 IN3 VO2 VBP VBN VBNC VDD VSS fold_cell_b
xbit2 VO2 D6 VDD VSS restorer

* cell 3
xmirror3 IN3 VC3 VBNC VBP VBPC VDD VSS gain_mirror_b
xref3 VC3 VBP VBPC VDD ref_leg
xcell3 VC3 IN4 VO3 VBP VBN VBNC VDD VSS fold_cell_b
xbit3 VO3 D5 VDD VSS restorer

* cell 4
xmirror4 IN4 VC4 VBNC VBP VBPC VDD VSS gain_mirror_b
xref4 VC4 VBP VBPC VDD ref_leg
xcell4 VC4 IN5 VO4 VBP VBN VBNC VDD VSS fold_cell_b
xbit4 VO4 D4 VDD VSS restorer

* cell 5
xmirror5 IN5 VC5 VBNC VSS gain_mirror_c
xref5 VC5 VBP VBPC VDD ref_leg
xcell5 VC5 IN6 VO5 VBP VBN VBNC VDD VSS fold_cell_b
xbit5 VO5 D3 VDD VSS restorer

* cell 6
xmirror6 IN6 VC6 VBNC VSS gain_mirror_c
xref6 VC6 VBP VBPC VDD ref_leg
xcell6 VC6 IN7 VO6 VBP VBN VBNC VDD VSS fold_cell_b
xbit6 VO6 D2 VDD VSS restorer

* cell 7
xmirror7 IN7 VC7 VBNC VSS gain_mirror_c
xref7 VC7 VBP VBPC VDD ref_leg
xcell7 VC7 IN8 VO7 VBP VBN VBNC VDD VSS fold_cell_b
xbit7 VO7 D1 VDD VSS restorer

* cell 8
xmirror8 IN8 VC8 VBNC VSS gain_mirror_c
xref8 VC8 VBP VBPC VDD ref_leg
xcell8 VC8 IN9 VO8 VBP VBN VBNC VDD VSS fold_cell_b
xbit8 VO8 D0 VDD VSS restorer

* dummy input after cell 8, the input device of a grade c mirror
xdummy IN9 IN9 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
.ends
