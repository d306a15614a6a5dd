v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss}
T {Fixed tank capacitance at one line node, drawn between the lines so that it follows the cap corner with the bank and the varactors.} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
T {about 7 fF: cut from 18 fF by the 10 % that the bank's unit grew, so band 15 stays in place and band 0 rises by about 45 MHz; with slow devices and passives, -40 C and 1.26 V, band 0 then runs above 3.68 GHz at mid window} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vss}
T {tap from line a} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l5 lab=b}
C {lab_pin.sym} 400 230 0 0 {name=l6 lab=vss}
T {tap from line b} 450 180 0 0 0.2 0.2 {}
