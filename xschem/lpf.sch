v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vctrl}
C {ipin.sym} -400 80 0 0 {name=p3 lab=preset}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sel1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sel0}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {loop filter} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=45.80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=c1}
T {11.8 kohm zero resistor, same width as RREF in cp_bias} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1 model=cap_cmim w=50u l=50u m=21 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=vss}
T {79 pF integrating capacitor, its zero low enough for 55 deg with the varactor load} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2 model=cap_cmim w=19.9u l=19.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=in}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=vss}
T {0.6 pF ripple capacitor} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=1e-6 l=19.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l7 lab=in}
C {lab_pin.sym} 1500 30 0 0 {name=l8 lab=vctrl}
T {5.0 kohm third-pole resistor, set against the varactor load on VCTRL} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C3 model=cap_cmim w=13.6u l=13.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 2000 30 0 0 {name=l10 lab=vss}
T {0.28 pF: the varactors add 2.0 to 3.2 pF over the window (model bench, design failures 12.9) and the preset dividers 0.12 pF} 1940 50 0 0 0.2 0.2 {}
T {preset decode} 0 240 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=xs1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 300 0 0 {name=l11 lab=sel1}
C {lab_pin.sym} 40 300 0 0 {name=l12 lab=sel1_b}
T {select decode} -60 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 300 0 0 {name=xs0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 300 0 0 {name=l13 lab=sel0}
C {lab_pin.sym} 540 300 0 0 {name=l14 lab=sel0_b}
T {select decode} 440 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 300 0 0 {name=xg0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 260 0 0 {name=l15 lab=preset}
C {lab_pin.sym} 940 300 0 0 {name=l16 lab=sel1_b}
C {lab_pin.sym} 940 340 0 0 {name=l17 lab=sel0_b}
C {lab_pin.sym} 1060 300 0 0 {name=l18 lab=low_b}
T {00 selects the low tap} 940 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1500 300 0 0 {name=xg1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 260 0 0 {name=l19 lab=preset}
C {lab_pin.sym} 1440 300 0 0 {name=l20 lab=sel1_b}
C {lab_pin.sym} 1440 340 0 0 {name=l21 lab=sel0}
C {lab_pin.sym} 1560 300 0 0 {name=l22 lab=mid_b}
T {01 selects the mid tap} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 300 0 0 {name=xg2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1940 280 0 0 {name=l23 lab=preset}
C {lab_pin.sym} 1940 320 0 0 {name=l24 lab=sel1}
C {lab_pin.sym} 2060 300 0 0 {name=l25 lab=high_b}
T {10 and 11 select the high tap} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2500 300 0 0 {name=xi0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 300 0 0 {name=l26 lab=low_b}
C {lab_pin.sym} 2540 300 0 0 {name=l27 lab=low}
T {gate drive} 2440 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=xi1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=l28 lab=mid_b}
C {lab_pin.sym} 40 600 0 0 {name=l29 lab=mid}
T {gate drive} -60 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 600 0 0 {name=xi2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 600 0 0 {name=l30 lab=high_b}
C {lab_pin.sym} 540 600 0 0 {name=l31 lab=high}
T {gate drive} 440 650 0 0 0.2 0.2 {}
T {preset dividers for c1, switched at the rails because a transmission gate passing mid window measured 1.4 kohm at ss, 1.14 V, -40 C} 0 840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPClow l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l32 lab=c1_low_p}
C {lab_pin.sym} -20 900 0 0 {name=l33 lab=low_b}
C {lab_pin.sym} 20 870 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l35 lab=vdd}
T {rail switch, about 15 ohm} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=RUClow w=2e-6 l=11.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 0 {name=l36 lab=c1_low_p}
C {lab_pin.sym} 500 930 0 0 {name=l37 lab=c1}
T {upper leg, 0.27 VDD from 420 ohm} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RDClow w=2e-6 l=3.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l38 lab=c1}
C {lab_pin.sym} 1000 930 0 0 {name=l39 lab=c1_low_n}
T {lower leg} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNClow l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l40 lab=c1_low_n}
C {lab_pin.sym} 1480 900 0 0 {name=l41 lab=low}
C {lab_pin.sym} 1520 930 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l43 lab=vss}
T {rail switch, about 15 ohm} 1440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPCmid l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l44 lab=c1_mid_p}
C {lab_pin.sym} 1980 900 0 0 {name=l45 lab=mid_b}
C {lab_pin.sym} 2020 870 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l47 lab=vdd}
T {rail switch, about 15 ohm} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 900 0 0 {name=RUCmid w=2e-6 l=5.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 870 0 0 {name=l48 lab=c1_mid_p}
C {lab_pin.sym} 2500 930 0 0 {name=l49 lab=c1}
T {upper leg, VDD/2 from 420 ohm} 2440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RDCmid w=2e-6 l=6.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l50 lab=c1}
C {lab_pin.sym} 0 1230 0 0 {name=l51 lab=c1_mid_n}
T {lower leg} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MNCmid l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l52 lab=c1_mid_n}
C {lab_pin.sym} 480 1200 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 520 1230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l55 lab=vss}
T {rail switch, about 15 ohm} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPChigh l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l56 lab=c1_high_p}
C {lab_pin.sym} 980 1200 0 0 {name=l57 lab=high_b}
C {lab_pin.sym} 1020 1170 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l59 lab=vdd}
T {rail switch, about 15 ohm} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=RUChigh w=2e-6 l=3.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l60 lab=c1_high_p}
C {lab_pin.sym} 1500 1230 0 0 {name=l61 lab=c1}
T {upper leg, 0.73 VDD from 420 ohm} 1440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RDChigh w=2e-6 l=11.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l62 lab=c1}
C {lab_pin.sym} 2000 1230 0 0 {name=l63 lab=c1_high_n}
T {lower leg} 1940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=MNChigh l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l64 lab=c1_high_n}
C {lab_pin.sym} 2480 1200 0 0 {name=l65 lab=high}
C {lab_pin.sym} 2520 1230 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2520 1200 0 0 {name=l67 lab=vss}
T {rail switch, about 15 ohm} 2440 1250 0 0 0.2 0.2 {}
T {preset dividers for vctrl, switched at the rails because a transmission gate passing mid window measured 1.4 kohm at ss, 1.14 V, -40 C} 0 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPVlow l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l68 lab=vctrl_low_p}
C {lab_pin.sym} -20 1500 0 0 {name=l69 lab=low_b}
C {lab_pin.sym} 20 1470 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l71 lab=vdd}
T {rail switch, about 15 ohm} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1500 0 0 {name=RUVlow w=2e-6 l=11.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1470 0 0 {name=l72 lab=vctrl_low_p}
C {lab_pin.sym} 500 1530 0 0 {name=l73 lab=vctrl}
T {upper leg, 0.27 VDD from 420 ohm} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1500 0 0 {name=RDVlow w=2e-6 l=3.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l74 lab=vctrl}
C {lab_pin.sym} 1000 1530 0 0 {name=l75 lab=vctrl_low_n}
T {lower leg} 940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MNVlow l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l76 lab=vctrl_low_n}
C {lab_pin.sym} 1480 1500 0 0 {name=l77 lab=low}
C {lab_pin.sym} 1520 1530 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l79 lab=vss}
T {rail switch, about 15 ohm} 1440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MPVmid l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l80 lab=vctrl_mid_p}
C {lab_pin.sym} 1980 1500 0 0 {name=l81 lab=mid_b}
C {lab_pin.sym} 2020 1470 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2020 1500 0 0 {name=l83 lab=vdd}
T {rail switch, about 15 ohm} 1940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 1500 0 0 {name=RUVmid w=2e-6 l=5.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1470 0 0 {name=l84 lab=vctrl_mid_p}
C {lab_pin.sym} 2500 1530 0 0 {name=l85 lab=vctrl}
T {upper leg, VDD/2 from 420 ohm} 2440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RDVmid w=2e-6 l=6.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l86 lab=vctrl}
C {lab_pin.sym} 0 1830 0 0 {name=l87 lab=vctrl_mid_n}
T {lower leg} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MNVmid l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l88 lab=vctrl_mid_n}
C {lab_pin.sym} 480 1800 0 0 {name=l89 lab=mid}
C {lab_pin.sym} 520 1830 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 520 1800 0 0 {name=l91 lab=vss}
T {rail switch, about 15 ohm} 440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MPVhigh l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 0 {name=l92 lab=vctrl_high_p}
C {lab_pin.sym} 980 1800 0 0 {name=l93 lab=high_b}
C {lab_pin.sym} 1020 1770 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1020 1800 0 0 {name=l95 lab=vdd}
T {rail switch, about 15 ohm} 940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RUVhigh w=2e-6 l=3.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l96 lab=vctrl_high_p}
C {lab_pin.sym} 1500 1830 0 0 {name=l97 lab=vctrl}
T {upper leg, 0.73 VDD from 420 ohm} 1440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=RDVhigh w=2e-6 l=11.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1770 0 0 {name=l98 lab=vctrl}
C {lab_pin.sym} 2000 1830 0 0 {name=l99 lab=vctrl_high_n}
T {lower leg} 1940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1800 0 0 {name=MNVhigh l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 0 {name=l100 lab=vctrl_high_n}
C {lab_pin.sym} 2480 1800 0 0 {name=l101 lab=high}
C {lab_pin.sym} 2520 1830 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2520 1800 0 0 {name=l103 lab=vss}
T {rail switch, about 15 ohm} 2440 1850 0 0 0.2 0.2 {}
T {wire loads} 0 2040 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l104 lab=in}
C {lab_pin.sym} 0 2130 0 0 {name=l105 lab=vss}
T {pump output wire} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2100 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 2070 0 0 {name=l106 lab=vctrl}
C {lab_pin.sym} 500 2130 0 0 {name=l107 lab=vss}
T {control wire to the oscillator} 440 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2100 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 0 {name=l108 lab=c1}
C {lab_pin.sym} 1000 2130 0 0 {name=l109 lab=vss}
T {wire to the large capacitor} 940 2150 0 0 0.2 0.2 {}
