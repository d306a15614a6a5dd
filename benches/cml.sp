* ============================================================================
* cml.sp  CML 2/3 stage and shifter over stepped input frequency
* ============================================================================
* The line's two nodes at the divider tap are sinusoids through the oscillator's divider tap buffers
* (rtw_dbuf) and 15 fF of wire each, as in the chain. The input frequency steps by 0.2 GHz from
* 3.0 GHz to 4.0 GHz and by 50 MHz from there to 4.7 GHz, 12 ns a step, phase-continuous. A counter
* on the output raises modin for one output cycle in eight, as the chain's next cell does once a
* chain cycle, and holds p low for eight output cycles in 32, so the stage is told to divide by 3
* about once in every 17 input cycles and by 2 otherwise.

* The lead lets the stage start, near 10 ns at slow, and the first CMOS cell after it settle.
.param amp={0.385*vdd}
.param fstart=3.0e9 fcoarse=0.2e9 coarse=5 ffine=0.05e9 tstep=12n tlead=14n steps=20

* ---------------------------------------------------------------- supplies
* The shifter has a supply of its own, so its current is read alone.
vdd    vdd    0 pwl(0 0 0.5n {vdd})
vshift vshift 0 pwl(0 0 0.5n {vdd})
vbuf   vbuf   0 pwl(0 0 0.5n {vdd})

* ---------------------------------------------------------------- input: stepped frequency
* kstep is -1 in the lead and then counts the steps. The phase (cycles) is the lead's plus the
* whole steps' plus the current step's share; the whole steps sum in closed form, since the
* frequency is linear in the step index below and above the coarse range.
bstep   kstep  0 v = max(-1, min(steps - 1, floor((time - tlead)/tstep)))
bindex  index  0 v = max(0, v(kstep))
bfine   fine   0 v = max(0, v(index) - coarse)
bfreq   freq   0 v = fstart + fcoarse*min(v(index), coarse) + ffine*v(fine)
bphase  phase  0 v = fstart*tlead
+                  + tstep*(fstart*v(index) + fcoarse*(v(index)*(v(index) - 1) - v(fine)*(v(fine) - 1))/2
+                           + ffine*v(fine)*(v(fine) - 1)/2)
+                  + v(freq)*(time - tlead - tstep*v(index))
blinep  linep  0 v = vdd/2 + amp*sin(2*pi*v(phase))
blinen  linen  0 v = vdd/2 - amp*sin(2*pi*v(phase))

* ---------------------------------------------------------------- tap buffers and wire
xbufp linep ckp vbuf 0 rtw_dbuf
xbufn linen ckn vbuf 0 rtw_dbuf
xwckp ckp 0 cparasitic C=15f
xwckn ckn 0 cparasitic C=15f

* ---------------------------------------------------------------- stage, bias, shifter
xbias  ibias0 ibias1 vdd 0 cml_bias
xdut   ckp ckn modin p outp outn ibias0 vdd 0 cml_div23
xwqp   outp 0 cparasitic C=10f
xwqn   outn 0 cparasitic C=10f
xshift outp outn ck1 ibias1 vshift 0 cml2cmos
xwck1  ck1 0 cparasitic C=10f

* ---------------------------------------------------------------- first CMOS cell as the load
* Its modulus input is tied high and its program bit low, so it divides by 2.
xload ck1 vbuf 0 ck2 modout vbuf 0 div23
xwck2 ck2 0 cparasitic C=10f
xwmod modout 0 cparasitic C=10f

* ---------------------------------------------------------------- modulus commands
* The output is read differentially by the bench's own comparator, so the command pattern follows
* the stage itself even where the shifter fails.
bsense sense 0 v = v(outp) - v(outn)
asense [sense] [dout] sense_bridge
.model sense_bridge adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
ahigh dhigh command_high
.model command_high d_pullup
acount0 dhigh dout  null null dq0 dq0n count_ff
acount1 dhigh dq0n  null null dq1 dq1n count_ff
acount2 dhigh dq1n  null null dq2 dq2n count_ff
acount3 dhigh dq2n  null null dq3 dq3n count_ff
acount4 dhigh dq3n  null null dq4 dq4n count_ff
.model count_ff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
amod  [dq0 dq1 dq2] dmod  command_and
ap    [dq3 dq4]     dpn   command_nand
.model command_and  d_and(rise_delay=1p fall_delay=1p)
.model command_nand d_nand(rise_delay=1p fall_delay=1p)
adrive [dmod dpn] [wmod wp] command_dac
.model command_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
rmod  wmod  wmodb 1k
rp    wp    wpb   1k
xmod  modin wmodb vbuf 0 sg13g2_buf_1
xp    p     wpb   vbuf 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save time v(kstep) v(freq) v(ckp) v(ckn) v(outp) v(outn) v(ck1) v(ck2) v(modin) v(p) i(vdd) i(vshift)
* stop: tlead + steps*tstep
tran 5p 254n 0 5p uic
rusage time
wrdata cml.dat v(kstep) v(freq) v(ckp) v(ckn) v(outp) v(outn) v(ck1) v(ck2) v(modin) v(p) i(vdd) i(vshift)
.endc

.end
