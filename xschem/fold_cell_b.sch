v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 40 0 0 {name=p0 lab=VC}
C {devices/opin.sym} -200 80 0 0 {name=p1 lab=OUT}
C {devices/opin.sym} -200 120 0 0 {name=p2 lab=VO}
C {devices/ipin.sym} -200 160 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -200 200 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -200 240 0 0 {name=p5 lab=VBNC}
C {devices/iopin.sym} -200 280 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 320 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN L=8 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {long, trips near 0.89 V at 1 uA} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 430 0 1 {name=l7 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {1 uA load, 2/5 of a VBP unit} 180 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CC W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 1 {name=l9 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 400 430 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {0.8 pF, dominant pole on VS at any output level} 380 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MSP L=1 W=60 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l11 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 580 400 0 0 {name=l12 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 620 430 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 400 0 1 {name=l14 sig_type=std_logic lab=VC}
T {deep n-well pocket on VC, L=1 keeps its leakage low at ff_hot} 580 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MSN L=0.5 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l15 sig_type=std_logic lab=OMIN}
C {devices/lab_pin.sym} 780 400 0 0 {name=l16 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 820 430 0 1 {name=l17 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 820 400 0 1 {name=l18 sig_type=std_logic lab=VC}
T {p-well on VC in the same pocket, two fingers halve the drain junction to VC} 780 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN2 L=8 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l19 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 980 400 0 0 {name=l20 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {copy of MN at 1.75 times its current, flips where the steering currents balance at ff_hot} 980 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP2 L=4 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l25 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {1.75 uA, 0.7 of a VBP unit} 1180 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNI L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l27 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l28 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {restores the bit polarity} 1380 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPI L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l32 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l33 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {twice MNI for a mid-rail threshold} 1580 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MD1T L=4 W=44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 600 0 0 {name=l38 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 220 630 0 1 {name=l39 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 220 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {two of a side, 700 um2 a side; two L=4 in series, a quarter of the L=8 output conductance} 180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MD2T L=4 W=44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 630 0 1 {name=l43 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 420 600 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {matches MD1} 380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MO1T L=4 W=44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l46 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 620 630 0 1 {name=l47 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 620 600 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {output side, matches MD1} 580 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MO2T L=4 W=44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 820 630 0 1 {name=l51 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 820 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {matches MD1} 780 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MF L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 600 0 0 {name=l54 sig_type=std_logic lab=OMIN}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l55 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l56 sig_type=std_logic lab=G}
T {own p-well on G, 15 uA against 8.6 pF of mirror gates; 10 um finger for the diode's drain margin at ff_hot} 980 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MFS L=4 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l57 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {6 VBN units, no cascode because the gate line sits near 0.4 V at ss_cold} 1180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 600 0 0 {name=RZ L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l61 sig_type=std_logic lab=OMIN}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l62 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {about 5 kohm, under 1/gm of the mirror at 10 uA} 1380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=CZ1 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l65 sig_type=std_logic lab=Z}
T {two of 2 pF, with RZ for the follower loop margin at 10 uA} 1580 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CZ2 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 830 0 1 {name=l67 sig_type=std_logic lab=Z}
T {matches CZ1} -20 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MQ L=1 W=120 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l68 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 180 800 0 0 {name=l69 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 220 830 0 1 {name=l70 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 800 0 1 {name=l71 sig_type=std_logic lab=P2}
T {output cascode, low Vt for headroom under OMIN} 180 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MQR L=1 W=5.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l72 sig_type=std_logic lab=OMIN}
C {devices/lab_pin.sym} 380 800 0 0 {name=l73 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 420 830 0 1 {name=l74 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l75 sig_type=std_logic lab=OMIN}
T {carries the standing current at the density of MQ at 12 uA, puts P2 at OMIN near full scale} 380 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MKD L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l76 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l77 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 830 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {0.5 uA standing current at VBN density} 580 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MKDC L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l80 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 780 800 0 0 {name=l81 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 820 830 0 1 {name=l82 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 820 800 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {cascode at unit density} 780 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MKO L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l84 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 800 0 0 {name=l85 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {matches MKD, uncascoded because a grade c input sits near 0.3 V at ff_hot} 980 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MD1B L=4 W=44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l88 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l89 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l90 sig_type=std_logic lab=OMIN}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {in series with MD1T, drain side} 180 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MD2B L=4 W=44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l92 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l93 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l94 sig_type=std_logic lab=OMIN}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {in series with MD2T, drain side} 380 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MO1B L=4 W=44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l96 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l97 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l98 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {in series with MO1T, drain side} 580 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MO2B L=4 W=44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l100 sig_type=std_logic lab=OM}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l101 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l102 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {in series with MO2T, drain side} 780 1045 0 0 0.2 0.2 {}
