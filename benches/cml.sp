* cml.sp  CML 2/3 stage: highest input frequency that divides right by 2 and by 3
* ============================================================================
* The line's two nodes at the divider tap are sinusoids through the oscillator's divider tap buffers
* (rtw_dbuf) and 15 fF of wire each, as in the chain. The input frequency steps from 3.0 GHz up by
* 0.2 GHz every 16 ns, phase-continuous. The stage's output is loaded by cml2cmos and 10 fF of wire.
* A counter on the output raises modin for one output cycle in eight, as the chain's next cell does
* once a chain cycle, and holds p low for eight output cycles in 32, so the stage is told to divide
* by 3 about once in every 17 input cycles and by 2 otherwise.
* benches/cml_post.py reads cml.dat and prints f_max_ghz.
* ============================================================================

.param vdd=1.2
.param amp={0.385*vdd}
.param fstart=3.0e9 fstep=0.2e9 tstep=16n tlead=12n steps=11

* ---------------------------------------------------------------- supplies
vdd   vdd   0 pwl(0 0 0.5n {vdd})
vbe   vbe   0 pwl(0 0 0.5n {vdd})

* ---------------------------------------------------------------- input: stepped frequency
* kstep is -1 in the lead and then counts the steps; the phase (cycles) adds each whole step's
* excess over fstart
bk    kstep 0 v = max(-1, min(steps - 1, floor((time - tlead)/tstep)))
bkk   kk    0 v = max(0, v(kstep))
bfreq freq  0 v = fstart + fstep*v(kk)
bphase phase 0 v = fstart*time + fstep*(tstep*v(kk)*(v(kk) - 1)/2 + v(kk)*(time - tlead - tstep*v(kk)))
bsa   sa    0 v = vdd/2 + amp*sin(2*pi*v(phase))
bsb   sb    0 v = vdd/2 - amp*sin(2*pi*v(phase))

* ---------------------------------------------------------------- tap buffers and wire
xbufa sa ckp vbe 0 rtw_dbuf
xbufb sb ckn vbe 0 rtw_dbuf
xwckp ckp 0 cparasitic C=15f
xwckn ckn 0 cparasitic C=15f

* ---------------------------------------------------------------- stage, bias, shifter
xbias ibias0 ibias1 vdd 0 cml_bias
xdut  ckp ckn modin p outp outn ibias0 vdd 0 cml_div23
xwqp  outp 0 cparasitic C=10f
xwqn  outn 0 cparasitic C=10f
xshift outp outn ck1 ibias1 vdd 0 cml2cmos
xwck1 ck1 0 cparasitic C=10f
xload ck1 ck1b vbe 0 sg13g2_inv_1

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
xmod  modin wmodb vbe 0 sg13g2_buf_1
xp    p     wpb   vbe 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save time v(kstep) v(freq) v(ckp) v(ckn) v(outp) v(outn) v(ck1) v(modin) v(p) i(vdd)
* stop: tlead + steps*tstep
tran 4p 188n 0 4p uic
rusage time
wrdata cml.dat v(kstep) v(freq) v(ckp) v(ckn) v(outp) v(outn) v(ck1) v(modin) v(p) i(vdd)
.endc

.end
