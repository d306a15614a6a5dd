v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 40 0 0 {name=p2 lab=modin}
C {ipin.sym} -400 80 0 0 {name=p3 lab=p}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {opin.sym} -400 160 0 0 {name=p5 lab=modout}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=f1_a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {stage 1 clock} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=q}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=x1}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=f1_a}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {stage 1, nand of q and mpb} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=mpb}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=f1_a}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {stage 1} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=q}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=f1_b}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {stage 1, series pair} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=mpb}
C {lab_pin.sym} 1620 -30 0 0 {name=l18 lab=f1_b}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {stage 1, series pair} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=y1}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {precharge} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=x1}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=y1}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=f1_c}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {stage 2} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M8 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 420 230 0 0 {name=l30 lab=f1_c}
C {lab_pin.sym} 420 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l32 lab=vss}
T {stage 2 clock} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M9 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 260 0 0 {name=l33 lab=y1}
C {lab_pin.sym} 820 290 0 0 {name=l34 lab=q}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 260 0 0 {name=l36 lab=vdd}
T {stage 3, 2.4 GHz at slow} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M10 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 260 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 1220 230 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1220 290 0 0 {name=l39 lab=f1_d}
C {lab_pin.sym} 1220 260 0 0 {name=l40 lab=vss}
T {stage 3 clock} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M11 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 260 0 0 {name=l41 lab=y1}
C {lab_pin.sym} 1620 230 0 0 {name=l42 lab=f1_d}
C {lab_pin.sym} 1620 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l44 lab=vss}
T {stage 3} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=M12 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 260 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 2020 290 0 0 {name=l46 lab=f2_a}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l48 lab=vdd}
T {stage 1 clock} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M13 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=modin}
C {lab_pin.sym} 20 550 0 0 {name=l50 lab=x2}
C {lab_pin.sym} 20 490 0 0 {name=l51 lab=f2_a}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
T {stage 1, nand of modin and qb} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M14 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 420 550 0 0 {name=l54 lab=x2}
C {lab_pin.sym} 420 490 0 0 {name=l55 lab=f2_a}
C {lab_pin.sym} 420 520 0 0 {name=l56 lab=vdd}
T {stage 1} 440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 520 0 0 {name=l57 lab=modin}
C {lab_pin.sym} 820 490 0 0 {name=l58 lab=x2}
C {lab_pin.sym} 820 550 0 0 {name=l59 lab=f2_b}
C {lab_pin.sym} 820 520 0 0 {name=l60 lab=vss}
T {stage 1, series pair} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M16 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 1220 490 0 0 {name=l62 lab=f2_b}
C {lab_pin.sym} 1220 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l64 lab=vss}
T {stage 1, series pair} 1240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 520 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 1620 550 0 0 {name=l66 lab=y2}
C {lab_pin.sym} 1620 490 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 520 0 0 {name=l68 lab=vdd}
T {precharge} 1640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=M18 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 520 0 0 {name=l69 lab=x2}
C {lab_pin.sym} 2020 490 0 0 {name=l70 lab=y2}
C {lab_pin.sym} 2020 550 0 0 {name=l71 lab=f2_c}
C {lab_pin.sym} 2020 520 0 0 {name=l72 lab=vss}
T {stage 2} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M19 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l73 lab=ck}
C {lab_pin.sym} 20 750 0 0 {name=l74 lab=f2_c}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vss}
T {stage 2 clock} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=M20 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 780 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 420 810 0 0 {name=l78 lab=mb}
C {lab_pin.sym} 420 750 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 420 780 0 0 {name=l80 lab=vdd}
T {stage 3} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M21 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 780 0 0 {name=l81 lab=ck}
C {lab_pin.sym} 820 750 0 0 {name=l82 lab=mb}
C {lab_pin.sym} 820 810 0 0 {name=l83 lab=f2_d}
C {lab_pin.sym} 820 780 0 0 {name=l84 lab=vss}
T {stage 3 clock} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M22 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 780 0 0 {name=l85 lab=y2}
C {lab_pin.sym} 1220 750 0 0 {name=l86 lab=f2_d}
C {lab_pin.sym} 1220 810 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l88 lab=vss}
T {stage 3} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M23 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 780 0 0 {name=l89 lab=mb}
C {lab_pin.sym} 1620 750 0 0 {name=l90 lab=modout}
C {lab_pin.sym} 1620 810 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l92 lab=vss}
T {low threshold: ignores the dip of mb at the clock edge} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=M24 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 780 0 0 {name=l93 lab=mb}
C {lab_pin.sym} 2020 810 0 0 {name=l94 lab=modout}
C {lab_pin.sym} 2020 750 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l96 lab=vdd}
T {low threshold: ignores the dip of mb at the clock edge} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M25 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l97 lab=modout}
C {lab_pin.sym} 20 1070 0 0 {name=l98 lab=mpb}
C {lab_pin.sym} 20 1010 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdd}
T {nand of modout and p} 40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M26 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1040 0 0 {name=l101 lab=p}
C {lab_pin.sym} 420 1070 0 0 {name=l102 lab=mpb}
C {lab_pin.sym} 420 1010 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 420 1040 0 0 {name=l104 lab=vdd}
T {nand of modout and p} 440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M27 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1040 0 0 {name=l105 lab=modout}
C {lab_pin.sym} 820 1010 0 0 {name=l106 lab=mpb}
C {lab_pin.sym} 820 1070 0 0 {name=l107 lab=mp_m}
C {lab_pin.sym} 820 1040 0 0 {name=l108 lab=vss}
T {nand, series pair} 840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M28 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 0 {name=l109 lab=p}
C {lab_pin.sym} 1220 1010 0 0 {name=l110 lab=mp_m}
C {lab_pin.sym} 1220 1070 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1040 0 0 {name=l112 lab=vss}
T {nand, series pair} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M29 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1040 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1620 1010 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 1620 1070 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l116 lab=vss}
T {q inverted, light load on q} 1640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=M30 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1040 0 0 {name=l117 lab=q}
C {lab_pin.sym} 2020 1070 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 2020 1010 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2020 1040 0 0 {name=l120 lab=vdd}
T {q inverted, light load on q} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M31 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 20 1270 0 0 {name=l122 lab=out}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vss}
T {drives the next clock, 25 fF} 40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=M32 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1300 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 420 1330 0 0 {name=l126 lab=out}
C {lab_pin.sym} 420 1270 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 420 1300 0 0 {name=l128 lab=vdd}
T {drives the next clock, 25 fF} 440 1350 0 0 0.2 0.2 {}
T {wire loads} 0 1670 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=CW0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=lw0a lab=ck}
C {lab_pin.sym} 0 1780 0 0 {name=lw0b lab=vss}
T {wire across the cell} -60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1750 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1720 0 0 {name=lw1a lab=modin}
C {lab_pin.sym} 500 1780 0 0 {name=lw1b lab=vss}
T {wire to a pin} 440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1750 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1720 0 0 {name=lw2a lab=modout}
C {lab_pin.sym} 1000 1780 0 0 {name=lw2b lab=vss}
T {wire to a pin} 940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1750 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1720 0 0 {name=lw3a lab=out}
C {lab_pin.sym} 1500 1780 0 0 {name=lw3b lab=vss}
T {wire to a pin} 1440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1750 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1720 0 0 {name=lw4a lab=p}
C {lab_pin.sym} 2000 1780 0 0 {name=lw4b lab=vss}
T {wire to a pin} 1940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1750 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 1720 0 0 {name=lw5a lab=f1_a}
C {lab_pin.sym} 2500 1780 0 0 {name=lw5b lab=vss}
T {local wire} 2440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1750 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1720 0 0 {name=lw6a lab=f1_b}
C {lab_pin.sym} 3000 1780 0 0 {name=lw6b lab=vss}
T {local wire} 2940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 1750 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 1720 0 0 {name=lw7a lab=f1_c}
C {lab_pin.sym} 3500 1780 0 0 {name=lw7b lab=vss}
T {local wire} 3440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2010 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1980 0 0 {name=lw8a lab=f1_d}
C {lab_pin.sym} 0 2040 0 0 {name=lw8b lab=vss}
T {local wire} -60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2010 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1980 0 0 {name=lw9a lab=f2_a}
C {lab_pin.sym} 500 2040 0 0 {name=lw9b lab=vss}
T {local wire} 440 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2010 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1980 0 0 {name=lw10a lab=f2_b}
C {lab_pin.sym} 1000 2040 0 0 {name=lw10b lab=vss}
T {local wire} 940 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2010 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1980 0 0 {name=lw11a lab=f2_c}
C {lab_pin.sym} 1500 2040 0 0 {name=lw11b lab=vss}
T {local wire} 1440 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2010 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1980 0 0 {name=lw12a lab=f2_d}
C {lab_pin.sym} 2000 2040 0 0 {name=lw12b lab=vss}
T {local wire} 1940 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 2010 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 1980 0 0 {name=lw13a lab=mb}
C {lab_pin.sym} 2500 2040 0 0 {name=lw13b lab=vss}
T {local wire} 2440 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 2010 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1980 0 0 {name=lw14a lab=mp_m}
C {lab_pin.sym} 3000 2040 0 0 {name=lw14b lab=vss}
T {local wire} 2940 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 2010 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 1980 0 0 {name=lw15a lab=mpb}
C {lab_pin.sym} 3500 2040 0 0 {name=lw15b lab=vss}
T {local wire} 3440 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2270 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2240 0 0 {name=lw16a lab=q}
C {lab_pin.sym} 0 2300 0 0 {name=lw16b lab=vss}
T {local wire} -60 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2270 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 2240 0 0 {name=lw17a lab=qb}
C {lab_pin.sym} 500 2300 0 0 {name=lw17b lab=vss}
T {local wire} 440 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2270 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 2240 0 0 {name=lw18a lab=x1}
C {lab_pin.sym} 1000 2300 0 0 {name=lw18b lab=vss}
T {local wire} 940 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2270 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2240 0 0 {name=lw19a lab=x2}
C {lab_pin.sym} 1500 2300 0 0 {name=lw19b lab=vss}
T {local wire} 1440 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2270 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 2240 0 0 {name=lw20a lab=y1}
C {lab_pin.sym} 2000 2300 0 0 {name=lw20b lab=vss}
T {local wire} 1940 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 2270 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 2240 0 0 {name=lw21a lab=y2}
C {lab_pin.sym} 2500 2300 0 0 {name=lw21b lab=vss}
T {local wire} 2440 2320 0 0 0.2 0.2 {}
