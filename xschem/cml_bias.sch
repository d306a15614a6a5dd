v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ibias0}
C {opin.sym} -400 40 0 0 {name=p2 lab=ibias1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1.0e-6 l=40.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {8 loads long: I = Vgs / R, so the swing is Vgs x 14 / 8} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.5u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=b}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
T {Vgs reference near threshold, same at slow and fast} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=0.5u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l7 lab=b}
C {lab_pin.sym} 820 -30 0 0 {name=l8 lab=c}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
T {drives R, wide for headroom} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=c}
C {lab_pin.sym} 1220 30 0 0 {name=l12 lab=c}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
T {mirror diode, long for matching} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=c}
C {lab_pin.sym} 1620 30 0 0 {name=l16 lab=b}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
T {feeds the reference device} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=c}
C {lab_pin.sym} 2020 30 0 0 {name=l20 lab=ibias0}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vdd}
T {output to the 2/3 cell} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=c}
C {lab_pin.sym} 20 290 0 0 {name=l24 lab=ibias1}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=vdd}
T {output to the shifter} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 260 0 0 {name=R2 w=0.5e-6 l=200.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 400 290 0 0 {name=l28 lab=b}
T {start-up, a few uA} 440 310 0 0 0.2 0.2 {}
T {wire loads} 0 630 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 710 0 0 {name=CW0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 680 0 0 {name=lw0a lab=ibias0}
C {lab_pin.sym} 0 740 0 0 {name=lw0b lab=vss}
T {wire across the cell} -60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 710 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 680 0 0 {name=lw1a lab=ibias1}
C {lab_pin.sym} 500 740 0 0 {name=lw1b lab=vss}
T {wire across the cell} 440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 710 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 680 0 0 {name=lw2a lab=a}
C {lab_pin.sym} 1000 740 0 0 {name=lw2b lab=vss}
T {local wire} 940 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 710 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 680 0 0 {name=lw3a lab=b}
C {lab_pin.sym} 1500 740 0 0 {name=lw3b lab=vss}
T {local wire} 1440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 710 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 680 0 0 {name=lw4a lab=c}
C {lab_pin.sym} 2000 740 0 0 {name=lw4b lab=vss}
T {local wire} 1940 760 0 0 0.2 0.2 {}
