v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=prev_a}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=prev_b}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {Line a is driven from the complementary line of node k-2 through an RC lag. That node leads by 45 degrees in a forward wave, so the lagged injection falls in phase with line a, while a backward wave sees it in quadrature and gets almost no gain. The cell is placed beside node k-1, so its input wires and its output wires each run one segment, 1.15 mm.} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.75e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=prev_b}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ga}
T {0.75 um wide, 3.5 um of rppd into the gates of M1 and M2: two thirds of the resistance for 1.5 times the gate, so the lag stays near 46 degrees at 3.6 GHz and the injection meets line a in phase (backward starts turn forward, osc bench, row rotation)} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=0.75e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=prev_a}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=gb}
T {same as R1 for line b} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ga}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {twice the nmos, trip point at the line common mode} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l9 lab=a}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 320 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l12 lab=vss}
T {1.5 times the second cut's 6 um, with the doubled gain cells: at 6 um a backward start at tt held for the whole 30 ns run, and at 12 um the oscillator drew 2.5 mW more (design failures 9.3)} 350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M3 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=gb}
C {lab_pin.sym} 720 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=vdd}
T {mirror of M1} 750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M4 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l17 lab=b}
C {lab_pin.sym} 680 200 0 0 {name=l18 lab=gb}
C {lab_pin.sym} 720 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l20 lab=vss}
T {mirror of M2} 750 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l21 lab=ga}
C {lab_pin.sym} 1100 30 0 0 {name=l22 lab=vss}
T {gate wire, a few um: the lag resistors sit at the gates, so the long input wire stays on the line side} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l23 lab=gb}
C {lab_pin.sym} 1100 230 0 0 {name=l24 lab=vss}
T {same as C1} 1150 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C3 model=cparasitic C=104f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=lw1 lab=prev_a}
C {lab_pin.sym} 1500 30 0 0 {name=lw2 lab=vss}
T {input wire from node k-2, 1.15 mm of 2 um Metal5 at about 0.09 fF/um} 1550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=C4 model=cparasitic C=104f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=lw3 lab=prev_b}
C {lab_pin.sym} 1500 230 0 0 {name=lw4 lab=vss}
T {same as C3} 1550 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=C5 model=cparasitic C=104f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=lw5 lab=a}
C {lab_pin.sym} 1500 430 0 0 {name=lw6 lab=vss}
T {output wire to node k, 1.15 mm of 2 um Metal5} 1550 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=C6 model=cparasitic C=104f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=lw7 lab=b}
C {lab_pin.sym} 1500 630 0 0 {name=lw8 lab=vss}
T {same as C5} 1550 580 0 0 0.2 0.2 {}
