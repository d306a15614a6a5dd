v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=hold}
C {opin.sym} -400 120 0 0 {name=p4 lab=up}
C {opin.sym} -400 160 0 0 {name=p5 lab=dn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {phase detector flip-flops} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=reset_d}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=up}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=up_b}
T {kit flip-flop, D tied high} -60 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 0 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 -20 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 410 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 410 20 0 0 {name=l8 lab=reset_d}
C {lab_pin.sym} 590 -20 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 590 0 0 0 {name=l10 lab=dn_b}
T {same cell as xup so both paths match} 440 50 0 0 0.2 0.2 {}
T {reset} 0 240 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 0 300 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 260 0 0 {name=l11 lab=up}
C {lab_pin.sym} -80 300 0 0 {name=l12 lab=dn}
C {lab_pin.sym} -80 340 0 0 {name=l13 lab=hold}
C {lab_pin.sym} 80 300 0 0 {name=l14 lab=reset_b}
T {one gate from up and dn to reset} -60 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 440 0 0 {name=xdelay VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 440 0 0 {name=l21 lab=reset_b}
C {lab_pin.sym} 40 440 0 0 {name=l22 lab=reset_d}
T {reset delay: holds reset after the first output clears, so the later flip-flop clears fully at slow} -60 470 0 0 0.2 0.2 {}
T {wire loads} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l15 lab=up}
C {lab_pin.sym} 0 630 0 0 {name=l16 lab=vss}
T {up wire to the pump} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 500 630 0 0 {name=l18 lab=vss}
T {dn wire to the pump} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l19 lab=reset_b}
C {lab_pin.sym} 1000 630 0 0 {name=l20 lab=vss}
T {gate to delay wire} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l23 lab=reset_d}
C {lab_pin.sym} 1500 630 0 0 {name=l24 lab=vss}
T {reset wire to both flip-flops} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 2000 630 0 0 {name=l26 lab=vss}
T {REF wire inside the cell} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 600 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l27 lab=fb}
C {lab_pin.sym} 2500 630 0 0 {name=l28 lab=vss}
T {FB wire inside the cell} 2440 650 0 0 0.2 0.2 {}
