v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=bias}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {One bank bit, placed with m = 1, 2, 4 and 8. Bottom plates are biased through R1 and R2 from the bit's line of rtw_plate: vss when on, the mid-supply plate rail when off. The line swing coupled onto an off plate then stays between the rails, so the switch junctions stay reverse biased and the plate peak stays within the core device's rating.} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=pa}
T {about 17 fF: an on-minus-off step of 5.9 fF differential at 3.6 GHz (AC, tt), 10 % more than the 3.15 um cut, which widens the bands at their top} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=b}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=pb}
T {same as C1} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M1 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=pa}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=vss}
T {scaled with C1, so the on-state Q stays 48 at 3.6 GHz; its junctions hold an off plate to 0.71 of the line swing (AC, tt)} 350 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=pa}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=bias}
T {about 21 kohm: 0.012 mS of loss a unit bit when off (AC, tt)} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 600 230 0 0 {name=l12 lab=bias}
T {same as R1} 650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C3 model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=lw1 lab=a}
C {lab_pin.sym} 1300 30 0 0 {name=lw2 lab=vss}
T {per unit bit: its share of the bank feed from line a, 6 fF for the 15 units of a node} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=C4 model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=lw3 lab=b}
C {lab_pin.sym} 1300 230 0 0 {name=lw4 lab=vss}
T {same as C3} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=C5 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=lw5 lab=pa}
C {lab_pin.sym} 1300 430 0 0 {name=lw6 lab=vss}
T {plate to switch, per unit} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=C6 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=lw7 lab=pb}
C {lab_pin.sym} 1300 630 0 0 {name=lw8 lab=vss}
T {plate to switch, per unit} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=lw9 lab=en}
C {lab_pin.sym} 1300 830 0 0 {name=lw10 lab=vss}
T {band bit tap, per unit} 1350 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1000 0 0 {name=C8 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=lw11 lab=bias}
C {lab_pin.sym} 1300 1030 0 0 {name=lw12 lab=vss}
T {bias line from rtw_plate, per unit} 1350 980 0 0 0.2 0.2 {}
