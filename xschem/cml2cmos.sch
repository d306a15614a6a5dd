v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference unit} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.3u w=2.0u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=t}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {tail, 12 units: edges for 2.15 GHz at slow} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=a}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=t}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {input pair, full switching on 0.3 V; inputs crossed because the output takes one more inversion} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=t}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {input pair} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=a}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {diode, pole well above 4 GHz} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=b}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=b}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {diode} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M7 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=a}
C {lab_pin.sym} 20 290 0 0 {name=l26 lab=x}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {mirror 1:1 into the output} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M8 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l29 lab=b}
C {lab_pin.sym} 420 290 0 0 {name=l30 lab=z}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 260 0 0 {name=l32 lab=vdd}
T {mirror 1:1 to the n mirror} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 260 0 0 {name=l33 lab=z}
C {lab_pin.sym} 820 230 0 0 {name=l34 lab=z}
C {lab_pin.sym} 820 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 260 0 0 {name=l36 lab=vss}
T {n diode, balances rise and fall at slow} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 260 0 0 {name=l37 lab=z}
C {lab_pin.sym} 1220 230 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1220 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l40 lab=vss}
T {n mirror: pulls the output down} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 260 0 0 {name=l41 lab=x}
C {lab_pin.sym} 1620 230 0 0 {name=l42 lab=xb}
C {lab_pin.sym} 1620 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l44 lab=vss}
T {squares up the mirror output; small, so the slow mirror node drives little} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 260 0 0 {name=l45 lab=x}
C {lab_pin.sym} 2020 290 0 0 {name=l46 lab=xb}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l48 lab=vdd}
T {squares up the mirror output} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=xb}
C {lab_pin.sym} 20 490 0 0 {name=l50 lab=x2}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {taper to the output stage: a half-period pulse passes at 4 GHz at slow} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M14 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=l53 lab=xb}
C {lab_pin.sym} 420 550 0 0 {name=l54 lab=x2}
C {lab_pin.sym} 420 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 520 0 0 {name=l56 lab=vdd}
T {taper to the output stage} 440 570 0 0 0.2 0.2 {}
T {wire loads} 0 890 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 970 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 940 0 0 {name=lw0a lab=ibias}
C {lab_pin.sym} 0 1000 0 0 {name=lw0b lab=vss}
T {wire to a pin} -60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 970 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 940 0 0 {name=lw1a lab=inn}
C {lab_pin.sym} 500 1000 0 0 {name=lw1b lab=vss}
T {wire to a pin} 440 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 970 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 940 0 0 {name=lw2a lab=inp}
C {lab_pin.sym} 1000 1000 0 0 {name=lw2b lab=vss}
T {wire to a pin} 940 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 970 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 940 0 0 {name=lw3a lab=out}
C {lab_pin.sym} 1500 1000 0 0 {name=lw3b lab=vss}
T {wire to a pin} 1440 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 970 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 940 0 0 {name=lw4a lab=a}
C {lab_pin.sym} 2000 1000 0 0 {name=lw4b lab=vss}
T {local wire} 1940 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 970 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 940 0 0 {name=lw5a lab=b}
C {lab_pin.sym} 2500 1000 0 0 {name=lw5b lab=vss}
T {local wire} 2440 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 970 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 940 0 0 {name=lw6a lab=t}
C {lab_pin.sym} 3000 1000 0 0 {name=lw6b lab=vss}
T {local wire} 2940 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 970 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 940 0 0 {name=lw7a lab=x}
C {lab_pin.sym} 3500 1000 0 0 {name=lw7b lab=vss}
T {local wire} 3440 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1230 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1200 0 0 {name=lw8a lab=xb}
C {lab_pin.sym} 0 1260 0 0 {name=lw8b lab=vss}
T {local wire} -60 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1230 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=lw9a lab=z}
C {lab_pin.sym} 500 1260 0 0 {name=lw9b lab=vss}
T {local wire} 440 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M15 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 520 0 0 {name=l201 lab=x2}
C {lab_pin.sym} 820 490 0 0 {name=l202 lab=out}
C {lab_pin.sym} 820 550 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l204 lab=vss}
T {drives one 2/3 cell clock, 25 fF} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M16 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l205 lab=x2}
C {lab_pin.sym} 1220 550 0 0 {name=l206 lab=out}
C {lab_pin.sym} 1220 490 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1220 520 0 0 {name=l208 lab=vdd}
T {drives one 2/3 cell clock, 25 fF} 1240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1230 0 0 {name=CX2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1200 0 0 {name=lw10a lab=x2}
C {lab_pin.sym} 1000 1260 0 0 {name=lw10b lab=vss}
T {local wire} 940 1280 0 0 0.2 0.2 {}
