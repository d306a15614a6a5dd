* ============================================================================
* pll_analog.sp  analog top level of the clock generator
* ============================================================================
* The pump and its bias have separate enables, so the bias and the pump's
* dummy can stay settled while the pump itself is parked.

.subckt pll_analog ref hold pump_en bias_en preset sel1 sel0 code2 code1 code0
+ band3 band2 band1 band0 p3 p2 p1 p0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 divp divn fb miss pump vctrl
+ vdd_osc vdd_div vdd_cp vss

* ---------------------------------------------------------------- oscillator
xosc vctrl band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 divp divn vdd_osc vss rtw_osc

* ---------------------------------------------------------------- divider
xdiv divp divn p3 p2 p1 p0 fb vdd_div vss divider

* ---------------------------------------------------------------- detector, pump and filter
xpfd  ref fb hold up dn miss vdd_cp vss pfd
xcp   up dn pump_en pump ibias code2 code1 code0 vdd_cp vss cp
xbias bias_en ibias vdd_cp vss cp_bias
xlpf  pump vctrl preset sel1 sel0 vdd_cp vss lpf

* ---------------------------------------------------------------- wires between the blocks
* FB is loaded here and not in the divider, so the divider's own bench adds it.
xwdivp divp  vss cparasitic C=15f
xwdivn divn  vss cparasitic C=15f
xwfb   fb    vss cparasitic C=15f
xwmiss miss  vss cparasitic C=10f
xwup   up    vss cparasitic C=10f
xwdn   dn    vss cparasitic C=10f
xwbias ibias vss cparasitic C=10f

.ends pll_analog
