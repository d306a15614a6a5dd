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
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=firstt}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {first gain stage tail, 12 units} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=firstn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=firstt}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {first pair, small: the only load that the stage sees} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=firstp}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=firstt}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {first pair} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=1.0e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=firstn}
T {load, 8 squares: about 2.3 kOhm at slow} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=1.0e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=firstp}
T {load} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 l=0.3u w=2.0u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=secondt}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {second gain stage tail, 12 units} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M6 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l25 lab=firstn}
C {lab_pin.sym} 420 230 0 0 {name=l26 lab=secondp}
C {lab_pin.sym} 420 290 0 0 {name=l27 lab=secondt}
C {lab_pin.sym} 420 260 0 0 {name=l28 lab=vss}
T {second pair: with the first, a runt of 85 mV after a divide by 3 still steers the tail} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M7 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 260 0 0 {name=l29 lab=firstp}
C {lab_pin.sym} 820 230 0 0 {name=l30 lab=secondn}
C {lab_pin.sym} 820 290 0 0 {name=l31 lab=secondt}
C {lab_pin.sym} 820 260 0 0 {name=l32 lab=vss}
T {second pair} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R3 w=1.0e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1200 290 0 0 {name=l34 lab=secondp}
T {load, as the first} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R4 w=1.0e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1600 290 0 0 {name=l36 lab=secondn}
T {load} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=M8 l=0.3u w=2.0u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 260 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 2020 230 0 0 {name=l38 lab=t}
C {lab_pin.sym} 2020 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2020 260 0 0 {name=l40 lab=vss}
T {tail, 16 units} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M9 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l41 lab=secondn}
C {lab_pin.sym} 20 490 0 0 {name=l42 lab=a}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=t}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
T {pair, wide: steers fully though its tail has little headroom at slow} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=M10 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=l45 lab=secondp}
C {lab_pin.sym} 420 490 0 0 {name=l46 lab=b}
C {lab_pin.sym} 420 550 0 0 {name=l47 lab=t}
C {lab_pin.sym} 420 520 0 0 {name=l48 lab=vss}
T {pair} 440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=M11 l=0.13u w=6.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 520 0 0 {name=l49 lab=a}
C {lab_pin.sym} 820 550 0 0 {name=l50 lab=a}
C {lab_pin.sym} 820 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 520 0 0 {name=l52 lab=vdd}
T {diode, wide: the pair keeps its drain above its source at slow} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M12 l=0.13u w=6.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l53 lab=b}
C {lab_pin.sym} 1220 550 0 0 {name=l54 lab=b}
C {lab_pin.sym} 1220 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 520 0 0 {name=l56 lab=vdd}
T {diode} 1240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M13 l=0.13u w=12.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 520 0 0 {name=l57 lab=a}
C {lab_pin.sym} 1620 550 0 0 {name=l58 lab=x}
C {lab_pin.sym} 1620 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 520 0 0 {name=l60 lab=vdd}
T {mirror 1:2 into the output: twice the tail to slew it} 1640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=M14 l=0.13u w=6.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 520 0 0 {name=l61 lab=b}
C {lab_pin.sym} 2020 550 0 0 {name=l62 lab=z}
C {lab_pin.sym} 2020 490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 520 0 0 {name=l64 lab=vdd}
T {mirror 1:1 to the n mirror} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M15 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l65 lab=z}
C {lab_pin.sym} 20 750 0 0 {name=l66 lab=z}
C {lab_pin.sym} 20 810 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l68 lab=vss}
T {n diode} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=M16 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 780 0 0 {name=l69 lab=z}
C {lab_pin.sym} 420 750 0 0 {name=l70 lab=x}
C {lab_pin.sym} 420 810 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 780 0 0 {name=l72 lab=vss}
T {n mirror 1:2: pulls the output down} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 780 0 0 {name=l73 lab=x}
C {lab_pin.sym} 820 750 0 0 {name=l74 lab=xb}
C {lab_pin.sym} 820 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 780 0 0 {name=l76 lab=vss}
T {squares up the mirror output; passes a 180 ps pulse at slow} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=M18 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 780 0 0 {name=l77 lab=x}
C {lab_pin.sym} 1220 810 0 0 {name=l78 lab=xb}
C {lab_pin.sym} 1220 750 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 780 0 0 {name=l80 lab=vdd}
T {squares up the mirror output} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M19 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 780 0 0 {name=l81 lab=xb}
C {lab_pin.sym} 1620 750 0 0 {name=l82 lab=x2}
C {lab_pin.sym} 1620 810 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l84 lab=vss}
T {taper to the output stage} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=M20 l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 780 0 0 {name=l85 lab=xb}
C {lab_pin.sym} 2020 810 0 0 {name=l86 lab=x2}
C {lab_pin.sym} 2020 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l88 lab=vdd}
T {taper to the output stage} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M21 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l89 lab=x2}
C {lab_pin.sym} 20 1010 0 0 {name=l90 lab=out}
C {lab_pin.sym} 20 1070 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l92 lab=vss}
T {drives the clock of one div23 cell and its wire, 40 fF} 40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M22 l=0.13u w=12.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1040 0 0 {name=l93 lab=x2}
C {lab_pin.sym} 420 1070 0 0 {name=l94 lab=out}
C {lab_pin.sym} 420 1010 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 420 1040 0 0 {name=l96 lab=vdd}
T {drives one div23 clock, 40 fF} 440 1090 0 0 0.2 0.2 {}
T {wire loads} 0 1410 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1490 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1460 0 0 {name=lw0a lab=ibias}
C {lab_pin.sym} 0 1520 0 0 {name=lw0b lab=vss}
T {wire to a pin} -60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1490 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1460 0 0 {name=lw1a lab=inn}
C {lab_pin.sym} 500 1520 0 0 {name=lw1b lab=vss}
T {wire to a pin} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1490 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1460 0 0 {name=lw2a lab=inp}
C {lab_pin.sym} 1000 1520 0 0 {name=lw2b lab=vss}
T {wire to a pin} 940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1490 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1460 0 0 {name=lw3a lab=out}
C {lab_pin.sym} 1500 1520 0 0 {name=lw3b lab=vss}
T {wire to a pin} 1440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1490 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1460 0 0 {name=lw4a lab=firstn}
C {lab_pin.sym} 2000 1520 0 0 {name=lw4b lab=vss}
T {local wire} 1940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1490 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 1460 0 0 {name=lw5a lab=firstp}
C {lab_pin.sym} 2500 1520 0 0 {name=lw5b lab=vss}
T {local wire} 2440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1490 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1460 0 0 {name=lw6a lab=firstt}
C {lab_pin.sym} 3000 1520 0 0 {name=lw6b lab=vss}
T {local wire} 2940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=lw7a lab=secondn}
C {lab_pin.sym} 0 1780 0 0 {name=lw7b lab=vss}
T {local wire} -60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1750 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1720 0 0 {name=lw8a lab=secondp}
C {lab_pin.sym} 500 1780 0 0 {name=lw8b lab=vss}
T {local wire} 440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1750 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1720 0 0 {name=lw9a lab=secondt}
C {lab_pin.sym} 1000 1780 0 0 {name=lw9b lab=vss}
T {local wire} 940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1750 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1720 0 0 {name=lw10a lab=a}
C {lab_pin.sym} 1500 1780 0 0 {name=lw10b lab=vss}
T {local wire} 1440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1750 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1720 0 0 {name=lw11a lab=b}
C {lab_pin.sym} 2000 1780 0 0 {name=lw11b lab=vss}
T {local wire} 1940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1750 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 1720 0 0 {name=lw12a lab=t}
C {lab_pin.sym} 2500 1780 0 0 {name=lw12b lab=vss}
T {local wire} 2440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1750 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1720 0 0 {name=lw13a lab=x}
C {lab_pin.sym} 3000 1780 0 0 {name=lw13b lab=vss}
T {local wire} 2940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2010 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1980 0 0 {name=lw14a lab=xb}
C {lab_pin.sym} 0 2040 0 0 {name=lw14b lab=vss}
T {local wire} -60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2010 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1980 0 0 {name=lw15a lab=z}
C {lab_pin.sym} 500 2040 0 0 {name=lw15b lab=vss}
T {local wire} 440 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2010 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1980 0 0 {name=lw16a lab=x2}
C {lab_pin.sym} 1000 2040 0 0 {name=lw16b lab=vss}
T {local wire} 940 2060 0 0 0.2 0.2 {}
