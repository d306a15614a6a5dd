v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {VDD/3 reference} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=div1}
T {upper divider, same unit as R3 for ratio match} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=div1}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=vref}
T {upper divider} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R3 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=vref}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=divoff}
T {lower divider} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MEN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l7 lab=divoff}
C {lab_pin.sym} 1480 0 0 0 {name=l8 lab=en}
C {lab_pin.sym} 1520 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l10 lab=vss}
T {divider off with en, 0.3 % of R3} 1440 50 0 0 0.2 0.2 {}
T {current reference, I = VDD/(3 RREF)} 0 240 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RREF w=1e-6 l=127.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=x}
C {lab_pin.sym} 0 330 0 0 {name=l12 lab=vss}
T {sets Icp, 32.5 kohm for 100 uA at code 3} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MPR l=4u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 0 {name=l13 lab=x}
C {lab_pin.sym} 480 300 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 520 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 520 300 0 0 {name=l16 lab=vdd}
T {12.3 uA, matched to MPO} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPO l=4u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 980 300 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1020 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l20 lab=vdd}
T {12.3 uA into the pump diode} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 1480 300 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1520 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l24 lab=vdd}
T {turns the mirror off while en is low} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 2000 330 0 0 {name=l26 lab=vdd}
T {1 pF dominant pole at the gate} 1940 350 0 0 0.2 0.2 {}
T {error amplifier} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MA1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=amp1}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=x}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 20 600 0 0 {name=l30 lab=vdd}
T {PMOS pair for the 0.4 V input} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MA2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l31 lab=pg}
C {lab_pin.sym} 480 600 0 0 {name=l32 lab=vref}
C {lab_pin.sym} 520 570 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 520 600 0 0 {name=l34 lab=vdd}
T {PMOS pair} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MA3 l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l35 lab=amp1}
C {lab_pin.sym} 980 600 0 0 {name=l36 lab=amp1}
C {lab_pin.sym} 1020 630 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l38 lab=vss}
T {mirror load, narrow and long so its Vgs meets the gate of MPR} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MA4 l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 1480 600 0 0 {name=l40 lab=amp1}
C {lab_pin.sym} 1520 630 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l42 lab=vss}
T {mirror load} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MT l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 1980 600 0 0 {name=l44 lab=tb}
C {lab_pin.sym} 2020 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l46 lab=vdd}
T {tail, same as MTB} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=MTB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 630 0 0 {name=l47 lab=tb}
C {lab_pin.sym} 2480 600 0 0 {name=l48 lab=tb}
C {lab_pin.sym} 2520 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2520 600 0 0 {name=l50 lab=vdd}
T {tail bias diode} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RT w=0.5e-6 l=180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l51 lab=tb}
C {lab_pin.sym} 0 930 0 0 {name=l52 lab=tboff}
T {about 6 uA tail bias} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l53 lab=tboff}
C {lab_pin.sym} 480 900 0 0 {name=l54 lab=en}
C {lab_pin.sym} 520 930 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 520 900 0 0 {name=l56 lab=vss}
T {tail bias off with en} 440 950 0 0 0.2 0.2 {}
T {wire loads} 0 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1350 0 0 {name=CW0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1320 0 0 {name=lw0a lab=ibias}
C {lab_pin.sym} 0 1380 0 0 {name=lw0b lab=vss}
T {wire across the cell} -60 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1350 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1320 0 0 {name=lw1a lab=en}
C {lab_pin.sym} 500 1380 0 0 {name=lw1b lab=vss}
T {wire to a pin} 440 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1350 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1320 0 0 {name=lw2a lab=pg}
C {lab_pin.sym} 1000 1380 0 0 {name=lw2b lab=vss}
T {wire to a pin} 940 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1350 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1320 0 0 {name=lw3a lab=vref}
C {lab_pin.sym} 1500 1380 0 0 {name=lw3b lab=vss}
T {wire to a pin} 1440 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1350 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1320 0 0 {name=lw4a lab=amp1}
C {lab_pin.sym} 2000 1380 0 0 {name=lw4b lab=vss}
T {local wire} 1940 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1350 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 1320 0 0 {name=lw5a lab=div1}
C {lab_pin.sym} 2500 1380 0 0 {name=lw5b lab=vss}
T {local wire} 2440 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1350 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1320 0 0 {name=lw6a lab=divoff}
C {lab_pin.sym} 3000 1380 0 0 {name=lw6b lab=vss}
T {local wire} 2940 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 1350 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 1320 0 0 {name=lw7a lab=tail}
C {lab_pin.sym} 3500 1380 0 0 {name=lw7b lab=vss}
T {local wire} 3440 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1610 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1580 0 0 {name=lw8a lab=tb}
C {lab_pin.sym} 0 1640 0 0 {name=lw8b lab=vss}
T {local wire} -60 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1610 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1580 0 0 {name=lw9a lab=tboff}
C {lab_pin.sym} 500 1640 0 0 {name=lw9b lab=vss}
T {local wire} 440 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1610 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1580 0 0 {name=lw10a lab=x}
C {lab_pin.sym} 1000 1640 0 0 {name=lw10b lab=vss}
T {local wire} 940 1660 0 0 0.2 0.2 {}
