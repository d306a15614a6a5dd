v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=hold}
C {opin.sym} -400 120 0 0 {name=p4 lab=up}
C {opin.sym} -400 160 0 0 {name=p5 lab=dn}
C {opin.sym} -400 200 0 0 {name=p8 lab=miss}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
T {phase detector flip-flops} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=reset_d}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=up}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=up_b}
T {kit flip-flop, D tied high} -60 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 0 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 -20 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 410 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 410 20 0 0 {name=l8 lab=reset_d}
C {lab_pin.sym} 590 -20 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 590 0 0 0 {name=l10 lab=dn_b}
T {same cell as xup so both paths match} 440 50 0 0 0.2 0.2 {}
T {reset} 0 240 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 0 300 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 260 0 0 {name=l11 lab=up}
C {lab_pin.sym} -80 300 0 0 {name=l12 lab=dn}
C {lab_pin.sym} -80 340 0 0 {name=l13 lab=hold}
C {lab_pin.sym} 80 300 0 0 {name=l14 lab=reset_b}
T {one gate from up and dn to reset} -60 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 440 0 0 {name=xdelay VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 440 0 0 {name=l15 lab=reset_b}
C {lab_pin.sym} 40 440 0 0 {name=l16 lab=reset_d}
T {reset delay: holds reset after the first output clears, so the later flip-flop clears fully at slow} -60 470 0 0 0.2 0.2 {}
T {phase window} 1000 -60 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 0 0 0 {name=xearly VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 -20 0 0 {name=l17 lab=ref_early}
C {lab_pin.sym} 910 0 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 910 20 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1090 -20 0 0 {name=l20 lab=early}
C {lab_pin.sym} 1090 0 0 0 {name=l21 lab=early_b}
T {DN already high at the REF edge (FB leads), sampled one short delay cell late so that the window stays narrow enough at slow; the smallest flip-flop} 940 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1000 200 0 0 {name=xwait1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 200 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 1040 200 0 0 {name=l23 lab=ref_early}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 200 0 0 {name=xwait2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 200 0 0 {name=l24 lab=ref_early}
C {lab_pin.sym} 1240 200 0 0 {name=l25 lab=ref_wait1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1400 200 0 0 {name=xwait3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 200 0 0 {name=l26 lab=ref_wait1}
C {lab_pin.sym} 1440 200 0 0 {name=l27 lab=ref_wait2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 200 0 0 {name=xwait4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 200 0 0 {name=l28 lab=ref_wait2}
C {lab_pin.sym} 1640 200 0 0 {name=l29 lab=ref_wait3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 200 0 0 {name=xwait5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 200 0 0 {name=l30 lab=ref_wait3}
C {lab_pin.sym} 1840 200 0 0 {name=l31 lab=ref_wait4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2000 200 0 0 {name=xwait6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 200 0 0 {name=l32 lab=ref_wait4}
C {lab_pin.sym} 2040 200 0 0 {name=l33 lab=ref_wait5}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2200 200 0 0 {name=xwait7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2160 200 0 0 {name=l34 lab=ref_wait5}
C {lab_pin.sym} 2240 200 0 0 {name=l35 lab=ref_late}
T {window delay: the kit's delay cells, short, five long and the shortest, the fewest that pass the longest UP in lock at fast with 0.1 ns to spare while a loop 1000 ppm slow still misses within 256 cycles at slow (window rows of the detector bench)} 940 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 1000 400 0 0 {name=xbusy VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 360 0 0 {name=l36 lab=up}
C {lab_pin.sym} 940 400 0 0 {name=l37 lab=dn}
C {lab_pin.sym} 940 440 0 0 {name=l38 lab=early}
C {lab_pin.sym} 1060 400 0 0 {name=l39 lab=busy}
T {UP or DN still high, or FB led: smallest OR, light load on UP and DN} 940 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 0 0 0 {name=xlate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 -20 0 0 {name=l40 lab=ref_late}
C {lab_pin.sym} 1410 0 0 0 {name=l41 lab=busy}
C {lab_pin.sym} 1410 20 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1590 -20 0 0 {name=l43 lab=miss}
C {lab_pin.sym} 1590 0 0 0 {name=l44 lab=miss_b}
T {miss of this cycle, held until the next window edge for the logic to read at the next REF edge} 1440 50 0 0 0.2 0.2 {}
T {wire loads} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=up}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=vss}
T {up wire to the pump} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l47 lab=dn}
C {lab_pin.sym} 500 630 0 0 {name=l48 lab=vss}
T {dn wire to the pump} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l49 lab=reset_b}
C {lab_pin.sym} 1000 630 0 0 {name=l50 lab=vss}
T {gate to delay wire} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l51 lab=reset_d}
C {lab_pin.sym} 1500 630 0 0 {name=l52 lab=vss}
T {reset wire to both flip-flops} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l53 lab=ref}
C {lab_pin.sym} 2000 630 0 0 {name=l54 lab=vss}
T {REF wire inside the cell} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 600 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l55 lab=fb}
C {lab_pin.sym} 2500 630 0 0 {name=l56 lab=vss}
T {FB wire inside the cell} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 600 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 570 0 0 {name=l57 lab=ref_late}
C {lab_pin.sym} 3500 630 0 0 {name=l58 lab=vss}
T {delayed REF to the window flip-flop} 3440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 600 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 570 0 0 {name=l59 lab=early}
C {lab_pin.sym} 4000 630 0 0 {name=l60 lab=vss}
T {lead flag to the OR} 3940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 600 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4500 570 0 0 {name=l61 lab=busy}
C {lab_pin.sym} 4500 630 0 0 {name=l62 lab=vss}
T {OR to the window flip-flop} 4440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5000 600 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5000 570 0 0 {name=l63 lab=miss}
C {lab_pin.sym} 5000 630 0 0 {name=l64 lab=vss}
T {miss wire to the logic's synchronizer} 4940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5800 600 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5800 570 0 0 {name=l65 lab=ref_wait1}
C {lab_pin.sym} 5800 630 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6100 600 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6100 570 0 0 {name=l67 lab=ref_wait2}
C {lab_pin.sym} 6100 630 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6400 600 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6400 570 0 0 {name=l69 lab=ref_wait3}
C {lab_pin.sym} 6400 630 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6700 600 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6700 570 0 0 {name=l71 lab=ref_wait4}
C {lab_pin.sym} 6700 630 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7000 600 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 7000 570 0 0 {name=l73 lab=ref_wait5}
C {lab_pin.sym} 7000 630 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7400 600 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7400 570 0 0 {name=l75 lab=ref_early}
C {lab_pin.sym} 7400 630 0 0 {name=l76 lab=vss}
T {between abutted delay cells, and to the lead flip-flop} 5740 650 0 0 0.2 0.2 {}
