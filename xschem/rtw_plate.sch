v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=band3}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=band2}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=band0}
C {opin.sym} -400 -240 0 0 {name=p5 lab=p3}
C {opin.sym} -400 -200 0 0 {name=p6 lab=p2}
C {opin.sym} -400 -160 0 0 {name=p7 lab=p1}
C {opin.sym} -400 -120 0 0 {name=p8 lab=p0}
C {opin.sym} -400 -80 0 0 {name=p9 lab=vhigh}
C {iopin.sym} -400 -40 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p10 lab=vss}
T {Bias of the off bank plates. Each bit line p3 to p0 runs round the ring to that bit's plate resistors in every rtw_bank. It is pulled to vss while the bit is on and passed the plate rail vplate through a transmission gate while it is off.} -400 -800 0 0 0.2 0.2 {}
T {vhigh is the filtered supply that biases the gates of the high varactor section; it draws no DC current.} -400 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MR l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=lf1 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=lf2 lab=vplate}
C {lab_pin.sym} 20 430 0 0 {name=lf3 lab=vplate}
C {lab_pin.sym} 20 400 0 0 {name=lf4 lab=vdd}
T {diode from vdd: the rail sits one |Vgs| below the supply and any dip raises the current that recharges it. Wide, so its gm is high at the standing current.} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l21 lab=vplate}
C {lab_pin.sym} 0 630 0 0 {name=l22 lab=vss}
T {about 4 kohm: the diode's standing current, 0.2 mA} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=vplate}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
T {about 40 pF: holds the rail while the diode catches up after a bit turns off} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MI3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l9 lab=n3}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=band3}
C {lab_pin.sym} 20 470 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l12 lab=vdd}
T {minimum inverter: it drives only the gate of the nmos pass device} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MI3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l13 lab=n3}
C {lab_pin.sym} -20 700 0 0 {name=l14 lab=band3}
C {lab_pin.sym} 20 730 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l16 lab=vss}
T {minimum inverter} 50 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MD3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l17 lab=p3}
C {lab_pin.sym} 380 500 0 0 {name=l18 lab=band3}
C {lab_pin.sym} 420 530 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l20 lab=vss}
T {pull-down with full gate drive, 1 um a unit bit} 450 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MN3 l=0.13u w=4u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l21 lab=p3}
C {lab_pin.sym} 380 700 0 0 {name=l22 lab=n3}
C {lab_pin.sym} 420 730 0 0 {name=l23 lab=vplate}
C {lab_pin.sym} 420 700 0 0 {name=l24 lab=vss}
T {pass half of the gate to the rail, 4 um a unit bit: only 0.6 V of gate drive less the body effect} 450 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MP3 l=0.13u w=8u ng=4 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l25 lab=vplate}
C {lab_pin.sym} 380 900 0 0 {name=l26 lab=band3}
C {lab_pin.sym} 420 930 0 0 {name=l27 lab=p3}
C {lab_pin.sym} 420 900 0 0 {name=l28 lab=vdd}
T {other half of the gate, twice the nmos} 450 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=C3 model=cparasitic C=791f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l29 lab=p3}
C {lab_pin.sym} 800 530 0 0 {name=l30 lab=vss}
T {bit line round the ring to the eight nodes, 9.2 mm of Metal5 at about 0.086 fF/um} 850 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l31 lab=n2}
C {lab_pin.sym} -20 1400 0 0 {name=l32 lab=band2}
C {lab_pin.sym} 20 1370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l34 lab=vdd}
T {minimum inverter} 50 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l35 lab=n2}
C {lab_pin.sym} -20 1600 0 0 {name=l36 lab=band2}
C {lab_pin.sym} 20 1630 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l38 lab=vss}
T {minimum inverter} 50 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MD2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l39 lab=p2}
C {lab_pin.sym} 380 1400 0 0 {name=l40 lab=band2}
C {lab_pin.sym} 420 1430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l42 lab=vss}
T {as MD3, one unit a unit bit} 450 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MN2 l=0.13u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l43 lab=p2}
C {lab_pin.sym} 380 1600 0 0 {name=l44 lab=n2}
C {lab_pin.sym} 420 1630 0 0 {name=l45 lab=vplate}
C {lab_pin.sym} 420 1600 0 0 {name=l46 lab=vss}
T {as MN3} 450 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MP2 l=0.13u w=8u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l47 lab=vplate}
C {lab_pin.sym} 380 1800 0 0 {name=l48 lab=band2}
C {lab_pin.sym} 420 1830 0 0 {name=l49 lab=p2}
C {lab_pin.sym} 420 1800 0 0 {name=l50 lab=vdd}
T {as MP3} 450 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=C4 model=cparasitic C=791f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l51 lab=p2}
C {lab_pin.sym} 800 1430 0 0 {name=l52 lab=vss}
T {same route} 850 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 0 {name=l53 lab=n1}
C {lab_pin.sym} -20 2300 0 0 {name=l54 lab=band1}
C {lab_pin.sym} 20 2270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 2300 0 0 {name=l56 lab=vdd}
T {minimum inverter} 50 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l57 lab=n1}
C {lab_pin.sym} -20 2500 0 0 {name=l58 lab=band1}
C {lab_pin.sym} 20 2530 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=l60 lab=vss}
T {minimum inverter} 50 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2300 0 0 {name=MD1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 0 {name=l61 lab=p1}
C {lab_pin.sym} 380 2300 0 0 {name=l62 lab=band1}
C {lab_pin.sym} 420 2330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 2300 0 0 {name=l64 lab=vss}
T {as MD3, one unit a unit bit} 450 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=MN1 l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l65 lab=p1}
C {lab_pin.sym} 380 2500 0 0 {name=l66 lab=n1}
C {lab_pin.sym} 420 2530 0 0 {name=l67 lab=vplate}
C {lab_pin.sym} 420 2500 0 0 {name=l68 lab=vss}
T {as MN3} 450 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=MP1 l=0.13u w=8u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l69 lab=vplate}
C {lab_pin.sym} 380 2700 0 0 {name=l70 lab=band1}
C {lab_pin.sym} 420 2730 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 420 2700 0 0 {name=l72 lab=vdd}
T {as MP3} 450 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2300 0 0 {name=C5 model=cparasitic C=791f spiceprefix=X}
C {lab_pin.sym} 800 2270 0 0 {name=l73 lab=p1}
C {lab_pin.sym} 800 2330 0 0 {name=l74 lab=vss}
T {same route} 850 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MI0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l75 lab=n0}
C {lab_pin.sym} -20 3200 0 0 {name=l76 lab=band0}
C {lab_pin.sym} 20 3170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 20 3200 0 0 {name=l78 lab=vdd}
T {minimum inverter} 50 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MI0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l79 lab=n0}
C {lab_pin.sym} -20 3400 0 0 {name=l80 lab=band0}
C {lab_pin.sym} 20 3430 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 20 3400 0 0 {name=l82 lab=vss}
T {minimum inverter} 50 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=MD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l83 lab=p0}
C {lab_pin.sym} 380 3200 0 0 {name=l84 lab=band0}
C {lab_pin.sym} 420 3230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 420 3200 0 0 {name=l86 lab=vss}
T {as MD3, one unit a unit bit} 450 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3400 0 0 {name=MN0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3370 0 0 {name=l87 lab=p0}
C {lab_pin.sym} 380 3400 0 0 {name=l88 lab=n0}
C {lab_pin.sym} 420 3430 0 0 {name=l89 lab=vplate}
C {lab_pin.sym} 420 3400 0 0 {name=l90 lab=vss}
T {as MN3} 450 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=MP0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l91 lab=vplate}
C {lab_pin.sym} 380 3600 0 0 {name=l92 lab=band0}
C {lab_pin.sym} 420 3630 0 0 {name=l93 lab=p0}
C {lab_pin.sym} 420 3600 0 0 {name=l94 lab=vdd}
T {as MP3} 450 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3200 0 0 {name=C6 model=cparasitic C=791f spiceprefix=X}
C {lab_pin.sym} 800 3170 0 0 {name=l95 lab=p0}
C {lab_pin.sym} 800 3230 0 0 {name=l96 lab=vss}
T {same route} 850 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=lv1 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=lv2 lab=vhigh}
T {about 21 kohm into C3: a 2 MHz corner, so supply ripple above the loop bandwidth stays off the varactor gates} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C7 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=lv3 lab=vhigh}
C {lab_pin.sym} 1200 230 0 0 {name=lv4 lab=vss}
T {about 3.9 pF} 1250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C8 model=cparasitic C=791f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=lv5 lab=vhigh}
C {lab_pin.sym} 1600 30 0 0 {name=lv6 lab=vss}
T {route to the eight high varactor cells, 9.2 mm of Metal5} 1650 -20 0 0 0.2 0.2 {}
