v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=b1}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=a2}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=b2}
T {Coupled line segment, outside the drawn cells. The kit has no line model, so ideal L, K and R stand in here and nowhere else.} -400 -600 0 0 0.2 0.2 {}
C {ind.sym} 0 0 0 0 {name=L1 m=1 value=0.87n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=na}
T {0.87 nH a line, K 0.5: odd-mode loop 0.87 nH, 17.4 ps a segment at 3.6 GHz} 50 -20 0 0 0.2 0.2 {}
C {ind.sym} 0 200 0 0 {name=L2 m=1 value=0.87n}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=b1}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=nb}
T {same as L1 on line b} 50 180 0 0 0.2 0.2 {}
C {k.sym} 300 100 0 0 {name=K1 K=0.5 L1=L1 L2=L2}
T {K 0.5: lines side by side, odd-mode L = 2 L (1 - K)} 350 80 0 0 0.2 0.2 {}
C {res.sym} 0 400 0 0 {name=R1 m=1 value=0.9}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=na}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=a2}
T {0.9 ohm a line: Q 11 of the odd mode at 3.6 GHz} 50 380 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=R2 m=1 value=0.9}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=b2}
T {same as R1 on line b} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=C1 model=cparasitic C=47.5f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 600 430 0 0 {name=l10 lab=b1}
T {half the line C of the segment at each end, between the lines; 47.5 fF centres the bands on 3.60 GHz at tt with the 140 fF of direction wires to ground on each line at each node, and reaches 1.5 bank steps beyond 3.52 and 3.68 GHz at the ss hot and ff cold crossings} 650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C2 model=cparasitic C=47.5f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l11 lab=a2}
C {lab_pin.sym} 600 630 0 0 {name=l12 lab=b2}
T {other half of the line C} 650 580 0 0 0.2 0.2 {}
