v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=modin}
C {ipin.sym} -400 120 0 0 {name=p4 lab=p}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference unit of every tail, long for matching} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=1.0e-6 l=5.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=ap}
T {load, 4 % longer: a defined start} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=1.0e-6 l=5.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=an}
T {load, 0.6 V swing with the tail at slow} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.3u w=2.0u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 1220 -30 0 0 {name=l10 lab=a_t}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {tail, 14 reference units: 400 uA at slow} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=ckgn}
C {lab_pin.sym} 1620 -30 0 0 {name=l14 lab=a_s1}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=a_t}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
T {track switch, steered by the 0.8 V clock} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=ckgp}
C {lab_pin.sym} 2020 -30 0 0 {name=l18 lab=a_s2}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=a_t}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {hold switch} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=an}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=a_s1}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {data pair, switches fully on 0.4 V at 4.3 GHz slow} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M6 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 420 230 0 0 {name=l26 lab=ap}
C {lab_pin.sym} 420 290 0 0 {name=l27 lab=a_s1}
C {lab_pin.sym} 420 260 0 0 {name=l28 lab=vss}
T {data pair} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M7 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 260 0 0 {name=l29 lab=ap}
C {lab_pin.sym} 820 230 0 0 {name=l30 lab=an}
C {lab_pin.sym} 820 290 0 0 {name=l31 lab=a_s2}
C {lab_pin.sym} 820 260 0 0 {name=l32 lab=vss}
T {regenerative pair, loop gain above 2} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M8 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 260 0 0 {name=l33 lab=an}
C {lab_pin.sym} 1220 230 0 0 {name=l34 lab=ap}
C {lab_pin.sym} 1220 290 0 0 {name=l35 lab=a_s2}
C {lab_pin.sym} 1220 260 0 0 {name=l36 lab=vss}
T {regenerative pair} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R3 w=1.0e-6 l=7.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1600 290 0 0 {name=l38 lab=outp}
T {load, 0.26 V of swing a side at slow, enough for cml2cmos at 4 GHz} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 260 0 0 {name=R4 w=1.0e-6 l=7.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2000 290 0 0 {name=l40 lab=outn}
T {load, 0.26 V of swing a side at slow, enough for cml2cmos at 4 GHz} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M9 l=0.3u w=2.0u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 20 490 0 0 {name=l42 lab=b_t}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
T {tail, 14 reference units: 400 uA at slow} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=M10 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=l45 lab=ckgp}
C {lab_pin.sym} 420 490 0 0 {name=l46 lab=b_s1}
C {lab_pin.sym} 420 550 0 0 {name=l47 lab=b_t}
C {lab_pin.sym} 420 520 0 0 {name=l48 lab=vss}
T {track switch, steered by the 0.8 V clock} 440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M11 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 520 0 0 {name=l49 lab=ckgn}
C {lab_pin.sym} 820 490 0 0 {name=l50 lab=b_s2}
C {lab_pin.sym} 820 550 0 0 {name=l51 lab=b_t}
C {lab_pin.sym} 820 520 0 0 {name=l52 lab=vss}
T {hold switch} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M12 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l53 lab=ap}
C {lab_pin.sym} 1220 490 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 1220 550 0 0 {name=l55 lab=b_s1}
C {lab_pin.sym} 1220 520 0 0 {name=l56 lab=vss}
T {data pair, switches fully on 0.4 V at 4.3 GHz slow} 1240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M13 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 520 0 0 {name=l57 lab=an}
C {lab_pin.sym} 1620 490 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1620 550 0 0 {name=l59 lab=b_s1}
C {lab_pin.sym} 1620 520 0 0 {name=l60 lab=vss}
T {data pair} 1640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=M14 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 520 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 2020 490 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 2020 550 0 0 {name=l63 lab=b_s2}
C {lab_pin.sym} 2020 520 0 0 {name=l64 lab=vss}
T {regenerative pair, loop gain above 2} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M15 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 20 750 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 20 810 0 0 {name=l67 lab=b_s2}
C {lab_pin.sym} 20 780 0 0 {name=l68 lab=vss}
T {regenerative pair} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 780 0 0 {name=R5 w=1.0e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 750 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2000 810 0 0 {name=l86 lab=ckgp}
T {clock load, 0.8 V swing: latch switches turn off} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R6 w=1.0e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 0 1070 0 0 {name=l88 lab=ckgn}
T {clock load} 40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=M20 l=0.3u w=2.0u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1040 0 0 {name=l89 lab=ibias}
C {lab_pin.sym} 420 1010 0 0 {name=l90 lab=cb_t}
C {lab_pin.sym} 420 1070 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 420 1040 0 0 {name=l92 lab=vss}
T {clock buffer tail, as a latch tail} 440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M21 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1040 0 0 {name=l93 lab=ckn}
C {lab_pin.sym} 820 1010 0 0 {name=l94 lab=ckgp}
C {lab_pin.sym} 820 1070 0 0 {name=l95 lab=cb_t}
C {lab_pin.sym} 820 1040 0 0 {name=l96 lab=vss}
T {clock pair, driven by the pins: it switches at their crossing whatever their duty} 840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M22 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 0 {name=l97 lab=ckp}
C {lab_pin.sym} 1220 1010 0 0 {name=l98 lab=cb_x}
C {lab_pin.sym} 1220 1070 0 0 {name=l99 lab=cb_t}
C {lab_pin.sym} 1220 1040 0 0 {name=l100 lab=vss}
T {clock pair} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M25 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l109 lab=modin}
C {lab_pin.sym} 20 1330 0 0 {name=l110 lab=d1b}
C {lab_pin.sym} 20 1270 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l112 lab=vdd}
T {nand of modin and p: d1b, the inverse input of latch A} 40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=M26 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1300 0 0 {name=l113 lab=p}
C {lab_pin.sym} 420 1330 0 0 {name=l114 lab=d1b}
C {lab_pin.sym} 420 1270 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 420 1300 0 0 {name=l116 lab=vdd}
T {nand of modin and p} 440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M27 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1300 0 0 {name=l117 lab=modin}
C {lab_pin.sym} 820 1270 0 0 {name=l118 lab=d1b}
C {lab_pin.sym} 820 1330 0 0 {name=l119 lab=d1_m}
C {lab_pin.sym} 820 1300 0 0 {name=l120 lab=vss}
T {nand, series pair} 840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M28 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l121 lab=p}
C {lab_pin.sym} 1220 1270 0 0 {name=l122 lab=d1_m}
C {lab_pin.sym} 1220 1330 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l124 lab=vss}
T {nand, series pair} 1240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1300 0 0 {name=l125 lab=d1b}
C {lab_pin.sym} 1620 1270 0 0 {name=l126 lab=d1}
C {lab_pin.sym} 1620 1330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l128 lab=vss}
T {and of modin and p} 1640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=M30 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1300 0 0 {name=l129 lab=d1b}
C {lab_pin.sym} 2020 1330 0 0 {name=l130 lab=d1}
C {lab_pin.sym} 2020 1270 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2020 1300 0 0 {name=l132 lab=vdd}
T {and of modin and p} 2040 1350 0 0 0.2 0.2 {}
T {hold: q1 and not q3 holds the clock buffer for one cycle} 0 4150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4300 0 0 {name=MH1 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4300 0 0 {name=l1001 lab=q1n}
C {lab_pin.sym} 20 4270 0 0 {name=l1002 lab=ckgn}
C {lab_pin.sym} 20 4330 0 0 {name=l1003 lab=cb_x}
C {lab_pin.sym} 20 4300 0 0 {name=l1004 lab=vss}
T {lets ckgn fall as usual while q1 is low} 40 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4300 0 0 {name=MH2 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4300 0 0 {name=l1005 lab=q3p}
C {lab_pin.sym} 420 4270 0 0 {name=l1006 lab=ckgn}
C {lab_pin.sym} 420 4330 0 0 {name=l1007 lab=cb_x}
C {lab_pin.sym} 420 4300 0 0 {name=l1008 lab=vss}
T {or while q3 is high} 440 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4300 0 0 {name=MH3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 4300 0 0 {name=l1009 lab=q1p}
C {lab_pin.sym} 820 4270 0 0 {name=l1010 lab=ckgp}
C {lab_pin.sym} 820 4330 0 0 {name=l1011 lab=hx}
C {lab_pin.sym} 820 4300 0 0 {name=l1012 lab=vss}
T {series pair: pulls ckgp low for the held cycle} 840 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4300 0 0 {name=MH4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 4300 0 0 {name=l1013 lab=q3n}
C {lab_pin.sym} 1220 4270 0 0 {name=l1014 lab=hx}
C {lab_pin.sym} 1220 4330 0 0 {name=l1015 lab=cb_t}
C {lab_pin.sym} 1220 4300 0 0 {name=l1016 lab=vss}
T {series pair} 1240 4350 0 0 0.2 0.2 {}
T {modulus latch A: takes d1 while ckp is high} 0 4850 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5000 0 0 {name=MA0 l=0.3u w=2.0u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5000 0 0 {name=l1019 lab=ibias}
C {lab_pin.sym} 20 4970 0 0 {name=l1020 lab=la_t}
C {lab_pin.sym} 20 5030 0 0 {name=l1021 lab=vss}
C {lab_pin.sym} 20 5000 0 0 {name=l1022 lab=vss}
T {tail, 8 reference units} 40 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5000 0 0 {name=MA1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 5000 0 0 {name=l1023 lab=ckp}
C {lab_pin.sym} 420 4970 0 0 {name=l1024 lab=la_s1}
C {lab_pin.sym} 420 5030 0 0 {name=l1025 lab=la_t}
C {lab_pin.sym} 420 5000 0 0 {name=l1026 lab=vss}
T {track while ckp is high} 440 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5000 0 0 {name=MA2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 5000 0 0 {name=l1027 lab=ckn}
C {lab_pin.sym} 820 4970 0 0 {name=l1028 lab=la_s2}
C {lab_pin.sym} 820 5030 0 0 {name=l1029 lab=la_t}
C {lab_pin.sym} 820 5000 0 0 {name=l1030 lab=vss}
T {hold} 840 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5000 0 0 {name=MA3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 5000 0 0 {name=l1031 lab=d1}
C {lab_pin.sym} 1220 4970 0 0 {name=l1032 lab=qan}
C {lab_pin.sym} 1220 5030 0 0 {name=l1033 lab=la_s1}
C {lab_pin.sym} 1220 5000 0 0 {name=l1034 lab=vss}
T {data pair} 1240 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 5000 0 0 {name=MA4 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5000 0 0 {name=l1035 lab=d1b}
C {lab_pin.sym} 1620 4970 0 0 {name=l1036 lab=qap}
C {lab_pin.sym} 1620 5030 0 0 {name=l1037 lab=la_s1}
C {lab_pin.sym} 1620 5000 0 0 {name=l1038 lab=vss}
T {data pair} 1640 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5000 0 0 {name=MA5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 5000 0 0 {name=l1039 lab=qap}
C {lab_pin.sym} 2020 4970 0 0 {name=l1040 lab=qan}
C {lab_pin.sym} 2020 5030 0 0 {name=l1041 lab=la_s2}
C {lab_pin.sym} 2020 5000 0 0 {name=l1042 lab=vss}
T {regenerative pair} 2040 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 5260 0 0 {name=MA6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 5260 0 0 {name=l1043 lab=qan}
C {lab_pin.sym} 2420 5230 0 0 {name=l1044 lab=qap}
C {lab_pin.sym} 2420 5290 0 0 {name=l1045 lab=la_s2}
C {lab_pin.sym} 2420 5260 0 0 {name=l1046 lab=vss}
T {regenerative pair} 2440 5310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5260 0 0 {name=RA1 w=1.0e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5230 0 0 {name=l1047 lab=vdd}
C {lab_pin.sym} 0 5290 0 0 {name=l1048 lab=qap}
T {load, short with 8 units: A and C keep pace with B and D} 40 5310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 5260 0 0 {name=RA2 w=1.0e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 5230 0 0 {name=l1049 lab=vdd}
C {lab_pin.sym} 400 5290 0 0 {name=l1050 lab=qan}
T {load} 440 5310 0 0 0.2 0.2 {}
T {latch B: q1 changes only while ckp is low; 8 units on a short load put q1 70 ps after ckp falls at 4.4 GHz at slow, inside the half cycle} 0 5550 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5700 0 0 {name=MB0 l=0.3u w=2.0u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5700 0 0 {name=l1061 lab=ibias}
C {lab_pin.sym} 20 5670 0 0 {name=l1062 lab=lb_t}
C {lab_pin.sym} 20 5730 0 0 {name=l1063 lab=vss}
C {lab_pin.sym} 20 5700 0 0 {name=l1064 lab=vss}
T {tail, 8 reference units} 40 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5700 0 0 {name=MB1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 5700 0 0 {name=l1065 lab=ckn}
C {lab_pin.sym} 420 5670 0 0 {name=l1066 lab=lb_s1}
C {lab_pin.sym} 420 5730 0 0 {name=l1067 lab=lb_t}
C {lab_pin.sym} 420 5700 0 0 {name=l1068 lab=vss}
T {track while ckn is high} 440 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5700 0 0 {name=MB2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 5700 0 0 {name=l1069 lab=ckp}
C {lab_pin.sym} 820 5670 0 0 {name=l1070 lab=lb_s2}
C {lab_pin.sym} 820 5730 0 0 {name=l1071 lab=lb_t}
C {lab_pin.sym} 820 5700 0 0 {name=l1072 lab=vss}
T {hold} 840 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5700 0 0 {name=MB3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 5700 0 0 {name=l1073 lab=qap}
C {lab_pin.sym} 1220 5670 0 0 {name=l1074 lab=q1n}
C {lab_pin.sym} 1220 5730 0 0 {name=l1075 lab=lb_s1}
C {lab_pin.sym} 1220 5700 0 0 {name=l1076 lab=vss}
T {data pair} 1240 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 5700 0 0 {name=MB4 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5700 0 0 {name=l1077 lab=qan}
C {lab_pin.sym} 1620 5670 0 0 {name=l1078 lab=q1p}
C {lab_pin.sym} 1620 5730 0 0 {name=l1079 lab=lb_s1}
C {lab_pin.sym} 1620 5700 0 0 {name=l1080 lab=vss}
T {data pair} 1640 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5700 0 0 {name=MB5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 5700 0 0 {name=l1081 lab=q1p}
C {lab_pin.sym} 2020 5670 0 0 {name=l1082 lab=q1n}
C {lab_pin.sym} 2020 5730 0 0 {name=l1083 lab=lb_s2}
C {lab_pin.sym} 2020 5700 0 0 {name=l1084 lab=vss}
T {regenerative pair} 2040 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 5960 0 0 {name=MB6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 5960 0 0 {name=l1085 lab=q1n}
C {lab_pin.sym} 2420 5930 0 0 {name=l1086 lab=q1p}
C {lab_pin.sym} 2420 5990 0 0 {name=l1087 lab=lb_s2}
C {lab_pin.sym} 2420 5960 0 0 {name=l1088 lab=vss}
T {regenerative pair} 2440 6010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5960 0 0 {name=RB1 w=1.0e-6 l=12.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5930 0 0 {name=l1089 lab=vdd}
C {lab_pin.sym} 0 5990 0 0 {name=l1090 lab=q1p}
T {load, 0.65 V swing at slow: still turns the hold gates off} 40 6010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 5960 0 0 {name=RB2 w=1.0e-6 l=12.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 5930 0 0 {name=l1091 lab=vdd}
C {lab_pin.sym} 400 5990 0 0 {name=l1092 lab=q1n}
T {load} 440 6010 0 0 0.2 0.2 {}
T {latch C} 0 6250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6400 0 0 {name=MC0 l=0.3u w=2.0u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 6400 0 0 {name=l1103 lab=ibias}
C {lab_pin.sym} 20 6370 0 0 {name=l1104 lab=lc_t}
C {lab_pin.sym} 20 6430 0 0 {name=l1105 lab=vss}
C {lab_pin.sym} 20 6400 0 0 {name=l1106 lab=vss}
T {tail, 8 reference units} 40 6450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6400 0 0 {name=MC1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 6400 0 0 {name=l1107 lab=ckp}
C {lab_pin.sym} 420 6370 0 0 {name=l1108 lab=lc_s1}
C {lab_pin.sym} 420 6430 0 0 {name=l1109 lab=lc_t}
C {lab_pin.sym} 420 6400 0 0 {name=l1110 lab=vss}
T {track while ckp is high} 440 6450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6400 0 0 {name=MC2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 6400 0 0 {name=l1111 lab=ckn}
C {lab_pin.sym} 820 6370 0 0 {name=l1112 lab=lc_s2}
C {lab_pin.sym} 820 6430 0 0 {name=l1113 lab=lc_t}
C {lab_pin.sym} 820 6400 0 0 {name=l1114 lab=vss}
T {hold} 840 6450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 6400 0 0 {name=MC3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 6400 0 0 {name=l1115 lab=q1p}
C {lab_pin.sym} 1220 6370 0 0 {name=l1116 lab=q2n}
C {lab_pin.sym} 1220 6430 0 0 {name=l1117 lab=lc_s1}
C {lab_pin.sym} 1220 6400 0 0 {name=l1118 lab=vss}
T {data pair} 1240 6450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 6400 0 0 {name=MC4 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 6400 0 0 {name=l1119 lab=q1n}
C {lab_pin.sym} 1620 6370 0 0 {name=l1120 lab=q2p}
C {lab_pin.sym} 1620 6430 0 0 {name=l1121 lab=lc_s1}
C {lab_pin.sym} 1620 6400 0 0 {name=l1122 lab=vss}
T {data pair} 1640 6450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6400 0 0 {name=MC5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 6400 0 0 {name=l1123 lab=q2p}
C {lab_pin.sym} 2020 6370 0 0 {name=l1124 lab=q2n}
C {lab_pin.sym} 2020 6430 0 0 {name=l1125 lab=lc_s2}
C {lab_pin.sym} 2020 6400 0 0 {name=l1126 lab=vss}
T {regenerative pair} 2040 6450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 6660 0 0 {name=MC6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 6660 0 0 {name=l1127 lab=q2n}
C {lab_pin.sym} 2420 6630 0 0 {name=l1128 lab=q2p}
C {lab_pin.sym} 2420 6690 0 0 {name=l1129 lab=lc_s2}
C {lab_pin.sym} 2420 6660 0 0 {name=l1130 lab=vss}
T {regenerative pair} 2440 6710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 6660 0 0 {name=RC1 w=1.0e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6630 0 0 {name=l1131 lab=vdd}
C {lab_pin.sym} 0 6690 0 0 {name=l1132 lab=q2p}
T {load, short with 8 units: A and C keep pace with B and D} 40 6710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 6660 0 0 {name=RC2 w=1.0e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 6630 0 0 {name=l1133 lab=vdd}
C {lab_pin.sym} 400 6690 0 0 {name=l1134 lab=q2n}
T {load} 440 6710 0 0 0.2 0.2 {}
T {latch D: q3 is q1 one cycle later} 0 6950 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7100 0 0 {name=MD0 l=0.3u w=2.0u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 7100 0 0 {name=l1145 lab=ibias}
C {lab_pin.sym} 20 7070 0 0 {name=l1146 lab=ld_t}
C {lab_pin.sym} 20 7130 0 0 {name=l1147 lab=vss}
C {lab_pin.sym} 20 7100 0 0 {name=l1148 lab=vss}
T {tail, 8 reference units} 40 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 7100 0 0 {name=MD1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 7100 0 0 {name=l1149 lab=ckn}
C {lab_pin.sym} 420 7070 0 0 {name=l1150 lab=ld_s1}
C {lab_pin.sym} 420 7130 0 0 {name=l1151 lab=ld_t}
C {lab_pin.sym} 420 7100 0 0 {name=l1152 lab=vss}
T {track while ckn is high} 440 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 7100 0 0 {name=MD2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 7100 0 0 {name=l1153 lab=ckp}
C {lab_pin.sym} 820 7070 0 0 {name=l1154 lab=ld_s2}
C {lab_pin.sym} 820 7130 0 0 {name=l1155 lab=ld_t}
C {lab_pin.sym} 820 7100 0 0 {name=l1156 lab=vss}
T {hold} 840 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 7100 0 0 {name=MD3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 7100 0 0 {name=l1157 lab=q2p}
C {lab_pin.sym} 1220 7070 0 0 {name=l1158 lab=q3n}
C {lab_pin.sym} 1220 7130 0 0 {name=l1159 lab=ld_s1}
C {lab_pin.sym} 1220 7100 0 0 {name=l1160 lab=vss}
T {data pair} 1240 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 7100 0 0 {name=MD4 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 7100 0 0 {name=l1161 lab=q2n}
C {lab_pin.sym} 1620 7070 0 0 {name=l1162 lab=q3p}
C {lab_pin.sym} 1620 7130 0 0 {name=l1163 lab=ld_s1}
C {lab_pin.sym} 1620 7100 0 0 {name=l1164 lab=vss}
T {data pair} 1640 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 7100 0 0 {name=MD5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 7100 0 0 {name=l1165 lab=q3p}
C {lab_pin.sym} 2020 7070 0 0 {name=l1166 lab=q3n}
C {lab_pin.sym} 2020 7130 0 0 {name=l1167 lab=ld_s2}
C {lab_pin.sym} 2020 7100 0 0 {name=l1168 lab=vss}
T {regenerative pair} 2040 7150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 7360 0 0 {name=MD6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 7360 0 0 {name=l1169 lab=q3n}
C {lab_pin.sym} 2420 7330 0 0 {name=l1170 lab=q3p}
C {lab_pin.sym} 2420 7390 0 0 {name=l1171 lab=ld_s2}
C {lab_pin.sym} 2420 7360 0 0 {name=l1172 lab=vss}
T {regenerative pair} 2440 7410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 7360 0 0 {name=RD1 w=1.0e-6 l=12.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 7330 0 0 {name=l1173 lab=vdd}
C {lab_pin.sym} 0 7390 0 0 {name=l1174 lab=q3p}
T {load, 0.65 V swing at slow: still turns the hold gates off} 40 7410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 7360 0 0 {name=RD2 w=1.0e-6 l=12.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 7330 0 0 {name=l1175 lab=vdd}
C {lab_pin.sym} 400 7390 0 0 {name=l1176 lab=q3n}
T {load} 440 7410 0 0 0.2 0.2 {}
