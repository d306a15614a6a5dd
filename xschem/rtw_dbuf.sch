v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {divider tap buffer: four inverters with fan-out under 2 each, and a load inverter on the input; out follows in} -400 -480 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=mid1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first stage as drawn before the tap buffers grew, so the clock's delay, duty cycle and edges into the CML stage stay as they were} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=mid1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {as the tap buffer} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=mid2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=mid1}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {taper under 2, and 3:1 so that the edges leave the first stage's threshold centred at slow} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=mid2}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=mid1}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {pull-down of the same stage} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=mid3}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=mid2}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {taper of 2, 3:1} 850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l21 lab=mid3}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=mid2}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=vss}
T {pull-down of the same stage} 850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=mid3}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
T {drives, to 3.8 GHz at slow where the chain counts every word right (trial decks), the CML cell's clock pair and modulus latches (about 12 um of gate a pin) and the 15 fF wire; sized first for the 24 um clock inverter that the cell had} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M8 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=mid3}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {pull-down of the same stage} 1250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l33 lab=mid1}
C {lab_pin.sym} 1600 430 0 0 {name=l34 lab=vss}
T {wire between stages} 1650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l35 lab=mid2}
C {lab_pin.sym} 2000 430 0 0 {name=l36 lab=vss}
T {wire between stages} 2050 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l37 lab=mid3}
C {lab_pin.sym} 2400 430 0 0 {name=l38 lab=vss}
T {wire between stages} 2450 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 400 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l39 lab=out}
C {lab_pin.sym} 2800 430 0 0 {name=l40 lab=vss}
T {output wire inside the cell} 2850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=load1}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=in}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vdd}
T {load inverter: with M1 it makes up the tap buffer's 6 um of input pull-up, so node 1 carries the same load as every other node} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M10 l=0.13u w=7.8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=load1}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=in}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=vss}
T {with M2 it makes up the tap buffer's 9 um of input pull-down} 50 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M11 l=0.13u w=7.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=load1}
C {lab_pin.sym} 420 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=vdd}
T {gate load of the load inverter, the tap buffer's output pull-up gates scaled by its share of the input stage} 450 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M12 l=0.13u w=3.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l54 lab=load1}
C {lab_pin.sym} 420 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l56 lab=vss}
T {as above, for the pull-down gates} 450 780 0 0 0.2 0.2 {}
