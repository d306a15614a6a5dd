v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ga}
T {about 0.45 pF, five times the section's varactor at its largest, so the gate sees most of the line swing} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=b}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=gb}
T {same as C1} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=ga}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vbias}
T {about 41 kohm gate bias: at 10 kohm its 0.1 mS held the branch Q to 8.2 at VCTRL 0.9 V, at 41 kohm the least branch Q over the window meets row varactor_q (varactor bench, design failures 9.7)} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R2 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l7 lab=gb}
C {lab_pin.sym} 300 230 0 0 {name=l8 lab=vbias}
T {same as R1} 350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.3u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {inversion-mode varactor, one of two sections at each node. rtw_osc places this cell with its gates at vbias and again at vhigh, near the supply, which moves the second C-V step into the upper half of the window and flattens KVCO. Six instances of 4 um with two fingers: the kit adds its 40 ohm gate resistance (rfmode=1) once an instance, so six in parallel keep the branch Q high (varactor bench)} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2 l=0.3u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=gb}
C {lab_pin.sym} 620 230 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}
T {same as M1} 650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=lw1 lab=a}
C {lab_pin.sym} 1100 30 0 0 {name=lw2 lab=vss}
T {tap from line a to the coupling cap} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=lw3 lab=b}
C {lab_pin.sym} 1100 230 0 0 {name=lw4 lab=vss}
T {same as C3} 1150 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 400 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=lw5 lab=ga}
C {lab_pin.sym} 1100 430 0 0 {name=lw6 lab=vss}
T {gate wire} 1150 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=lw7 lab=gb}
C {lab_pin.sym} 1100 630 0 0 {name=lw8 lab=vss}
T {gate wire} 1150 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 800 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=lw9 lab=vctrl}
C {lab_pin.sym} 1100 830 0 0 {name=lw10 lab=vss}
T {this cell's share of the control wire} 1150 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1000 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=lw11 lab=vbias}
C {lab_pin.sym} 1100 1030 0 0 {name=lw12 lab=vss}
T {bias tap} 1150 980 0 0 0.2 0.2 {}
