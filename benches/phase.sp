* ============================================================================
* phase.sp  spacing of the eight buffered oscillator phases
* ============================================================================
.param band=6 level={vdd/2}
.param fdrive=3.6e9 drive=1.2m ramp=0.3n release=0.6n fall=0.1n
.include "../spice/rtw_osc.sp"

* ---------------------------------------------------------------- lock search settings
* The bank step and KVCO are round figures from the oscillator bench. The second search
* run corrects VCTRL for their error.
.csparam mid={vdd/2}
.csparam low={0.3}
.csparam high={vdd - 0.3}
.csparam target={3.6e9}
.csparam bankstep={20e6}
.csparam kvco={0.29e9}

* ---------------------------------------------------------------- oscillator
* VCTRL through the filter's output impedance, band lines from buffered register outputs
vdd    vdd    0 {vdd}
vctl   ctl    0 {level}
rctl   ctl    vctrl 100
cctl   vctrl  0 1p
vband3 drive3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband2 drive2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband1 drive1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 drive0 0 {vdd*(band - 2*floor(band/2))}
rband3 drive3 band3 200
rband2 drive2 band2 200
rband1 drive1 band1 200
rband0 drive0 band0 200
xosc   vctrl band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 divp divn vdd 0 rtw_osc

* ---------------------------------------------------------------- phase taps
cload0 ck0 0 30f
cload1 ck1 0 30f
cload2 ck2 0 30f
cload3 ck3 0 30f
cload4 ck4 0 30f
cload5 ck5 0 30f
cload6 ck6 0 30f
cload7 ck7 0 30f

* ---------------------------------------------------------------- divider taps
* The first CML 2/3 stage and its bias on a supply of their own, as in the oscillator bench.
vdiv     vdd_div 0 {vdd}
xwdivp   divp    0 cparasitic C=15f
xwdivn   divn    0 cparasitic C=15f
xdivbias divb0 divb1 vdd_div 0 cml_bias
xdiv     divp divn 0 vdd_div divqp divqn divb0 vdd_div 0 cml_div23
xwdivqp  divqp   0 cparasitic C=10f
xwdivqn  divqn   0 cparasitic C=10f
xwdivb0  divb0   0 cparasitic C=15f

* ---------------------------------------------------------------- forward wave
* A line of inductors can't be preset by node voltages alone, so currents at 3.6 GHz build a
* forward wave (node k lags node k-1 by 22.5 deg) for 0.6 ns and then let go. At 1.2 mA the
* line is near full swing by then even at slow.
.func envelope(t) {t < ramp ? 0.5 - 0.5*cos(pi*t/ramp) : (t < release - fall ? 1 : (t < release ? 0.5 + 0.5*cos(pi*(t - release + fall)/fall) : 0))}
bwavea0 0 xosc.a0 i={drive}*envelope(time)*sin(2*pi*fdrive*time - 0*pi/8)
bwaveb0 0 xosc.b0 i=-{drive}*envelope(time)*sin(2*pi*fdrive*time - 0*pi/8)
bwavea1 0 xosc.a1 i={drive}*envelope(time)*sin(2*pi*fdrive*time - 1*pi/8)
bwaveb1 0 xosc.b1 i=-{drive}*envelope(time)*sin(2*pi*fdrive*time - 1*pi/8)
bwavea2 0 xosc.a2 i={drive}*envelope(time)*sin(2*pi*fdrive*time - 2*pi/8)
bwaveb2 0 xosc.b2 i=-{drive}*envelope(time)*sin(2*pi*fdrive*time - 2*pi/8)
bwavea3 0 xosc.a3 i={drive}*envelope(time)*sin(2*pi*fdrive*time - 3*pi/8)
bwaveb3 0 xosc.b3 i=-{drive}*envelope(time)*sin(2*pi*fdrive*time - 3*pi/8)
bwavea4 0 xosc.a4 i={drive}*envelope(time)*sin(2*pi*fdrive*time - 4*pi/8)
bwaveb4 0 xosc.b4 i=-{drive}*envelope(time)*sin(2*pi*fdrive*time - 4*pi/8)
bwavea5 0 xosc.a5 i={drive}*envelope(time)*sin(2*pi*fdrive*time - 5*pi/8)
bwaveb5 0 xosc.b5 i=-{drive}*envelope(time)*sin(2*pi*fdrive*time - 5*pi/8)
bwavea6 0 xosc.a6 i={drive}*envelope(time)*sin(2*pi*fdrive*time - 6*pi/8)
bwaveb6 0 xosc.b6 i=-{drive}*envelope(time)*sin(2*pi*fdrive*time - 6*pi/8)
bwavea7 0 xosc.a7 i={drive}*envelope(time)*sin(2*pi*fdrive*time - 7*pi/8)
bwaveb7 0 xosc.b7 i=-{drive}*envelope(time)*sin(2*pi*fdrive*time - 7*pi/8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* ---------------------------------------------------------------- lock search
* Two short runs. The first picks the band from the frequency at mid window, at 50 steps a
* cycle. The second sets VCTRL within the band at the phase run's 200 steps a cycle, because
* the step alone moves the frequency by up to 40 MHz. Control variables carry the choice across
* the runs, because each run opens a plot of its own.
set code = 6
set level = $&mid
tran 5p 1.6n 0 5p
rusage time
meas tran tfirst when v(xosc.a0)=v(xosc.b0) rise=1 td=0.8n
meas tran tlast when v(xosc.a0)=v(xosc.b0) rise=3 td=0.8n
let found = 2/(tlast - tfirst)
let shown = found/1e9
echo search_mid_ghz = $&shown
let code = $code + floor((found - target)/bankstep + 0.5)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
let level = $level + (target - found + (code - $code)*bankstep)/kvco
if level < low
  let level = low
end
if level > high
  let level = high
end
set code = $&code
set level = $&level
alterparam band = $code
alterparam level = $level
reset
tran 1.389p 1.6n 0 1.389p
rusage time
meas tran tfirst when v(xosc.a0)=v(xosc.b0) rise=1 td=0.8n
meas tran tlast when v(xosc.a0)=v(xosc.b0) rise=3 td=0.8n
let found = 2/(tlast - tfirst)
let shown = found/1e9
echo search_band_ghz = $&shown
let level = $level + (target - found)/kvco
if level < low
  let level = low
end
if level > high
  let level = high
end
set level = $&level
alterparam level = $level
reset

* ---------------------------------------------------------------- phase run
* The spacing has settled 2.3 ns after the start, and the last three cycles are read.
save time v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)
tran 1.389p 3.2n 0 1.389p
rusage time
wrdata 'phase.dat' v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)
echo lock_band = $code
echo lock_vctrl_v = $level
.endc

.end
