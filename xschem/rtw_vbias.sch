v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=vbias}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {Oscillator bias. Varactor gates sit at mid window plus the threshold of a varactor-type nmos with the same body bias. The gain cells mirror a resistor-fed reference pair, 1 to 8. This bias serves the low varactor section; the high section takes its gates from vhigh in rtw_plate.} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
T {divider top, about 24 kohm} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=vss}
T {divider bottom, sets mid near VDD/2 with the diode current} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R3 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vbias}
T {feeds the diode a few uA, near its threshold} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M1 l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l7 lab=vbias}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vbias}
C {lab_pin.sym} 320 230 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 320 200 0 0 {name=l10 lab=vss}
T {varactor length, so vbias - mid tracks the varactor threshold} 350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=vbias}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
T {1.4 pF: filters the divider noise below the loop bandwidth edge} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 600 230 0 0 {name=l14 lab=vss}
T {decouples the divider tap} 650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4 w=0.5e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l16 lab=vbn}
T {about 11 kohm from vdd: 53 uA at tt (op), set by the supply less one Vgs} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 280 400 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 320 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l20 lab=vss}
T {an eighth of a gain cell nmos, same length} 350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R5 w=0.5e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 0 630 0 0 {name=l22 lab=vss}
T {about 11 kohm to vss: 53 uA at tt} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 280 600 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 320 570 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l26 lab=vdd}
T {an eighth of a gain cell pmos, same length} 350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 600 430 0 0 {name=l28 lab=vss}
T {0.6 pF: holds vbn against the common-mode ripple of the sixteen gate resistors} 650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 600 630 0 0 {name=l30 lab=vdd}
T {same for vbp, to vdd} 650 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C5 model=cparasitic C=791f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=lw1 lab=vbias}
C {lab_pin.sym} 1000 30 0 0 {name=lw2 lab=vss}
T {distribution round the ring to the eight low varactor cells, 9.2 mm of Metal5 at about 0.086 fF/um} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C6 model=cparasitic C=791f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=lw3 lab=vbn}
C {lab_pin.sym} 1000 230 0 0 {name=lw4 lab=vss}
T {same route to the eight gain cells} 1050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=C7 model=cparasitic C=791f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=lw5 lab=vbp}
C {lab_pin.sym} 1000 430 0 0 {name=lw6 lab=vss}
T {same route to the eight gain cells} 1050 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=lw7 lab=mid}
C {lab_pin.sym} 1000 630 0 0 {name=lw8 lab=vss}
T {divider tap} 1050 580 0 0 0.2 0.2 {}
