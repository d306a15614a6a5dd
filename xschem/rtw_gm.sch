v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {Cross-coupled inverters with AC-coupled gates. Each gate sits at the mirror voltage from rtw_vbias, so the cell current follows the bias current instead of Vtn + |Vtp| against the supply.} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gpa}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {eight times the vbias reference: 0.43 mA at tt (op); Lmin for gm per current} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=gna}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {eight times the vbias reference, 0.42 mA at tt (op); twice the second cut's width, because the line loses 6.2 mS a node at 27 C and 8.0 mS at 125 C, and a kick at band 15 must reach 0.9 of full swing within 6 ns at slow and 125 C (startup bench, row osc_start)} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gpb}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {mirror of M1} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=a}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=gnb}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {mirror of M2} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1 model=cap_cmim w=11.3e-6 l=11.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=a}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=gna}
T {about 200 fF, twice the second cut's with the doubled gate, so the gate keeps about 0.88 of the line swing at 3.6 GHz} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l19 lab=a}
C {lab_pin.sym} 0 630 0 0 {name=l20 lab=gpa}
T {about 300 fF for the larger pmos gate} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C3 model=cap_cmim w=11.3e-6 l=11.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l21 lab=b}
C {lab_pin.sym} 400 430 0 0 {name=l22 lab=gnb}
T {same as C1} 450 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C4 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l23 lab=b}
C {lab_pin.sym} 400 630 0 0 {name=l24 lab=gpb}
T {same as C2} 450 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l25 lab=gna}
C {lab_pin.sym} 800 430 0 0 {name=l26 lab=vbn}
T {about 21 kohm gate bias: under 0.05 mS on the line, corner below 100 MHz} 850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l27 lab=gpa}
C {lab_pin.sym} 800 630 0 0 {name=l28 lab=vbp}
T {same as R1} 850 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l29 lab=gnb}
C {lab_pin.sym} 1200 430 0 0 {name=l30 lab=vbn}
T {same as R1} 1250 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l31 lab=gpb}
C {lab_pin.sym} 1200 630 0 0 {name=l32 lab=vbp}
T {same as R1} 1250 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=a}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=vss}
T {cross-coupling wire} 850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l35 lab=b}
C {lab_pin.sym} 800 230 0 0 {name=l36 lab=vss}
T {cross-coupling wire} 850 180 0 0 0.2 0.2 {}
