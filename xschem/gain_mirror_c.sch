v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=VBNC}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=VSS}
T {input} -60 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MC1 L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {four cascode units of the cells} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M1 L=8 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l5 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 430 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W/L 5, weight 1/16 or less} 240 445 0 0 0.2 0.2 {}
T {output, two input areas} 740 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MC2 L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 400 0 0 {name=l10 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 820 430 0 1 {name=l11 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 820 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {holds N2 at the level of N1} 740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M2 L=8 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l13 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l14 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as the input device} 1040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MC3 L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l18 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l19 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M3 L=8 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l21 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l22 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
