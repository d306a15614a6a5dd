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
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R3 w=1.0e-6 l=5.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1600 290 0 0 {name=l38 lab=outp}
T {load, 0.6 V swing with the tail at slow} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 260 0 0 {name=R4 w=1.0e-6 l=5.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2000 290 0 0 {name=l40 lab=outn}
T {load, 0.6 V swing with the tail at slow} 2040 310 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=M16 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 780 0 0 {name=l69 lab=ckn}
C {lab_pin.sym} 420 750 0 0 {name=l70 lab=cki}
C {lab_pin.sym} 420 810 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 780 0 0 {name=l72 lab=vss}
T {local clock: 40 ps edges into 40 fF at slow} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=M17 l=0.13u w=16.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 780 0 0 {name=l73 lab=ckn}
C {lab_pin.sym} 820 810 0 0 {name=l74 lab=cki}
C {lab_pin.sym} 820 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l76 lab=vdd}
T {local clock: 40 ps edges into 40 fF at slow} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M18 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 780 0 0 {name=l77 lab=ckp}
C {lab_pin.sym} 1220 750 0 0 {name=l78 lab=ckib}
C {lab_pin.sym} 1220 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l80 lab=vss}
T {local clock, same load on ckn} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=M19 l=0.13u w=16.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 780 0 0 {name=l81 lab=ckp}
C {lab_pin.sym} 1620 810 0 0 {name=l82 lab=ckib}
C {lab_pin.sym} 1620 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 780 0 0 {name=l84 lab=vdd}
T {local clock, same load on ckn} 1640 830 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 780 1040 0 0 {name=l93 lab=ckib}
C {lab_pin.sym} 820 1010 0 0 {name=l94 lab=ckgp}
C {lab_pin.sym} 820 1070 0 0 {name=l95 lab=cb_t}
C {lab_pin.sym} 820 1040 0 0 {name=l96 lab=vss}
T {clock pair, full-swing gates} 840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M22 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 0 {name=l97 lab=cki}
C {lab_pin.sym} 1220 1010 0 0 {name=l98 lab=cb_x}
C {lab_pin.sym} 1220 1070 0 0 {name=l99 lab=cb_t}
C {lab_pin.sym} 1220 1040 0 0 {name=l100 lab=vss}
T {clock pair} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M23 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1040 0 0 {name=l101 lab=enable}
C {lab_pin.sym} 1620 1010 0 0 {name=l102 lab=ckgn}
C {lab_pin.sym} 1620 1070 0 0 {name=l103 lab=cb_x}
C {lab_pin.sym} 1620 1040 0 0 {name=l104 lab=vss}
T {enable switch, triode, 30 mV drop} 1640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=M24 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1040 0 0 {name=l105 lab=block}
C {lab_pin.sym} 2020 1010 0 0 {name=l106 lab=ckgp}
C {lab_pin.sym} 2020 1070 0 0 {name=l107 lab=cb_t}
C {lab_pin.sym} 2020 1040 0 0 {name=l108 lab=vss}
T {hold switch: keeps ckgp low for one pulse} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M25 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l109 lab=modin}
C {lab_pin.sym} 20 1330 0 0 {name=l110 lab=d1b}
C {lab_pin.sym} 20 1270 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l112 lab=vdd}
T {nand of modin and p, drives one inverter} 40 1350 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M31 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l133 lab=d1}
C {lab_pin.sym} 20 1590 0 0 {name=l134 lab=f1_a}
C {lab_pin.sym} 20 1530 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l136 lab=vdd}
T {f1 samples modin: stage 1, sets up in half a 4.3 GHz cycle} 40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=M32 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1560 0 0 {name=l137 lab=cki}
C {lab_pin.sym} 420 1590 0 0 {name=l138 lab=f1_x}
C {lab_pin.sym} 420 1530 0 0 {name=l139 lab=f1_a}
C {lab_pin.sym} 420 1560 0 0 {name=l140 lab=vdd}
T {stage 1 clock, as its data device} 440 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=M33 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1560 0 0 {name=l141 lab=d1}
C {lab_pin.sym} 820 1530 0 0 {name=l142 lab=f1_x}
C {lab_pin.sym} 820 1590 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 820 1560 0 0 {name=l144 lab=vss}
T {stage 1 pull-down} 840 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=M34 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1560 0 0 {name=l145 lab=cki}
C {lab_pin.sym} 1220 1590 0 0 {name=l146 lab=f1_y}
C {lab_pin.sym} 1220 1530 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1220 1560 0 0 {name=l148 lab=vdd}
T {precharge, half a cycle to recharge} 1240 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=M35 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1560 0 0 {name=l149 lab=f1_x}
C {lab_pin.sym} 1620 1530 0 0 {name=l150 lab=f1_y}
C {lab_pin.sym} 1620 1590 0 0 {name=l151 lab=f1_b}
C {lab_pin.sym} 1620 1560 0 0 {name=l152 lab=vss}
T {stage 2, short evaluation glitch} 1640 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1560 0 0 {name=M36 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1560 0 0 {name=l153 lab=cki}
C {lab_pin.sym} 2020 1530 0 0 {name=l154 lab=f1_b}
C {lab_pin.sym} 2020 1590 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2020 1560 0 0 {name=l156 lab=vss}
T {stage 2 clock, as its data device} 2040 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M37 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l157 lab=f1_y}
C {lab_pin.sym} 20 1850 0 0 {name=l158 lab=s0b}
C {lab_pin.sym} 20 1790 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l160 lab=vdd}
T {stage 3 pull-up, clock to output near 100 ps at slow} 40 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1820 0 0 {name=M38 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1820 0 0 {name=l161 lab=cki}
C {lab_pin.sym} 420 1790 0 0 {name=l162 lab=s0b}
C {lab_pin.sym} 420 1850 0 0 {name=l163 lab=f1_c}
C {lab_pin.sym} 420 1820 0 0 {name=l164 lab=vss}
T {stage 3 clock} 440 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1820 0 0 {name=M39 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1820 0 0 {name=l165 lab=f1_y}
C {lab_pin.sym} 820 1790 0 0 {name=l166 lab=f1_c}
C {lab_pin.sym} 820 1850 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 820 1820 0 0 {name=l168 lab=vss}
T {stage 3 pull-down} 840 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=M40 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1820 0 0 {name=l169 lab=s0b}
C {lab_pin.sym} 1220 1850 0 0 {name=l170 lab=f2_a}
C {lab_pin.sym} 1220 1790 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1220 1820 0 0 {name=l172 lab=vdd}
T {f2 delays f1: stage 1, sets up in half a 4.3 GHz cycle} 1240 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=M41 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1820 0 0 {name=l173 lab=cki}
C {lab_pin.sym} 1620 1850 0 0 {name=l174 lab=f2_x}
C {lab_pin.sym} 1620 1790 0 0 {name=l175 lab=f2_a}
C {lab_pin.sym} 1620 1820 0 0 {name=l176 lab=vdd}
T {stage 1 clock, as its data device} 1640 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1820 0 0 {name=M42 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1820 0 0 {name=l177 lab=s0b}
C {lab_pin.sym} 2020 1790 0 0 {name=l178 lab=f2_x}
C {lab_pin.sym} 2020 1850 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2020 1820 0 0 {name=l180 lab=vss}
T {stage 1 pull-down} 2040 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M43 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2080 0 0 {name=l181 lab=cki}
C {lab_pin.sym} 20 2110 0 0 {name=l182 lab=f2_y}
C {lab_pin.sym} 20 2050 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l184 lab=vdd}
T {precharge, half a cycle to recharge} 40 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2080 0 0 {name=M44 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2080 0 0 {name=l185 lab=f2_x}
C {lab_pin.sym} 420 2050 0 0 {name=l186 lab=f2_y}
C {lab_pin.sym} 420 2110 0 0 {name=l187 lab=f2_b}
C {lab_pin.sym} 420 2080 0 0 {name=l188 lab=vss}
T {stage 2, short evaluation glitch} 440 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=M45 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2080 0 0 {name=l189 lab=cki}
C {lab_pin.sym} 820 2050 0 0 {name=l190 lab=f2_b}
C {lab_pin.sym} 820 2110 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 820 2080 0 0 {name=l192 lab=vss}
T {stage 2 clock, as its data device} 840 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=M46 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2080 0 0 {name=l193 lab=f2_y}
C {lab_pin.sym} 1220 2110 0 0 {name=l194 lab=s1}
C {lab_pin.sym} 1220 2050 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1220 2080 0 0 {name=l196 lab=vdd}
T {stage 3 pull-up, clock to output near 100 ps at slow} 1240 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=M47 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2080 0 0 {name=l197 lab=cki}
C {lab_pin.sym} 1620 2050 0 0 {name=l198 lab=s1}
C {lab_pin.sym} 1620 2110 0 0 {name=l199 lab=f2_c}
C {lab_pin.sym} 1620 2080 0 0 {name=l200 lab=vss}
T {stage 3 clock} 1640 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2080 0 0 {name=M48 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2080 0 0 {name=l201 lab=f2_y}
C {lab_pin.sym} 2020 2050 0 0 {name=l202 lab=f2_c}
C {lab_pin.sym} 2020 2110 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 2020 2080 0 0 {name=l204 lab=vss}
T {stage 3 pull-down} 2040 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=M49 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2340 0 0 {name=l205 lab=cki}
C {lab_pin.sym} 20 2370 0 0 {name=l206 lab=f3_a}
C {lab_pin.sym} 20 2310 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 20 2340 0 0 {name=l208 lab=vdd}
T {f3 stage 1 clock, top of a three-high stack} 40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2340 0 0 {name=M50 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2340 0 0 {name=l209 lab=s1}
C {lab_pin.sym} 420 2370 0 0 {name=l210 lab=f3_b}
C {lab_pin.sym} 420 2310 0 0 {name=l211 lab=f3_a}
C {lab_pin.sym} 420 2340 0 0 {name=l212 lab=vdd}
T {f3 stage 1, nor of s0b and s1} 440 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2340 0 0 {name=M51 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2340 0 0 {name=l213 lab=s0b}
C {lab_pin.sym} 820 2370 0 0 {name=l214 lab=f3_x}
C {lab_pin.sym} 820 2310 0 0 {name=l215 lab=f3_b}
C {lab_pin.sym} 820 2340 0 0 {name=l216 lab=vdd}
T {f3 stage 1, fast input next to the output} 840 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=M52 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2340 0 0 {name=l217 lab=s0b}
C {lab_pin.sym} 1220 2310 0 0 {name=l218 lab=f3_x}
C {lab_pin.sym} 1220 2370 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1220 2340 0 0 {name=l220 lab=vss}
T {f3 stage 1 pull-down} 1240 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=M53 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2340 0 0 {name=l221 lab=s1}
C {lab_pin.sym} 1620 2310 0 0 {name=l222 lab=f3_x}
C {lab_pin.sym} 1620 2370 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1620 2340 0 0 {name=l224 lab=vss}
T {f3 stage 1 pull-down} 1640 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2340 0 0 {name=M54 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2340 0 0 {name=l225 lab=cki}
C {lab_pin.sym} 2020 2370 0 0 {name=l226 lab=f3_y}
C {lab_pin.sym} 2020 2310 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 2020 2340 0 0 {name=l228 lab=vdd}
T {f3 precharge} 2040 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M55 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l229 lab=f3_x}
C {lab_pin.sym} 20 2570 0 0 {name=l230 lab=f3_y}
C {lab_pin.sym} 20 2630 0 0 {name=l231 lab=f3_c}
C {lab_pin.sym} 20 2600 0 0 {name=l232 lab=vss}
T {f3 stage 2} 40 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=M56 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2600 0 0 {name=l233 lab=cki}
C {lab_pin.sym} 420 2570 0 0 {name=l234 lab=f3_c}
C {lab_pin.sym} 420 2630 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 420 2600 0 0 {name=l236 lab=vss}
T {f3 stage 2 clock} 440 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=M57 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2600 0 0 {name=l237 lab=f3_y}
C {lab_pin.sym} 820 2630 0 0 {name=l238 lab=y}
C {lab_pin.sym} 820 2570 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 820 2600 0 0 {name=l240 lab=vdd}
T {f3 stage 3, y high one cycle after modin rises} 840 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=M58 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2600 0 0 {name=l241 lab=cki}
C {lab_pin.sym} 1220 2570 0 0 {name=l242 lab=y}
C {lab_pin.sym} 1220 2630 0 0 {name=l243 lab=f3_d}
C {lab_pin.sym} 1220 2600 0 0 {name=l244 lab=vss}
T {f3 stage 3 clock} 1240 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=M59 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2600 0 0 {name=l245 lab=f3_y}
C {lab_pin.sym} 1620 2570 0 0 {name=l246 lab=f3_d}
C {lab_pin.sym} 1620 2630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1620 2600 0 0 {name=l248 lab=vss}
T {f3 stage 3 pull-down} 1640 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=M60 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2600 0 0 {name=l249 lab=y}
C {lab_pin.sym} 2020 2570 0 0 {name=l250 lab=yb}
C {lab_pin.sym} 2020 2630 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2020 2600 0 0 {name=l252 lab=vss}
T {static drive of the block latch} 2040 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=M61 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2860 0 0 {name=l253 lab=y}
C {lab_pin.sym} 20 2890 0 0 {name=l254 lab=yb}
C {lab_pin.sym} 20 2830 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 20 2860 0 0 {name=l256 lab=vdd}
T {static drive of the block latch} 40 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=M62 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2860 0 0 {name=l257 lab=ckib}
C {lab_pin.sym} 420 2830 0 0 {name=l258 lab=bl_n}
C {lab_pin.sym} 420 2890 0 0 {name=l259 lab=yb}
C {lab_pin.sym} 420 2860 0 0 {name=l260 lab=vss}
T {block latch gate} 440 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2860 0 0 {name=M63 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2860 0 0 {name=l261 lab=cki}
C {lab_pin.sym} 820 2890 0 0 {name=l262 lab=bl_n}
C {lab_pin.sym} 820 2830 0 0 {name=l263 lab=yb}
C {lab_pin.sym} 820 2860 0 0 {name=l264 lab=vdd}
T {block latch gate} 840 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2860 0 0 {name=M64 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2860 0 0 {name=l265 lab=bl_n}
C {lab_pin.sym} 1220 2830 0 0 {name=l266 lab=block}
C {lab_pin.sym} 1220 2890 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1220 2860 0 0 {name=l268 lab=vss}
T {drives the hold switch} 1240 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2860 0 0 {name=M65 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2860 0 0 {name=l269 lab=bl_n}
C {lab_pin.sym} 1620 2890 0 0 {name=l270 lab=block}
C {lab_pin.sym} 1620 2830 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1620 2860 0 0 {name=l272 lab=vdd}
T {drives the hold switch} 1640 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2860 0 0 {name=M66 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2860 0 0 {name=l273 lab=block}
C {lab_pin.sym} 2020 2830 0 0 {name=l274 lab=bl_n}
C {lab_pin.sym} 2020 2890 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 2020 2860 0 0 {name=l276 lab=vss}
T {keeper, loses to the gate} 2040 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=M67 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3120 0 0 {name=l277 lab=block}
C {lab_pin.sym} 20 3150 0 0 {name=l278 lab=bl_n}
C {lab_pin.sym} 20 3090 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 20 3120 0 0 {name=l280 lab=vdd}
T {keeper, loses to the gate} 40 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3120 0 0 {name=M68 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3120 0 0 {name=l281 lab=ckib}
C {lab_pin.sym} 420 3090 0 0 {name=l282 lab=en_n}
C {lab_pin.sym} 420 3150 0 0 {name=l283 lab=y}
C {lab_pin.sym} 420 3120 0 0 {name=l284 lab=vss}
T {enable latch gate} 440 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3120 0 0 {name=M69 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3120 0 0 {name=l285 lab=cki}
C {lab_pin.sym} 820 3150 0 0 {name=l286 lab=en_n}
C {lab_pin.sym} 820 3090 0 0 {name=l287 lab=y}
C {lab_pin.sym} 820 3120 0 0 {name=l288 lab=vdd}
T {enable latch gate} 840 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3120 0 0 {name=M70 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3120 0 0 {name=l289 lab=en_n}
C {lab_pin.sym} 1220 3090 0 0 {name=l290 lab=enable}
C {lab_pin.sym} 1220 3150 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1220 3120 0 0 {name=l292 lab=vss}
T {drives the enable switch} 1240 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3120 0 0 {name=M71 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3120 0 0 {name=l293 lab=en_n}
C {lab_pin.sym} 1620 3150 0 0 {name=l294 lab=enable}
C {lab_pin.sym} 1620 3090 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1620 3120 0 0 {name=l296 lab=vdd}
T {drives the enable switch} 1640 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3120 0 0 {name=M72 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3120 0 0 {name=l297 lab=enable}
C {lab_pin.sym} 2020 3090 0 0 {name=l298 lab=en_n}
C {lab_pin.sym} 2020 3150 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 2020 3120 0 0 {name=l300 lab=vss}
T {keeper, loses to the gate} 2040 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=M73 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3380 0 0 {name=l301 lab=enable}
C {lab_pin.sym} 20 3410 0 0 {name=l302 lab=en_n}
C {lab_pin.sym} 20 3350 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 20 3380 0 0 {name=l304 lab=vdd}
T {keeper, loses to the gate} 40 3430 0 0 0.2 0.2 {}
T {wire loads} 0 3750 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 3830 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3800 0 0 {name=lw0a lab=ckn}
C {lab_pin.sym} 0 3860 0 0 {name=lw0b lab=vss}
T {clock wire from the cell's input pins} -60 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3830 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 3800 0 0 {name=lw1a lab=ckp}
C {lab_pin.sym} 500 3860 0 0 {name=lw1b lab=vss}
T {clock wire from the cell's input pins} 440 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3830 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 3800 0 0 {name=lw2a lab=ckgn}
C {lab_pin.sym} 1000 3860 0 0 {name=lw2b lab=vss}
T {wire across the cell} 940 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3830 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 3800 0 0 {name=lw3a lab=ckgp}
C {lab_pin.sym} 1500 3860 0 0 {name=lw3b lab=vss}
T {wire across the cell} 1440 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3830 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 3800 0 0 {name=lw4a lab=cki}
C {lab_pin.sym} 2000 3860 0 0 {name=lw4b lab=vss}
T {wire across the cell} 1940 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 3830 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 3800 0 0 {name=lw5a lab=ckib}
C {lab_pin.sym} 2500 3860 0 0 {name=lw5b lab=vss}
T {wire across the cell} 2440 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 3830 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 3800 0 0 {name=lw6a lab=ibias}
C {lab_pin.sym} 3000 3860 0 0 {name=lw6b lab=vss}
T {wire across the cell} 2940 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 3830 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3500 3800 0 0 {name=lw7a lab=outn}
C {lab_pin.sym} 3500 3860 0 0 {name=lw7b lab=vss}
T {wire across the cell} 3440 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4090 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 4060 0 0 {name=lw8a lab=outp}
C {lab_pin.sym} 0 4120 0 0 {name=lw8b lab=vss}
T {wire across the cell} -60 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 4090 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 4060 0 0 {name=lw9a lab=modin}
C {lab_pin.sym} 500 4120 0 0 {name=lw9b lab=vss}
T {wire to a pin} 440 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4090 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 4060 0 0 {name=lw10a lab=p}
C {lab_pin.sym} 1000 4120 0 0 {name=lw10b lab=vss}
T {wire to a pin} 940 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 4090 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 4060 0 0 {name=lw11a lab=a_s1}
C {lab_pin.sym} 1500 4120 0 0 {name=lw11b lab=vss}
T {local wire} 1440 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4090 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 4060 0 0 {name=lw12a lab=a_s2}
C {lab_pin.sym} 2000 4120 0 0 {name=lw12b lab=vss}
T {local wire} 1940 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 4090 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 4060 0 0 {name=lw13a lab=a_t}
C {lab_pin.sym} 2500 4120 0 0 {name=lw13b lab=vss}
T {local wire} 2440 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 4090 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 4060 0 0 {name=lw14a lab=an}
C {lab_pin.sym} 3000 4120 0 0 {name=lw14b lab=vss}
T {local wire} 2940 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 4090 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 4060 0 0 {name=lw15a lab=ap}
C {lab_pin.sym} 3500 4120 0 0 {name=lw15b lab=vss}
T {local wire} 3440 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4350 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4320 0 0 {name=lw16a lab=b_s1}
C {lab_pin.sym} 0 4380 0 0 {name=lw16b lab=vss}
T {local wire} -60 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 4350 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 4320 0 0 {name=lw17a lab=b_s2}
C {lab_pin.sym} 500 4380 0 0 {name=lw17b lab=vss}
T {local wire} 440 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4350 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 4320 0 0 {name=lw18a lab=b_t}
C {lab_pin.sym} 1000 4380 0 0 {name=lw18b lab=vss}
T {local wire} 940 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 4350 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 4320 0 0 {name=lw19a lab=bl_n}
C {lab_pin.sym} 1500 4380 0 0 {name=lw19b lab=vss}
T {local wire} 1440 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4350 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 4320 0 0 {name=lw20a lab=block}
C {lab_pin.sym} 2000 4380 0 0 {name=lw20b lab=vss}
T {local wire} 1940 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 4350 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 4320 0 0 {name=lw21a lab=cb_t}
C {lab_pin.sym} 2500 4380 0 0 {name=lw21b lab=vss}
T {local wire} 2440 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 4350 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 4320 0 0 {name=lw22a lab=cb_x}
C {lab_pin.sym} 3000 4380 0 0 {name=lw22b lab=vss}
T {local wire} 2940 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 4350 0 0 {name=CW23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 4320 0 0 {name=lw23a lab=d1}
C {lab_pin.sym} 3500 4380 0 0 {name=lw23b lab=vss}
T {local wire} 3440 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4610 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4580 0 0 {name=lw24a lab=d1_m}
C {lab_pin.sym} 0 4640 0 0 {name=lw24b lab=vss}
T {local wire} -60 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 4610 0 0 {name=CW25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 4580 0 0 {name=lw25a lab=d1b}
C {lab_pin.sym} 500 4640 0 0 {name=lw25b lab=vss}
T {local wire} 440 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4610 0 0 {name=CW26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 4580 0 0 {name=lw26a lab=en_n}
C {lab_pin.sym} 1000 4640 0 0 {name=lw26b lab=vss}
T {local wire} 940 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 4610 0 0 {name=CW27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 4580 0 0 {name=lw27a lab=enable}
C {lab_pin.sym} 1500 4640 0 0 {name=lw27b lab=vss}
T {local wire} 1440 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4610 0 0 {name=CW28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 4580 0 0 {name=lw28a lab=f1_a}
C {lab_pin.sym} 2000 4640 0 0 {name=lw28b lab=vss}
T {local wire} 1940 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 4610 0 0 {name=CW29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 4580 0 0 {name=lw29a lab=f1_b}
C {lab_pin.sym} 2500 4640 0 0 {name=lw29b lab=vss}
T {local wire} 2440 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 4610 0 0 {name=CW30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 4580 0 0 {name=lw30a lab=f1_c}
C {lab_pin.sym} 3000 4640 0 0 {name=lw30b lab=vss}
T {local wire} 2940 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 4610 0 0 {name=CW31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 4580 0 0 {name=lw31a lab=f1_x}
C {lab_pin.sym} 3500 4640 0 0 {name=lw31b lab=vss}
T {local wire} 3440 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4870 0 0 {name=CW32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4840 0 0 {name=lw32a lab=f1_y}
C {lab_pin.sym} 0 4900 0 0 {name=lw32b lab=vss}
T {local wire} -60 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 4870 0 0 {name=CW33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 4840 0 0 {name=lw33a lab=f2_a}
C {lab_pin.sym} 500 4900 0 0 {name=lw33b lab=vss}
T {local wire} 440 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4870 0 0 {name=CW34 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 4840 0 0 {name=lw34a lab=f2_b}
C {lab_pin.sym} 1000 4900 0 0 {name=lw34b lab=vss}
T {local wire} 940 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 4870 0 0 {name=CW35 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 4840 0 0 {name=lw35a lab=f2_c}
C {lab_pin.sym} 1500 4900 0 0 {name=lw35b lab=vss}
T {local wire} 1440 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4870 0 0 {name=CW36 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 4840 0 0 {name=lw36a lab=f2_x}
C {lab_pin.sym} 2000 4900 0 0 {name=lw36b lab=vss}
T {local wire} 1940 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 4870 0 0 {name=CW37 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 4840 0 0 {name=lw37a lab=f2_y}
C {lab_pin.sym} 2500 4900 0 0 {name=lw37b lab=vss}
T {local wire} 2440 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 4870 0 0 {name=CW38 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 4840 0 0 {name=lw38a lab=f3_a}
C {lab_pin.sym} 3000 4900 0 0 {name=lw38b lab=vss}
T {local wire} 2940 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 4870 0 0 {name=CW39 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 4840 0 0 {name=lw39a lab=f3_b}
C {lab_pin.sym} 3500 4900 0 0 {name=lw39b lab=vss}
T {local wire} 3440 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 5130 0 0 {name=CW40 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 5100 0 0 {name=lw40a lab=f3_c}
C {lab_pin.sym} 0 5160 0 0 {name=lw40b lab=vss}
T {local wire} -60 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 5130 0 0 {name=CW41 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 5100 0 0 {name=lw41a lab=f3_d}
C {lab_pin.sym} 500 5160 0 0 {name=lw41b lab=vss}
T {local wire} 440 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 5130 0 0 {name=CW42 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 5100 0 0 {name=lw42a lab=f3_x}
C {lab_pin.sym} 1000 5160 0 0 {name=lw42b lab=vss}
T {local wire} 940 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 5130 0 0 {name=CW43 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 5100 0 0 {name=lw43a lab=f3_y}
C {lab_pin.sym} 1500 5160 0 0 {name=lw43b lab=vss}
T {local wire} 1440 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 5130 0 0 {name=CW44 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 5100 0 0 {name=lw44a lab=s0b}
C {lab_pin.sym} 2000 5160 0 0 {name=lw44b lab=vss}
T {local wire} 1940 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 5130 0 0 {name=CW45 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 5100 0 0 {name=lw45a lab=s1}
C {lab_pin.sym} 2500 5160 0 0 {name=lw45b lab=vss}
T {local wire} 2440 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 5130 0 0 {name=CW46 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 5100 0 0 {name=lw46a lab=y}
C {lab_pin.sym} 3000 5160 0 0 {name=lw46b lab=vss}
T {local wire} 2940 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 5130 0 0 {name=CW47 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 5100 0 0 {name=lw47a lab=yb}
C {lab_pin.sym} 3500 5160 0 0 {name=lw47b lab=vss}
T {local wire} 3440 5180 0 0 0.2 0.2 {}
