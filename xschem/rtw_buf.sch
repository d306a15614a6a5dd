v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input stage pull-up, half of 6 um; the line sees this load at every node} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {second half, drawn apart so that its offset is its own} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=mid}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {input stage pull-down, half of 9 um; wider than the pull-up so that its threshold offset, which sets the rising edge at slow, stays small} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=mid}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {second half, drawn apart so that its offset is its own} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
T {output pull-up, one fifth of 10 um into 30 fF; its length offset sets the rising edge, so the stage is five devices drawn apart, each with its own offset} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l21 lab=out}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 420 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
T {one fifth of the pull-up} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l25 lab=out}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=mid}
C {lab_pin.sym} 420 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vdd}
T {one fifth of the pull-up} 450 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l29 lab=out}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=mid}
C {lab_pin.sym} 420 570 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l32 lab=vdd}
T {one fifth of the pull-up} 450 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l33 lab=out}
C {lab_pin.sym} 380 800 0 0 {name=l34 lab=mid}
C {lab_pin.sym} 420 770 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l36 lab=vdd}
T {one fifth of the pull-up} 450 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=mid}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=vss}
T {output pull-down, one fifth of 5 um, split as the pull-up} 850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=out}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=mid}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vss}
T {one fifth of the pull-down} 850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l45 lab=out}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=mid}
C {lab_pin.sym} 820 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l48 lab=vss}
T {one fifth of the pull-down} 850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=out}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=mid}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vss}
T {one fifth of the pull-down} 850 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l53 lab=out}
C {lab_pin.sym} 780 800 0 0 {name=l54 lab=mid}
C {lab_pin.sym} 820 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l56 lab=vss}
T {one fifth of the pull-down} 850 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l57 lab=mid}
C {lab_pin.sym} 1200 30 0 0 {name=l58 lab=vss}
T {wire between the stages} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l59 lab=out}
C {lab_pin.sym} 1200 230 0 0 {name=l60 lab=vss}
T {output wire to the tap} 1250 180 0 0 0.2 0.2 {}
