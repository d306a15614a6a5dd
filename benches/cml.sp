* ============================================================================
* cml.sp  CML 2/3 stage and shifter over stepped input frequency
* ============================================================================
* The lead lets the stage start, near 10 ns at slow, and the first CMOS cell after it settle.
.param amp={0.385*vdd}
.param fstart=3.0e9 fcoarse=0.2e9 coarse=5 ffine=0.05e9 tstep=12n tlead=14n steps=20

* ---------------------------------------------------------------- supplies
* The shifter has a supply of its own, so its current is read alone.
vdd    vdd    0 pwl(0 0 0.5n {vdd})
vshift vshift 0 pwl(0 0 0.5n {vdd})
vbuf   vbuf   0 pwl(0 0 0.5n {vdd})

* ---------------------------------------------------------------- input: stepped frequency
* Steps of 0.2 GHz from 3.0 to 4.0 GHz, then of 50 MHz to 4.7 GHz, 12 ns each and phase-continuous.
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
* As in the chain: the line's two nodes at the divider tap through the tap buffers and 15 fF each.
xbufp      linep ckp vbuf 0 rtw_dbuf
xbufn      linen ckn vbuf 0 rtw_dbuf
xwire_ckp  ckp 0 cparasitic C=15f
xwire_ckn  ckn 0 cparasitic C=15f

* ---------------------------------------------------------------- stage, bias, shifter
xbias      ibias0 ibias1 vdd 0 cml_bias
xdut       ckp ckn modin p outp outn ibias0 vdd 0 cml_div23
xwire_outp outp 0 cparasitic C=10f
xwire_outn outn 0 cparasitic C=10f
xshift     outp outn ck1 ibias1 vshift 0 cml2cmos
xwire_ck1  ck1 0 cparasitic C=10f

* ---------------------------------------------------------------- first CMOS cell as the load
* Its modulus input is tied high and its program bit low, so it divides by 2.
xload        ck1 vbuf 0 ck2 modout vbuf 0 div23
xwire_ck2    ck2 0 cparasitic C=10f
xwire_modout modout 0 cparasitic C=10f

* ---------------------------------------------------------------- modulus commands
* A counter on the output raises modin for one output cycle in eight, as the chain's next cell does
* once a chain cycle, and holds p low for eight in 32, so the stage divides by 3 about once in 17
* input cycles.
* The output is read differentially by the bench's own comparator, so the command pattern follows
* the stage itself even where the shifter fails.
bsense sense 0 v = v(outp) - v(outn)
asense [sense] [sensed] sense_bridge
.model sense_bridge adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
ahigh logic_high command_high
.model command_high d_pullup
acounter0 logic_high sensed   null null count0 count0_n count_ff
acounter1 logic_high count0_n null null count1 count1_n count_ff
acounter2 logic_high count1_n null null count2 count2_n count_ff
acounter3 logic_high count2_n null null count3 count3_n count_ff
acounter4 logic_high count3_n null null count4 count4_n count_ff
.model count_ff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
acommand_mod [count0 count1 count2] command_mod command_and
acommand_p   [count3 count4]        command_p   command_nand
.model command_and  d_and(rise_delay=1p fall_delay=1p)
.model command_nand d_nand(rise_delay=1p fall_delay=1p)
adriver [command_mod command_p] [drive_mod drive_p] command_dac
.model command_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
rdrive_mod  drive_mod drive_mod_in 1k
rdrive_p    drive_p   drive_p_in   1k
xbuffer_mod modin     drive_mod_in vbuf 0 sg13g2_buf_1
xbuffer_p   p         drive_p_in   vbuf 0 sg13g2_buf_1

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
