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
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {Coupled line segment, outside the drawn cells. The kit has no line model, so ideal L, K, R and C stand in here and nowhere else.} -400 -800 0 0 0.2 0.2 {}
T {Geometry: two TopMetal2 strips (3.0 um thick, 11 mohm/sq), 30 um wide, 20 um apart, 1.15 mm a segment, over the substrate.} -400 -760 0 0 0.2 0.2 {}
T {C from the kit's Magic coefficients for metal7: 3.233 aF/um2 and 31.175 aF/um to substrate, the inner edges partly shielded by the other strip (Magic extract of the pair: 148.15 fF/mm a strip), and 227.323 aF/um / (20 um + 1.893 um) = 10.38 fF/mm between the strips.} -400 -720 0 0 0.2 0.2 {}
T {L from the same cross-section in oxide (er 4.1): L'C' = er/c2 for each mode, odd 0.2701 nH/mm (C 168.9 fF/mm), even 0.3079 nH/mm (C 148.15 fF/mm). Self L = mean, M = half the difference. The free-space two-wire L is larger, but with these C it would put the bare line below the oxide bound.} -400 -680 0 0 0.2 0.2 {}
T {R is the AC resistance at 3.6 GHz: skin depth 1.52 um at 27 C, current on both faces, effective thickness 2d(1 - exp(-t/2d)) = 1.91 um, 0.576 ohm/mm. Odd-mode Q 10.6 at 27 C.} -400 -640 0 0 0.2 0.2 {}
C {ind.sym} 0 0 0 0 {name=L1 m=1 value=0.332n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=na}
T {1.15 mm at 0.2890 nH/mm self inductance, rounded down} 50 -20 0 0 0.2 0.2 {}
C {ind.sym} 0 200 0 0 {name=L2 m=1 value=0.332n}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=b1}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=nb}
T {same as L1 on line b} 50 180 0 0 0.2 0.2 {}
C {k.sym} 300 100 0 0 {name=K1 K=0.065 L1=L1 L2=L2}
T {M / L = 0.0189 / 0.2890: the substrate takes most of the return, so the strips couple weakly; odd-mode loop 0.621 nH} 350 80 0 0 0.2 0.2 {}
C {res.sym} 0 400 0 0 {name=R1 m=1 value="0.66 tc1=3.10e-3 tc2=-5.7e-7"}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=na}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=a2}
T {1.15 mm at 0.576 ohm/mm; tc1 and tc2 fit the AC resistance over -40 to 125 C from aluminium's 3.9e-3/K with the skin depth's own drift (x1.30 at 125 C, x0.79 at -40 C)} 50 380 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=R2 m=1 value="0.66 tc1=3.10e-3 tc2=-5.7e-7"}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=b2}
T {same as R1 on line b} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C1 model=cparasitic C=85.1f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {half of line a to substrate, 148.15 fF/mm over 1.15 mm, at each end} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=C2 model=cparasitic C=85.1f spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l11 lab=b1}
C {lab_pin.sym} 600 230 0 0 {name=l12 lab=vss}
T {same as C1 on line b} 650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=C3 model=cparasitic C=85.1f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 600 430 0 0 {name=l14 lab=vss}
T {other half of line a} 650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C4 model=cparasitic C=85.1f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l15 lab=b2}
C {lab_pin.sym} 600 630 0 0 {name=l16 lab=vss}
T {other half of line b} 650 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C5 model=cparasitic C=5.97f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=b1}
T {half of the 10.38 fF/mm between the strips, at each end} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C6 model=cparasitic C=5.97f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 1000 230 0 0 {name=l20 lab=b2}
T {same as C5} 1050 180 0 0 0.2 0.2 {}
