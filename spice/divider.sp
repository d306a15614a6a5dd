* ============================================================================
* divider.sp  feedback divider, ratio 16 + P
* ============================================================================

.subckt divider ckp ckn p3 p2 p1 p0 fb vdd vss

* ---------------------------------------------------------------- bias
xbias ibias0 ibias1 vdd vss cml_bias

* ---------------------------------------------------------------- first cell, CML
xcml  ckp ckn mod1 p0 q0p q0n ibias0 vdd vss cml_div23
xshift q0p q0n ck1 ibias1 vdd vss cml2cmos

* ---------------------------------------------------------------- CMOS cells
* The last cell's modin is tied high; its output is FB.
x1 ck1 mod2 p1 ck2 mod1 vdd vss div23
x2 ck2 mod3 p2 ck3 mod2 vdd vss div23
x3 ck3 vdd  p3 fb  mod3 vdd vss div23

* ---------------------------------------------------------------- wires between the cells
xwq0p  q0p    vss cparasitic C=10f
xwq0n  q0n    vss cparasitic C=10f
xwck1  ck1    vss cparasitic C=10f
xwck2  ck2    vss cparasitic C=10f
xwck3  ck3    vss cparasitic C=10f
xwmod1 mod1   vss cparasitic C=10f
xwmod2 mod2   vss cparasitic C=10f
xwmod3 mod3   vss cparasitic C=10f
xwb0   ibias0 vss cparasitic C=15f
xwb1   ibias1 vss cparasitic C=15f

.ends divider
