v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=VBNC}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=VBPC}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=VSS}
T {input} -60 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MC1 L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {four cascode units of the cells} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M1T L=10 W=100 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l5 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 430 0 1 {name=l7 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 320 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W/L 5, half the area of grade a} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M1B L=10 W=100 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l9 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 630 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {two in series, 2,000 um2} 240 645 0 0 0.2 0.2 {}
T {output, two input areas} 740 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MC2 L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 400 0 0 {name=l14 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 820 430 0 1 {name=l15 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 820 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {holds N2 at the level of N1} 740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M2T L=10 W=100 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l17 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l18 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l19 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as the input stack} 1040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M2B L=10 W=100 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l21 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l22 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MC3 L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l26 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l27 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M3T L=10 W=100 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l29 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l30 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l31 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M3B L=10 W=100 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l33 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l34 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {standing current, Ib in and 2 Ib out} -60 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MB1T L=20 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l39 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {VBP density, 1 uA a stack} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MB1B L=20 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l41 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l43 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=MBC1 L=2 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l45 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l47 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {four leg cascode fingers} 240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MB2T L=20 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l51 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MB2B L=20 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l53 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l55 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=MBC2 L=2 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l57 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l58 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l59 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MB3T L=20 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l63 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MB3B L=20 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l65 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l67 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1000 0 0 {name=MBC3 L=2 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l69 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l70 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l71 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {cell 3 carries the same standing current as cells 1 and 2 to settle
towards 39 nA within the step budget.} -60 1320 0 0 0.2 0.2 {}
