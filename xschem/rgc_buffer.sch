v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 40 0 0 {name=p0 lab=IIN}
C {devices/opin.sym} -200 80 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} -200 120 0 0 {name=p2 lab=VBN}
C {devices/iopin.sym} -200 160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 200 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=Mamp L=0.7 W=22 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W/L splits ff_hot bias and ss_cold headroom} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Msink1 L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l5 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} -20 700 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 730 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {one VBN unit, 2.5 uA} -20 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=Msink2 L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l9 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 180 700 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 730 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {one VBN unit, 2.5 uA} 180 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=Mcas L=1 W=80 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l13 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l14 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 420 430 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 400 0 1 {name=l16 sig_type=std_logic lab=IIN}
T {wide for ss_cold headroom, L=1 against hot leakage} 380 445 0 0 0.2 0.2 {}
T {well on IIN, so no body effect at ss_cold} 380 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=Mlead1 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l17 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 680 400 0 0 {name=l18 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 720 430 0 1 {name=l19 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 720 400 0 1 {name=l20 sig_type=std_logic lab=CASCODE_GATE}
T {lead cap, gate high for accumulation} 680 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=Mlead2 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l21 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 880 400 0 0 {name=l22 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 920 430 0 1 {name=l23 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 920 400 0 1 {name=l24 sig_type=std_logic lab=CASCODE_GATE}
T {lead cap, gate high for accumulation} 880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=Mlead3 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l25 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l26 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l27 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l28 sig_type=std_logic lab=CASCODE_GATE}
T {lead cap, gate high for accumulation} 1080 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=Mpole1 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l29 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 680 700 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 730 0 1 {name=l31 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 720 700 0 1 {name=l32 sig_type=std_logic lab=CASCODE_GATE}
T {pole cap, returned to VDD for ripple} 680 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=Mpole2 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l33 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 880 700 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 730 0 1 {name=l35 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 920 700 0 1 {name=l36 sig_type=std_logic lab=CASCODE_GATE}
T {pole cap, returned to VDD for ripple} 880 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=Mpole3 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l37 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l39 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l40 sig_type=std_logic lab=CASCODE_GATE}
T {pole cap, returned to VDD for ripple} 1080 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=Mpole4 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l41 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l43 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l44 sig_type=std_logic lab=CASCODE_GATE}
T {pole cap, returned to VDD for ripple} 1280 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=Mpole5 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l45 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l47 sig_type=std_logic lab=CASCODE_GATE}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l48 sig_type=std_logic lab=CASCODE_GATE}
T {pole cap, returned to VDD for ripple} 1480 745 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 400 0 0 {name=Cwire_iin m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l49 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {wire estimate, route from the pad} 1780 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 400 0 0 {name=Cwire_out m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {wire estimate, route to cell 1} 1980 445 0 0 0.2 0.2 {}
T {dominant pole at CASCODE_GATE above 1 uA, at IIN through the Miller gain on Mlead below} 680 820 0 0 0.2 0.2 {}
