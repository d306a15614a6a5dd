.. ===========================================================================
.. failures.rst  design failures met, with cause and fix
.. ===========================================================================

===============
Design failures
===============

Each note gives what failed, its cause and the fix that the design now carries. Figures come from transistor
schematics (kit models, junction areas, estimated wire loads) unless a note says model. Unless a note names a
bench run, they come from trial decks of that block, run outside CI while it was designed. Those trial decks were
not kept, so such a figure can be reproduced only by the bench that now covers the case.

1 Oscillator
============

1.1 Standing wave without direction control
-------------------------------------------

A first ring of eight tail-less cells and no direction control settled into a standing wave: the taps came out 0 or
180° apart. The two rotations see the same gain, and a kick excites both. The direction cells of ``rtw_dir`` inject
from an earlier node through an RC lag, which gives the forward wave more gain than the backward one (see 1.7 for
the node that the lag must be matched to).

1.2 Direction cell biased from the lines
----------------------------------------

A direction cell whose gates were biased by resistors to lines a and b joined the lines through about 2 kΩ and
added 0.5 mS of differential loss, and the ring stopped oscillating. The bias resistors were removed. The cell now
takes its gate drive from the tap node through its RC lag alone, so no resistor joins the two lines.

1.3 Narrow gain cells
---------------------

A cell of 3 µm NMOS and 6 µm PMOS passes only 160 µA at the 0.6 V common mode and gives −0.6 mS, below the line
loss once the direction cells are added. The gain cells were widened.

1.4 Non-quasi-static varactor model
-----------------------------------

With ``sg13_lv_nmos`` at ``rfmode=1`` the oscillator bench stopped with "timestep too small" on the sharp edges of a
start at the fast corner. The varactor then used the quasi-static model (``rfmode=0``), and the ``varactor`` bench
bounded its deviation from ``rfmode=1`` at every corner (rows ``varactor_model_c`` and ``varactor_model_loss``): less
capacitance, and a sixth of the loss. A start at ss, 1.14 V, −40 °C with ``rfmode=1`` (trial deck) took 12 % longer
than with the quasi-static model, so the start-up margin was thinner than the ``startup`` bench showed. The
quasi-static model was kept because ``rfmode=1`` doubled the oscillator bench's CPU. The third cut runs the
oscillator, start-up, varactor and noise benches on ``rfmode=1`` (9.4 and 10.4).

1.5 Direction devices too small
-------------------------------

With 14 µm NMOS and 28 µm PMOS direction devices, a backward wave started at a tenth of full swing stayed backward
at tt (315° between taps, oscillator bench). Devices of 16 µm and 32 µm turned it forward at tt and slow, but at
fast it still stayed backward. Wider devices feed the backward wave as well, so width was not the fix (1.7).

1.6 Power above its row
-----------------------

The first ``loop`` bench run at tt (``signoff sim``, schematic) gave 28.60 mW (oscillator 24.55, divider 3.69, pump 0.36), above the 28 mW of
the power row. The dummy buffers on nodes 3, 5 and 7 each drove 30 fF that nothing reads: about 0.16 mW each at
3.6 GHz, 0.93 mW for the six. The loads were removed; a dummy still loads its line node as a tap buffer does, since
its first inverter isolates the output.

1.7 Injection from the previous node feeds both rotations
---------------------------------------------------------

At fast a backward start at a tenth of full swing held at 315° and ran at 2.83 GHz, outside every band. Each
direction cell took node k−1 through a 41° RC lag. Against the 22.5° spacing of the line nodes, that left the forward
wave 18.5° off the injection and the backward wave 63.5° off, so both gained. Each cell now takes node k−2, with
lines a and b swapped across the Möbius joint for cells 0 and 1, through a lag of 46° at 3.6 GHz (AC, tt). The
backward wave then sees the injection in quadrature, and backward starts turned forward at tt, slow and fast (``osc``
bench, row ``rotation``). The direction devices shrank from 16/32 µm to 6/12 µm, and the tank was retuned for the
95 fF of reactive load a side that the old injection had added.

1.8 No start at ss, 1.14 V, −40 °C
----------------------------------

A kick at band 8 and mid window decayed to nothing at ss, 1.14 V and −40 °C, and the supply drew 1.8 mA. The
tail-less cells had their gates at mid rail, where Vtn + \|Vtp\| at ss and cold leaves them nearly off. The gates of
``rtw_gm`` are now AC-coupled by cap_cmim and biased through rppd from a resistor-fed reference pair in
``rtw_vbias``, so their current holds over the corners. Band 15, the slowest to start, then started within the limit
of row ``osc_start`` at ss, 1.14 V, −40 °C (``startup`` bench). The row now judges a start at −40 and 125 °C at every
corner (10.1).

1.9 Divided rail for the off bank plates
----------------------------------------

The off plates of the bank sat at VDD with the line coupled in and peaked above the device's 1.6 V at fast. A divided
plate rail held the peaks at 1.40 V, but when a bit turned off the rail sagged from 0.9 to 0.6 V, and the minimum
PMOS, with its body at VDD, took tens of ns to charge the plates. The ``osc`` bench then read bands 15 MHz low. The
plates went back to VDD, and the rating stayed open until the plate rail of 9.5.

1.10 Time steps of the seeded noise
-----------------------------------

Seeded noise currents with 10 ps PWL breakpoints halved the time step of the 30 ns backward start, which took
3 CPU minutes. The noise now steps every 50 ps and lasts for the first 10 ns only.

1.11 No reference cycle in the last window
------------------------------------------

With line C at 53 fF the ``osc`` bench at slow stopped with "no complete reference cycle opens in the window" in the
last window of a run, while the lines were at full swing. Each run ended 50 ps after its last 0.5 ns window, so the
cycle that a late ck0 edge opened there never closed. The line C went to 54 fF for the band centres, and each sweep
now runs 0.4 ns past its last window (commit 37ba9a6), so that cycle closes.

1.12 Off plates swing more with a larger bank unit
--------------------------------------------------

Widening the bank for the crossings with the switch scaled in step (3.08 µm unit, 4.1 µm switch) raised the off
plates' swing from 0.711 to 0.724 of the line's (AC of the cell, tt), because the plate's wire and the bias
resistor's capacitance stay fixed while the unit grows. The 3.15 µm unit now has a 5.0 µm switch, which brings the
swing back to 0.709 and raises the on-state Q from 40 to 48.

2 Pump, detector and filter
===========================

2.1 Reset path of the PFD
-------------------------

Three inverters in the reset path gave a 478 ps reset pulse, because the kit flip-flop's reset-to-Q delay alone is
280 ps at tt. A single ``sg13g2_a21oi_2`` then formed the reset with no added delay, for 362 ps, but it let the
reset go as soon as the first flip-flop cleared, while the other could still be clearing. A ``sg13g2_buf_2``
between the gate and the flip-flops' resets now holds the reset past the later output at every corner (``pfd``
bench, row ``pfd_reset_margin``). The reset delay of about 150 ps in the Architecture (section 3) is not reachable
with the kit flip-flop.

2.2 Weak steering drivers
-------------------------

With ``sg13g2_nand2_1`` driving the steering switches, a 150 ps UP pulse delivered no charge. The switches are now
driven by ``sg13g2_nand2_2`` and ``sg13g2_inv_4`` or ``sg13g2_inv_2``, for 12 fC.

2.3 Dummy follower at the top of the window
-------------------------------------------

Narrow PMOS loads pushed the follower's NMOS input pair into triode, and the dummy sat 70 mV below the output at the
top of the window. Wider loads (64/1 µm) and a narrower input pair bring it within about 20 mV.

2.4 Preset through transmission gates
-------------------------------------

A transmission gate passing mid window measured 1.38 kΩ in the slow-cold crossing, above the 600 Ω that the preset
needs. Each tap is now a divider switched at the rails, at most 475 Ω.

2.5 Offset of the bias amplifier
--------------------------------

The bias amplifier's offset was 1.5 to 2.6 % and moved with the corner. Mirror loads sized so that their Vgs matches
the output gate bring it to 0.1 to 0.6 %.

2.6 Pump current over the window
--------------------------------

Sink devices 4 µm long still lost about 13 % of current over 0.6 V of drain voltage. The PMOS diode was made 4 %
wider to centre the match, which leaves 4 to 7 % at the window edges.

3 Behavioural model
===================

3.1 Divider as an integrated FB phase
-------------------------------------

Integrating the FB phase at f/N, with the ratio blended at whole phase, left a biased count error: the VCO phase
drifted about 50 ps a microsecond and the settle time read 3.4 µs for 1.8 µs (model). The count now lives in the
modulator's bench wrapper, and the FB phase is computed directly from the VCO phase, so every cycle holds exactly
16 + P VCO cycles.

3.2 Bistable latches of the behavioural PFD
-------------------------------------------

Latches with regeneration let Newton settle on spurious roots inside long time steps, the PFD lost its state and the
loop did not lock. The behavioural latches now have no regeneration.

3.3 Reset delay of one RC
-------------------------

A single-RC reset delay made the reset pulse too short, the latches were half cleared and DN stuck high. A two-stage
delay that delays both edges, with a 10 ps clear, replaced it.

3.4 Master and slave open together
----------------------------------

Master and slave were transparent together on an edge, the slaves were half set on falling edges and VCTRL showed
80 mV glitches. Separate thresholds at 0.35 and 0.65 of VDD fixed it.

3.5 Slow master latch
---------------------

A master of 500 ps was not armed 0.27 ns after release, so the first REF edge was lost and the loop slipped a cycle.
The master is now 100 ps, and the deck refuses a first REF edge less than 0.4 ns after release.

3.6 Time step collapse with the transistor PFD
----------------------------------------------

With the transistor PFD in the deck, plain trapezoidal integration rang on the flip-flops' gate nodes and REF and FB
edges were stepped over, and ngspice stopped with "timestep too small" between 60 and 500 ns. REF now comes from a
PULSE source, the Verilog-A block bounds the step near FB edges, and ``xmu=0.45`` damps the trapezoidal rule whenever
transistor blocks are in the deck.

3.7 Tiny RC on behavioural inputs
---------------------------------

A 200 Ω and 5 fF input network rang for dozens of steps under the trapezoidal rule and cost time points. The
capacitor was removed and the series resistor kept.

3.8 Bandwidth doubled by the second cut of the oscillator
---------------------------------------------------------

With the rewired oscillator, KVCO rose from 130–156 to 240–350 MHz/V and the varactor load on VCTRL from 0.45–0.7
to 0.95–1.9 pF. At pump code 3 the ``model`` bench then gave 2.9 to 3.3 MHz of bandwidth at tt with 47 to 54° of
margin (model). The pump runs at code 1 (50 µA), and the filter was solved again: R3 first 9 kΩ, then R1 12.8 kΩ and
R3 8.5 kΩ to centre the bandwidth over the corners.

3.9 Varactor load from an exponential fit
-----------------------------------------

The charge that a 20 mV step on VCTRL draws into the running oscillator did not settle exponentially: the gates
settle within 1 ns and then drift about 1 % the other way, and the fit returned a negative time constant. The
``model`` bench now averages samples taken at the ck0 edges over a window and checks that they are flat.

3.10 Short divider run at slow
------------------------------

The ``model`` bench's divider latency run found only two FB edges after 5 ns at slow, because the first cycle after
start-up lasts 15.6 ns there. The run is now 40 ns.

3.11 Band choice that missed a neighbour
----------------------------------------

Choosing bands within 1.5 predicted steps of the target left out band 8 beside band 9 at 3.52 GHz. The ``model``
bench now takes the two codes that bracket each target and one more on each side.

3.12 Fractional spur of the modulator
-------------------------------------

The ``model`` bench finds a spur of −32 to −35 dBc at 5 MHz (fref/25) at N = 28.16 (model), against the −50 dBc of
the stretch row. The likely cause is that MASH 1-1 with a one-LSB dither keeps the 25-cycle pattern of the fraction
4/25. It is not mended, and the stretch row gates nothing.

4 Measurements
==============

4.1 VCTRL sampled once a cycle
------------------------------

In a discrete charge-pump loop model with the modulator (model), a working loop after a +1 ns reference step scored
8 of 10 cycles when the correction's sign was read from VCTRL once a reference cycle. VCTRL follows the filter's
proportional path, which falls back while the phase error is still positive. The ten-cycle check reads the
correction on the pump node just before and just after each pump pulse, which gave 10 of 10 in every working case.

4.2 Ten cycles from a stale lock state
--------------------------------------

A development ten-cycle run started at the first oscillator's lock voltage (0.533 V), and its errors grew for five
cycles. The count and pump-sign checks still scored 10 of 10, and the new correction check scored 0 of 10. The ten
cycles now start from the lock state of the model at the corner. The first cycle's correction trailed the prediction
by about 9 ps, which is taken to be the varactor gates settling through their bias resistors, so the check allows
5 ps.

5 Closed-loop runs
==================

5.1 Time step collapse in the ten cycles at slow
------------------------------------------------

The ten-cycle transistor run at slow stopped with "timestep too small" at the second REF edge (31.4 ns), with the
trouble reported on the branch of the ideal source that fed the kit buffers of the modulator word. Variants of the
same deck were run outside CI: REF as an explicit PWL and a 100 ps REF edge stopped at a REF edge too; without KLU,
and with ``xmu=0.3``, it stopped at a REF edge on other nodes. A 1 Ω, 1 pF logic supply let that deck finish, but
in the whole sign-off run the slow deck then stopped at a later REF edge and the fast probe's operating point gave
NaN. The decks now set ``rshunt=1e9``: 1 nS from every node to ground, at most 1.2 nA, which moves the pump's
balance by about 0.1 ps. Reruns of the failing decks outside CI then finished, and the next CI run completed the
ten cycles at all three corners with 10 of 10.

5.2 Two supply currents at slow
-------------------------------

Reruns of one slow ten-cycle deck outside CI settled into two states: the oscillator drew 15.51 mA in some and
14.83 mA in others, from the first nanoseconds of start-up on, with the same frequency (3.604 GHz), swing and 45°
rotation. The decks differed only in the vectors they saved or in the stop time. The cause is not found and no fix is
made. The two clean-clone CI runs gave equal figures, and no row judges power at slow. On the second cut of the
oscillator the ``osc`` windows at slow run smoothly from 11.1 to 12.7 mW, and the two states were not seen again.

5.3 Modulator image not found in a clone with capitals in its path
------------------------------------------------------------------

A clean-clone CI run in a temporary folder whose name held capitals stopped every ``loop`` run at once with
"Unable to open input file": ngspice lowercases ``.model`` lines, and with them the path of the d_cosim image. The
image is now linked into each run folder and named there without its path.

5.4 Ten-cycle run past its time limit
-------------------------------------

A development ten-cycle run at tt stopped at ngspice's 30-minute limit on a loaded machine. The whole loop costs
40 to 55 ms a time point over about 31,000 points. The run's limit is now 50 minutes and the bench's 75.

5.5 Preset band at the end of the sweep
---------------------------------------

The first ``loop`` run at fast on the second cut stopped, because band 9 was nearest the target at the end of a
sweep of bands 9 to 5. The retuned oscillator served 3.60 GHz in band 6 at tt and band 10 at fast, so the sweep
was widened to bands 12 to 3. A clean-clone CI run on commit 6fd2c20 then stopped the ``loop`` bench at slow, where
3.60 GHz falls in band 3, at the end of that sweep. The sweep now covers bands 13 to 1.

5.6 First divider stage at the top band's rate
----------------------------------------------

At slow the first 2/3 cell never divided by 3 at 3.8 or 4.0 GHz (count 30 for 31), with or without the wire loads,
and counted right at 3.6 GHz from the old bench's 20 ps pulses. Fast counts right at 4.0 GHz. The line-like drive
of 5.7 showed the cause, and the cell was reworked (5.8).

5.7 No FB at slow in the whole-loop run
---------------------------------------

In the clean-clone CI run on commit b361c3d the ten-cycle run at slow stopped at its placement measure, because FB
never rose. The divider tap buffer's output into the CML stage swung only 0.05 to 0.70 V of 1.14 V, while ck0
reached 1.02 V. A 14 ns deck of the oscillator and divider alone at slow, band 3, showed the cause: the tap
buffer's 6/3 µm output stage drives the CML stage's 24 µm clock inverter and 18 fF of wire, a fan-out near 4, and
at ss, 125 °C its edges take about 80 ps a stage, so the output never reaches the rails in a 139 ps half period.
A third stage (6/3 to 16/8 µm) gave full swing but a duty cycle of 0.33 after the second stage, and the CML stage's
local clock never rose. Four stages with a fan-out under 2 and a 3:1 PMOS ratio after the first stage (rtw_dbuf:
2.4/1.2, 4.5/1.5, 9/3, 18/6 µm) give 0.50 duty and full swing up to 4.1 GHz at slow from a sinusoid of the line's
swing, and FB toggles in the whole-loop deck. The first stage is the tap buffer's own, so node 1 is loaded as every
other node. The divider's bench now drives the chain through ``rtw_dbuf`` from two sinusoids, as the line does,
in place of its copy of the old buffer on 20 ps pulses.

5.8 Divide by 3 at slow under the line's drive
----------------------------------------------

With the line-like drive the divider's bench at slow miscounted every odd word at 3.6 GHz, one cycle short (the
first cell's swallow never happened: its node y reached 0.87 V and ``block`` never rose) or, from another start
phase, two cycles long (a short low phase of ck1 after the swallow, 150 ps against 235 ps, cost the second cell a
toggle), and at 3.8 and 4.0 GHz the chain stopped for every word. The tap buffer's outputs are high for 61 to 70 %
of the period at slow under the CML stage's load, and the cell's local clock, one inverter from ckn, kept too
short a phase for its TSPC modulus logic and for the clock buffer, which it drove. These did not help: wider
devices on the y, block-latch and block-driver path; static CMOS latches on clocks made from ckp by inverters
(60 to 75 ps phases, counts of 18 to 21); a cross-coupled NAND clock restorer; a small CML buffer with inverters for
the logic clock; a swallow by a two-level CML AND inside the clock buffer (it held for two cycles); a larger
``cml2cmos`` tail (16 or 20 units) or input pair.

The clock buffer's pair now takes ckp and ckn straight from the pins, so it switches at their crossing whatever
their duty. The modulus logic is four CML latches clocked from the same pins (d1 through latch A while ckp is high,
then B, C and D, giving q1 and q3 one cycle apart, both steady while ckp is high), and the hold, q1 and not q3, sits
in the clock buffer: q1n or q3p let ckgn fall as usual, and the series pair q1p and q3n pulls ckgp low for exactly
one cycle each time d1 rises. The core's loads grew from 5 to 7 µm for 0.26 V a side at slow, and ``cml2cmos`` has
a smaller first inverter and one more stage. Driven as in the oscillator, the chain counts every word tried
(0, 1, 5, 11, 13, 15) right at slow from 3.3 to 3.8 GHz, at tt to 4.2 GHz and at fast to 4.3 GHz, on 2.4 to
3.6 mA against 2.7 to 4.1 mA before (trial decks of the schematic, not kept). At 4.0 GHz at slow odd words still
count two long: the off hold device leaks, its gate 0.3 V above the clock buffer's tail node, so the cycle after a
hold ends 20 ps late, and ``cml2cmos``, whose ck1 peaks at 0.86 V there, drops the shortened pulse
(``cml_div23_top_rate``).

5.9 Looser time steps in the loop decks
---------------------------------------

The modulator's XSPICE bridges make ngspice cut trtol to 1. With xtrtol set to 7, the value with which every
analog-only bench runs, a 0.6 µs trial of the settling run at tt took 38 % less CPU, but the full transistor
settling run (3.93 µs, tt, schematic) then carried a 50 ps step in its timing error near 3 µs and settled in
2.64 µs against the model's 1.92 µs. With trtol at 1 the same run settles smoothly in 1.93 µs. The loop decks keep
trtol at 1, and the step is taken as an error of the looser truncation control in the pump's charge.

5.10 CI above its CPU budget
----------------------------

A whole CI run takes more core-minutes than its budget (``ci_cpu_budget``). Three attempts did not bring it within
it, and the ``loop`` bench was most of it: its two transistor settling runs took 9 to 14 CPU minutes each (about
100 time points a reference cycle, at the PFD's flip-flops and the pump), and the ten transistor cycles 12 to 27.

1. On commit 484bd07 the preset band came from a few bands near the target, the fits were shortened, the
   settling runs stopped 2 µs after the model settled and the ten cycles ran in one deck: 269 core-minutes.
2. The fits now probe the bands once at mid window and sweep only the chosen band over the window, which cut
   the fits at tt from 437 to 350 CPU seconds.
3. The loop decks' truncation control at xtrtol 7 (5.9) and settling runs stopped 1.2 µs after the model
   settled were both taken out again: the first left a step in the settling run, the second moved the settling
   figures by 7 to 12 %, because the final value is the mean of the run's last quarter.

Run C6 took 352 core-minutes: the drawn stage's configuration adds its ``cml`` bench (5.3 to 5.7 CPU minutes a
corner) and the ``noise`` bench adds 13.6 at slow, and the ``loop`` bench took 65.4, 61.8 and 82.1 at tt, slow and
fast. Run C7, on the same netlists and benches (commit d605e55) on a machine that ran nothing else, took 203
core-minutes: the ``loop`` bench 36.9, 32.6 and 45.8, the ``osc`` bench 3.6 to 3.9, the ``model`` bench 4.9 to 5.4,
the ``cml`` bench 3.3 to 3.5 and the ``noise`` bench 8.4. Run C8 (commit de0ad02, whose benches print through one
module and give the same figures) took 234 core-minutes, the ``loop`` bench 43.6, 40.3 and 55.6: two runs of the
same work on a quiet machine differ by 15 %. The same work costs up to twice the CPU time when other
simulations share the machine, so the summed figure of a run depends on what ran beside it; C6 shared the machine
with simulations outside CI. The ``loop`` bench alone at tt, with nothing beside it, took 34.8 CPU minutes: 3.8 for
the fits, 0.45 for the model runs, 7.4 and 7.5 for the two settling runs (65,000 accepted and 25,000 rejected time
points each, nine tenths of the time in loading the device models) and about 15.7 for the ten cycles. No further
attempt was made.

5.11 Wall-clock time-outs under load
------------------------------------

Run C10 (``.ci/run`` on commit 40c1984, 8 cores shared with three other jobs, load 18 to 24) stopped the ``model``
bench at fast after its 30 minutes and the ``noise`` bench at slow after its 20, although each needs about a third
of that in CPU time. Both limits were wall-clock times, which stretch with the machine's load and on a machine with
fewer cores. Every ngspice and vvp run now carries a CPU-time limit in place of a wall-clock one, and the sign-off
configuration triples its bench time-outs (``patience``), which only guard against a hung bench.

6 Logic
=======

6.1 Unknown test on a concatenation
-----------------------------------

In the Icarus search testbench every search ended in band 15 with cal_fail. ``$isunknown`` on a concatenation
returned 1 for known values in Icarus 13, so the testbench's FB fell back to its guard period. The testbench now
tests a reduction XOR against ``1'bx``.

6.2 Zero-delay loop at time zero
--------------------------------

The search testbench hung at t = 0, because FB's half period came from a band that was still unknown. FB now keeps a
fixed period while the band is unknown.

6.3 Slow closed model loop
--------------------------

The closed model loop with the logic took 12.8 time points a nanosecond (2 s of CPU a microsecond): every FB edge
bounded the step, and the REF pulse added breakpoints. REF is now a smooth function of time, and the oscillator
model bounds the step at FB and REF edges only after release. The search costs 0.5 s a microsecond. After release
the PFD latches hold the loop at about 22,000 points a microsecond.

6.4 End band judged by its residual
-----------------------------------

An end-band case that locks was flagged at 1.14 steps, because the check measured the residual at mid VCTRL, which
an end band reached by its varactor can exceed. End-band cases are judged by band and lock.

6.5 Long compare in the lock detector
-------------------------------------

The lock detector's compare (Gray decode, two 16-bit subtractions and a compare in one REF cycle) took 8.4 ns at the
slow library corner, timed in OpenSTA on a plain Yosys mapping. It is pipelined in three stages against a REF count
delayed to match, and the base is read after 12 cycles.

6.6 Reset recovery of the modulator
-----------------------------------

The modulator's reset release failed recovery by 1.76 ns at the FB high time in the same timing run. The reset is
now released by a falling-edge flip-flop that takes the raw reset.

6.7 Modulator accumulator at the search rate
--------------------------------------------

The modulator's accumulator path took 4.4 ns against the 3.9 ns FB period of the search at slow. The modulator is
held in reset through the search, so it is timed at the lock rate by a multicycle exception. The first exception
matched nothing, because OpenSTA's ``get_cells -hierarchical modulator/*`` found no cells; the constraints now use
``get_pins modulator/*/D``. That pattern in turn matched nothing in the flow's flat netlist (16.1).

7 Layout of the CML 2/3 stage
=============================

7.1 Finger width against total width
------------------------------------

LVS reported W = 8 µm against 4 µm on every device with two gates. The kit's MOS generator in Magic takes the width
of one finger, while the schematic's ``w`` is the total over ``ng``. The script draws ``w/ng``.

7.2 Metal area of lone contacts
-------------------------------

The kit's KLayout deck found 32 Metal1 minimum-area errors (0.09 µm²) on lone gate contacts that carry a via
(0.065 µm²), and Metal2 minimum-area errors (0.144 µm²) on tracks with one contact. The gate pads are lengthened
away from the diffusion, and every Metal2 track is at least 0.8 µm long.

7.3 Spacing after the fingers were halved
-----------------------------------------

Halving the finger width (7.1) brought the drain track of MH1 and MH2 within 0.17 µm of the clock gate tracks on
Metal2. The ckgn track was moved 1.08 µm above the gate contacts. The rppd generator's unused upper via pad, drawn
with ``vias 1``, also broke Metal2 spacing; the resistors are drawn with ``vias 0`` and one via at the lower contact.

7.4 Magic exits 0 after a script error
--------------------------------------

Magic in batch mode returns 0 after a Tcl error in its script, so a stale GDS could pass for a new one. The make
target deletes the GDS first, feeds ``/dev/null`` to Magic and requires the GDS to be written again.

7.5 Coupling of the clock pair
------------------------------

With ckp and ckn 0.5 µm apart their coupling was 5.6 fF in Magic's extraction. Spreading them and running the
ibias track between them cut it to 3.4 fF, and moving the output tracks apart cut outp to outn from 4.2 to 1.9 fF.

7.6 Command counter of the stage bench
--------------------------------------

The first stage bench drove modin from a ripple counter of ``d_tff`` flip-flops on the stage's output, with only
``clk_delay`` set. Their output delays stayed at the 1 ns default, so modin came 0.2 to 0.5 ns late and glitched for
about 0.15 ns as the counter rippled, and commands two output periods apart were missed or served twice. Every delay
of the counter is now 1 ps, modin is high one output period in eight, as the chain's next cell raises it once a
chain cycle, and a ``d_dff`` with its own inverted output as D was dropped because it missed clock edges in a test deck.

7.7 Stage start-up at slow
--------------------------

At slow the stage's output followed the input cycle by cycle until 10.3 ns, while its bias came up, so the first
frequency step failed. The bench's lead became 12 ns (and later 14 ns, 13.6).

7.8 Slow modulus latch on the extracted layout
----------------------------------------------

On its extracted layout the stage divided right only to 3.2 GHz at slow (bench ``cml``): at 3.4 GHz commands were
missed and at 4.4 to 4.6 GHz every command gave a period of four or five cycles. Latch B, with 16.5 µm loads and
16 µm of hold-device gates on q1n and q3p, had a time constant of about 120 ps at slow, so q1 rose 130 to 175 ps
after ckp fell, later than half an input cycle (147 ps at 3.4 GHz, 114 ps at 4.4 GHz). The hold window then fell in
the ckp-high phase: partly, so the hold failed, or for 370 ps, longer than a cycle, so two pulses were swallowed. The
modulus latches now run on eight tail units with loads of 8.5 µm (A and C) and 12 µm (B and D); q1 rises about 70 ps
after ckp falls (trial deck with 9 units and 11 µm loads) and the stage meets row ``toggle_max`` at every corner on
the extracted layout. These attempts failed on the way, all at slow on the extracted netlist with device lines
edited:

1. Hold devices MH1 and MH2 at 11 µm: the stage was right to 4.8 GHz, but the shifter failed from 3.6 GHz, because
   a command late in latch A's open phase raised q1 after ckp and the stronger partial hold left a runt on the
   output. At 9.5 µm the stage reached 4.4 GHz and the shifter 3.4 GHz. They stay at 8 µm.
2. Hold devices at 5 µm: 4.2 GHz, the hold too weak at 4.4 GHz.
3. Latches B and D on 11 units with 9 µm loads: wrong from 3.6 GHz, because q1 rose before ckgn and MH3 and MH4
   pulled ckgp low in the previous clock phase.
4. A faster clock buffer (R5 and R6 at 6.5 µm, or 7 µm with 15 tail units): wrong from 3.8 GHz, because the
   earlier clock edges moved against the hold window.
5. Nine tail units for B and D in the layout broke DRC, because the longer tail row ran into the loads, and LVS,
   because an odd count splits the shared tail fingers 10 to 8. The count is even and the loads start above the
   tail row.

The row holds at slow with little margin. Above it, after the held cycle the main latches' outputs swing only 0.15 to
0.27 V while ckgp and ckgn cross about 0.3 V. A current-steering hold, a CML AND of q1 and q3 steering the clock
buffer's tail, was not tried.

8 Noise estimate
================

8.1 Phase steps without a control run
-------------------------------------

Phase steps fitted against a smooth trend of the kicked run's own crossings moved by ±25 % with the fit settings.
The oscillator's frequency still drifts after start-up, leaving residuals of 2.5 to 8 fs over 16 cycles, while a
1 fC kick moves the phase by only 2 to 14 fs. An unkicked control run with the same time steps (a kick source of
zero charge) now serves as the reference; it agrees with the kicked run to 0 fs before the first kick.

8.2 Alternating shifts after a kick
-----------------------------------

After each kick the shift alternated between rising and falling crossings for two to three cycles (25, −9 and
12 µcycles for a 5 µcycle step), because the kick on one node moves the tap's duty cycle until the amplitude
recovers. Consecutive crossings are averaged in pairs and the decay is fitted.

8.3 Kicks over part of the cycle
--------------------------------

The kicks covered only 0.72 of a cycle, because the start-up estimate of the frequency read 0.3 to 0.6 % high while
the amplitude was still settling. The kicks now sweep 1.45 cycles, the estimate comes from the last 1 ns of the
start-up run, and gaps of up to 0.1 cycle are allowed.

8.4 Impulse sensitivity over its CPU budget
-------------------------------------------

One impulse-sensitivity run took 9.45 CPU minutes at slow: two 31 ns transients at 8.6 s a nanosecond at 125 °C,
and a 1 mA kick on one node took 5.5 ns to reach full swing. A differential 6 mA start and kicks three cycles apart
with a fitted decay bring it to 6.0 minutes.

8.5 Integration on a coarse table
---------------------------------

A trapezoid on a table's own points overstated the integral of a two-point 1/f² table 2.3 times. The budget
integrates on a grid of 200 points a decade, reading the table log-log between its points; the error is 1e-5.

8.6 Modulator spectrum against its closed form
----------------------------------------------

The test of the modulator's quantisation spectrum against (2π/N)²·2/(12·fref)·4·sin²(πf/fref) missed by up to 54 %
at single Welch bins, because the modulator's output at N = 28.3 holds tones. The test compares band integrals,
which agree within 4 %.

9 Oscillator, third cut
=======================

9.1 Line capacitance used to centre the bands
---------------------------------------------

The second cut's ``rtw_seg`` put 47.5 fF between the lines at each end of a 0.87 nH segment, a bare-line velocity
of 0.29 c, while a line in oxide (εr 4.1) can't run below 0.49 c. The value centred the bands and stood for no
geometry. The segment is now a stated pair of TopMetal2 strips, 30 µm wide, 20 µm apart and 1.15 mm long. Its
capacitance to substrate and between the strips comes from the kit's Magic coefficients for metal7 (a Magic
extract of the pair gives 148.15 fF/mm a strip to substrate and 10.38 fF/mm between them), its inductance from the
same cross-section in oxide, and its series resistance from the skin depth at 3.6 GHz with aluminium's temperature
coefficient. The odd-mode Q is 10.6 at 27 °C and 8.2 at 125 °C. ``tests/test_line.py`` reads the built netlist and
fails if the capacitance leaves the coefficients' bounds or the bare line runs below c/√4.1. Run on the second
cut's cell, its known-answer case reads 0.293 c and fails.

The free-space inductance of the two strips (Grover's formulas, 0.40 nH/mm a strip in the odd mode) would put the
extracted capacitance below the oxide bound (0.45 c), because Magic's coefficients take the substrate as the
field's return. The inductance is therefore taken from L'C' = εr/c² for each mode.

9.2 No start at slow and 125 °C with the line's own loss
--------------------------------------------------------

With the derived line and ``rfmode=1`` varactors, a kick at band 15 and mid window died out at slow and 125 °C
(full swing 0.039 V, trial deck). The line's loss seen at a node, R/(ωL)², rose from 4.6 mS to 6.2 mS at 27 °C and
8.0 mS at 125 °C, because the derived loop inductance (0.62 nH) is below the old 0.87 nH at a similar Q and the
resistance now follows temperature. Gain cells of 1.5 times the old width started in 5.62 ns and of twice the
width in 3.33 ns (trial decks, 1.25 mm segments). The cells are now twice as wide (16 µm NMOS, 32 µm PMOS, mirror
1 to 8) with their coupling capacitors scaled in step.

9.3 Backward wave held by the stronger gain cells
-------------------------------------------------

With the gain cells doubled and the direction cells left at 6 and 12 µm, a backward start at tt stayed backward
for the whole 30 ns run (315°, ``osc`` bench, run a1_osc_tt3). Doubled direction cells cost 2.5 mW at tt (trial deck) and
brought the loop over its 28 mW, so they are 1.5 times as wide (9 and 18 µm), the gain cells' current was cut
from 0.55 to 0.42 mA a device, and the lag resistors were widened to 0.75 µm so that the lag into the wider gates
stays near 46°.

9.4 One wide varactor instance
------------------------------

The kit adds its gate resistance (40 Ω with ``rfmode=1``) once an instance whatever its finger count, so the single
40 µm varactor had a branch Q near 6 at 3.6 GHz, and the quasi-static model that hid this loss (1.4) overstated the
start-up margin. The oscillator, start-up, varactor and noise benches now use ``rfmode=1``, and each varactor section
is six parallel instances of 4 µm with two fingers.

9.5 Off plates above the device rating
--------------------------------------

Off bank plates biased at VDD peaked at 1.72 V at fast (``osc`` bench, figure ``plate_max_v``, run C8). A divided
rail was tried before (1.9) and sagged when bits turned off. The plates now take their off level from ``rtw_plate``
through a transmission gate a bit. A first rail of two 4 kΩ legs and 2 × 20 pF sagged from 0.63 to 0.56 V when bit
3 turned off and did not recover within the window (trial deck at fast), and a source follower with 40 pF held no
better, since it could not sit above 0.65 V. The rail is now a wide PMOS diode from VDD with a 0.2 mA standing
current and 40 pF, which sits one \|Vgs\| below the supply (about 0.77 V at fast), so a dip leaves the off plates well
clear of ground.

9.6 Lopsided KVCO over the window
---------------------------------

One varactor section per node, gate-biased at mid window plus a threshold, gave 298 and 237 MHz/V over the lower and
upper halves of the window in band 8 at tt (trial deck), and at slow the ±15 % of the Architecture (section 3) was
missed (424 and 166 MHz/V). Because an inversion-mode varactor's step lies at its gate bias less a threshold, a gate
bias near the supply moves a second step into the upper half of the window. Each node now carries two half-size
sections, one gate-biased from ``vbias`` and one from ``vhigh``, a filtered supply. Band 8 then reads 276 and
301 MHz/V over the two halves (trial deck), and the band serving 3.60 GHz at tt spans 295 to 312 MHz/V (``osc``
bench, run a1_osc_tt3).

With the flatter curve the reach splits nearly evenly about the search point at both calibration supplies: from
the 3.60 GHz lock point at slow, 89.6 MHz lies below and 81.0 MHz above after a cold calibration, and 82.2 and
96.2 MHz after a hot one (``osc`` bench, run a1_osc_slow1). The preset tap of ``lpf`` therefore stays at VDD/2 and
``rtw_vbias`` is unchanged apart from the gain cells' reference current.

9.7 Varactor branch Q held by its gate bias resistor
----------------------------------------------------

Split into six instances, a varactor section still read a branch Q of only 8.2 at VCTRL 0.9 V (``varactor``
bench, tt), where its capacitance is lowest. Twelve instances gave 14.2 and a 0.15 µm channel 13.4 with half the
capacitance swing, so neither the kit's gate resistance nor the channel set it. The 10 kΩ gate bias resistor did:
its 0.1 mS is a large share of ωC at 72 fF. At 41 kΩ the least branch Q over the window meets row ``varactor_q``
at every corner.

9.8 Oscillator power against the loop's 28 mW
---------------------------------------------

With the gain and direction cells sized for the start at slow and 125 °C, the oscillator draws 22.87 mW at
3.60 GHz at tt (``osc`` bench, run a1_osc_tt4), which leaves the loop's power row about 1 mW short once the
divider, pump and level shifter are added. Two cuts were tried on the committed sizes (trial decks):

1. Direction cells at 7.5 and 15 µm and the gain cells' reference at 48 µA: 21.44 mW, but band 15 at
   VCTRL 0.3 V took 6.03 ns to start at slow and 125 °C.
2. As 1 with the reference resistors at 27 µm: 21.27 mW and 6.93 ns.
3. Direction cells at the committed widths with a 0.2 µm channel: 23.27 mW and 6.62 ns.

The direction cells carry most of the cut, since their inverters sit at the line's common mode and conduct
through the whole cycle, and they add to the start-up gain, so the sizes of commit 1afb9f2 are kept.

9.9 Band cover at the crossings of passives against transistors
---------------------------------------------------------------

Most of the third cut's tank is cmim, so the bands follow the cap corner more than the second cut's did. ``make
crossings`` on commit 150a149 (``osc`` bench, schematic) gave 3.326 to 3.777 GHz at ff, 1.14 V, 125 °C with rotation
45.0°, but at ss, 1.14 V, 125 °C with bcs passives the bands span 3.515 to 3.989 GHz, so band 15 serves 3.52 GHz
with 5 MHz to spare and ``frozen_reach`` falls to 0.81. At ff, 1.26 V, −40 °C with wcs passives the bench stopped,
because at the other end of the ranges (125 °C, 1.14 V with the same devices and passives) no band reaches
3.68 GHz. A wider bank, or a tank with less of its capacitance in cmim, is needed; it is not done, and the case
stands open (``crossing_band_cover``).

9.10 Backward wave held at ss, 1.14 V, −40 °C
---------------------------------------------

In the same ``make crossings`` run, at ss, 1.14 V, −40 °C, the bands span 3.384 to 3.861 GHz and a kick starts
forward (45.0°), but a backward start held at 315° for the whole 20 ns of the bench's backward run. The direction
cells were sized against the doubled gain cells at the three corners (9.3), where the wave turned forward (row
``rotation``), and the cold, slow, low-supply crossing leaves them too weak against the gain cells. It is not mended,
and the case stands open (``crossing_backward_start``).

10 Oscillator benches
=====================

The figures in this section come from trial runs of the benches on the circuits of commit 967b649 with the varactor
split into ten parallel ``rfmode=1`` instances (schematic), unless a note names another run.

10.1 First reading before the slowest start
-------------------------------------------

The oscillator bench read band 15 first 6 ns after its kick, while ``osc_start`` judged the start at mid window
only. A start is slowest at the bottom of the pump window: at slow, 125 °C, the ``startup`` bench took 6.62 ns at
VCTRL 0.3 V, 6.06 ns at mid window and 5.24 ns at 0.84 V. The bench now kicks at all three levels and the row takes
the slowest, and every oscillator sweep reads its first window 8 ns after the kick, 2 ns past the row's limit.

10.2 Frozen-band reach taken as split evenly
--------------------------------------------

``reach_margin`` divided the whole varactor reach of one band by twice (0.7 step + drift), as if the reach split
evenly about the lock point, which a lopsided KVCO does not do. The oscillator bench now searches and locks the
bands for 3.52, 3.60 and 3.68 GHz at −40 °C, 1.26 V and at 125 °C, 1.14 V at the corner's process, runs each band
at the other condition at its calibration VCTRL, and judges the reach on each side against the signed drift
(row ``frozen_reach``). At tt the least case was band 8, calibrated hot and run cold at 3.52 GHz, with a drift of
−57.8 MHz and 1.59 of the need.

10.3 Divider tap loaded by an ideal capacitor
---------------------------------------------

The oscillator decks loaded the divider tap buffers with an ideal 30 fF, although the CML 2/3 stage was drawn. The
tap now drives 15 fF of wire and the extracted stage with its own bias, dividing by 2 on a supply of its own so
that the oscillator's power stays apart. The stage's CML-to-CMOS shifter was left out, because it does not change
the clock pins' load and cost 9 % of a deck's CPU.

10.4 Rows that bounded the quasi-static varactor
------------------------------------------------

``varactor_model_c`` and ``varactor_model_loss`` measured how far the quasi-static varactor (``rfmode=0``) was from
``rfmode=1``, so that the oscillator could run on the cheaper model. The oscillator, start-up, varactor and noise
benches now use ``rfmode=1``. The ``varactor`` bench judges the branch Q under ``rfmode=1`` (row ``varactor_q``) and
stops on a varactor device without ``rfmode=1``. At slow the split varactor gave a least Q of 10.1 at VCTRL 0.57 V.

10.5 Direction fault on the longest oscillator bench
----------------------------------------------------

The ``direction_node`` fault was aimed at ``rotation``, so it reran the whole oscillator bench at three corners.
The start-up bench now prints the rotation of each kick start (row ``start_rotation``), and the fault is aimed
there. With the patch applied, the start-up bench at tt read 315° at all three VCTRL levels, on those circuits
and again on commit cf4d454.

10.6 CPU of the oscillator decks
--------------------------------

Each oscillator deck now ends with ngspice's ``rusage``. Matrix load takes 70 to 80 % of every deck's time, at 3.5 to
3.9 Newton iterations a point. The extracted CML stage with its bias takes 28 % of a deck (a 2,683-point run at
125 °C took 59.7 s with the stage and 41.6 s with 30 fF in its place), and ``rfmode=1`` adds 15 % against
``rfmode=0``. At tt and at −40 °C the decks rejected up to 23 % of their time points at low VCTRL, while at 125 °C
they rejected almost none. A 10 ps step in the start-up deck cut its time by 19 % only, because it raised the
rejected points from 3 to 257, so the 5 ps step is kept. The backward start now runs 20 ns instead of 30 ns, because
in these runs the wave turned forward within 7 ns at every corner and a wave still backward at 20 ns fails the row as
it would at 30 ns.

The frozen-band runs at both end conditions, the 8 ns wait before the first window, the stage on the divider tap
and ``rfmode=1`` together raise the oscillator bench's CPU four to seven times, most of it in the frozen-band runs, and
the CI budget stays open (``ci_cpu_budget``).

10.7 Node capacitance of the third-cut line
-------------------------------------------

On commit cf4d454 the ``noise`` bench stopped at slow: the kick at 17.7 ns "did not move its node the way it was
pushed". The impulse-sensitivity run finds the line node's capacitance from the voltage step of a 1 fC kick against
a cubic through the 12 ps before it. With the tank capacitance of the third cut the step is near 1 mV, below the
error of that extrapolation. The step is now read on the kicked node less the control run's, interpolated onto the
kicked run's time points (``isf.kick_response``), and the cubic is fitted to that difference, which carries only the
small phase offset of the earlier kicks.

11 Loop proof
=============

11.1 Ten cycles that passed a stalled oscillator
------------------------------------------------

Fed the bench's own modulator words and an oscillator held at one frequency, the ten-cycle check scored 0, 3, 10
and 10 cycles at 0, 15, 25 and 33 MHz above lock, and the ``loop`` bench's transistor oscillator started 15 MHz high
at slow and 33 MHz high at fast. The prediction of each cycle's correction started from the oscillator's measured
frequency, so an oscillator that ran fast and never tuned moved FB by as much as the prediction asked. The check
also read the correction's sign on the pump node, and the single +1 ns step never made the pump sink. The run now
starts from the transistor oscillator's own lock voltage (11.3), and every cycle fails unless the oscillator starts
within 1 MHz of N·fref. REF steps 1 ns earlier at the first edge and 2 ns later from the sixth, so UP and DN both
act in one run. Each cycle's FB movement is predicted from N·fref and the measured gain at the lock voltage, and
its sign is read on VCTRL at the oscillator's pin. The unit cases of an oscillator stuck 33 MHz above lock and one
stuck at lock now score 0, and a pump that only sources scores 5.

11.2 Correction that turns the wrong way after the second step
--------------------------------------------------------------

In the event-driven loop of the unit cases (model), the first cycle after the 2 ns step still moved FB earlier by
20 ps while the error was −1.2 ns, because VCTRL stood above its lock value from the UP pulses before. A rule that
FB must move toward zero failed that working loop. The check now asks that FB move the way and by the amount that
VCTRL predicts, within half the prediction and 5 ps, and by at least 0.5 ps.

11.3 Oscillator fit read before its gates settled
-------------------------------------------------

The fit of the chosen band was read 5 ns after the kick over 0.5 ns. A trial deck of the oscillator alone at tt
(band 6, 0.6 V, schematic, run outside CI) read 3.6113 GHz at 4 ns, 3.6097 GHz at 30 ns and 3.6083 GHz at 68 ns:
the varactor gate bias sinks for the first 10 ns and then drifts on by about 0.45 MHz every 10 ns. Each fit run now
reads the band at 15 and 25 ns and fails unless the two agree within 1 MHz. Three levels across the window and a
fourth at the lock voltage they give form a cubic, whose root is the lock voltage.

11.4 Varactor load of a still oscillator
----------------------------------------

The ``loop`` bench took the varactor load from an AC run with the oscillator still, 1.98 pF at fast against 1.69 pF
in the ``model`` bench from a charge step 3 ns after the kick. Both now take it from the charge of a 20 mV step on
VCTRL into the running oscillator at 30 ns or later, and the loop model uses the
quadratic of the three level loads at the lock voltage, in value and slope, as the ``model`` bench does.

11.5 Slope change read across a decaying pulse
----------------------------------------------

The first version of the VCTRL sign check compared the slopes of two 1 ns windows on either side of each pump
pulse. In the unit case of a pump that only sources, the first cycle with a negative error read −0.9 mV/ns from
the decay of the previous UP pulse alone, against 3 to 9 mV/ns from a working pump. The slope before the pulse is
now carried across it at the rate at which it was changing, from three windows, and that cycle reads +1.2 mV/ns.

11.6 Quoted names in the control block
--------------------------------------

``wrdata "name"`` wrote a file whose name held the quotes, and ``pre_osdi`` with a quoted path could not open the
module. Data files are named in the run folder without a path, and the behavioural modules are linked into the run
folder as the modulator image is.

11.7 Oscillator frequency under the loop deck's integration
-----------------------------------------------------------

The first ``loop`` run with settled fits (tt, schematic) still started the ten cycles 27 MHz above N·fref. Part
of it was numerical: the loop decks integrate with trap and ``xmu=0.45``, which the transistor PFD needs, and
the oscillator fits used plain trap. Trial decks of the oscillator alone (tt, band 6, VCTRL held at 0.615 V, run
outside CI) read 3.6143 GHz at 34 ns under plain trap at 5 ps, 3.6244 GHz with ``xmu=0.45`` at 5 ps and
3.6270 GHz with ``xmu=0.45`` at 2.5 ps. The ``loop`` bench's fits now run with the loop deck's own options and
step, so the fit describes the oscillator as the ten cycles integrate it. The same step error stands in every
oscillator figure taken with plain trap at 5 ps.

11.8 VCTRL jump as the oscillator starts
----------------------------------------

In the same run VCTRL rose from its start of 0.570 V to 0.654 V within 2 ns of the kick and was still at 0.613 V
when the reference was placed (34 ns): the varactors' charge moves onto the filter as the swing builds up, and
the filter takes about 45 ns to spread it into C1. The ten cycles now start VCTRL below the pump and C1 nodes by
the jump that a short run of the held oscillator, pump and filter finds. In a trial deck at tt with that start,
VCTRL stayed within 3 mV and the frequency within 0.3 MHz from 6 to 42 ns. A second held run sets the common
level from its frequency about the release.

11.9 Oscillator ripple in the VCTRL windows
-------------------------------------------

In that run the slope changes read 1.7 to 3.0 mV/ns with the right sign in every cycle, but the noise floor read
before the release was 3.5 mV/ns: 1 ns windows left part of the 5 mV ripple of VCTRL in each mean, and the
slope's rate multiplies it. Each window now spans four VCO periods, so the ripple cancels.

11.10 Held oscillator and filter against the whole loop
-------------------------------------------------------

With the start set from a held run of the oscillator, pump and filter alone, the next ``loop`` run at tt started
the ten cycles 2.85 MHz above N·fref, and every cycle failed on the start although counts, signs and corrections
held in all ten. The divider's and detector's edges shorten the loop deck's time steps, and with ``xmu=0.45`` a
shorter step raises the oscillator's frequency (11.7). The common level is now set by the whole loop held up to
the release, the ten-cycle deck itself without its placement, and the jump alone still comes from the cheaper
held oscillator and filter.

11.11 Cycle whose predicted movement crosses zero
-------------------------------------------------

In the ``loop`` run at fast (schematic, oscillator of commit 967b649) the ten cycles started 0.77 MHz above N·fref,
and all counts and all VCTRL signs held, but cycle 7 failed: FB moved +0.1 ps where VCTRL predicted −2.7 ps. After
the 2 ns step VCTRL falls back through its lock value, and in the cycle where it does the predicted movement lies
inside the 5 ps tolerance, so neither its sign nor the 0.5 ps least movement can be judged. The row stays missed
(``lock_cycles``).

On the third cut (runs C9 and C10 at tt, schematic, the same figures in both) cycle 7 fails the same way: FB moved
+1.5 ps against −0.3 ps predicted, while the behavioural model from the same start, steps and words moved it
+1.4 ps. Over the ten cycles FB moves by about 0.92 of the prediction plus 1.9 ps, so a cycle whose prediction lies
between about −2.4 and 0 ps fails on its sign or on the 0.5 ps least movement. Summing the run's own responses to
the two steps, with the +1 ns response extended flat past cycle 4, places the crossing cycle at −0.3 ps for the
second step at edge 4, 5 or 6, at −2.8 ps for a −2.5 ns second step and at +0.3 ps for −2.9 ns, the largest that
fits while REF is low. None keeps that cycle clear of the band at one corner, let alone three, so no new schedule
was run. The test that a correction below the resolution fails, which catches a stalled oscillator, is kept, so the
rule was not relaxed either.

11.12 Ten cycles on rfmode=1 past the run's limit
-------------------------------------------------

With the third cut's varactors on ``rfmode=1``, the ten-cycle deck at fast did not finish within the run's limit
of 60 minutes (schematic, in the third cut's first ``loop`` runs). The ``loop`` bench now writes the corner's
netlist with every varactor on ``rfmode=0`` and runs its fits and its ten cycles on it together, so each fit
describes the oscillator that the ten cycles hold. The ``osc``, ``startup``, ``varactor`` and ``noise`` benches
keep ``rfmode=1``, and row ``varactor_q`` holds the branch loss that it adds.

11.13 Ten cycles with the oscillator's VCTRL pin cut
----------------------------------------------------

The ten-cycle check was run once on a broken copy at fast (commit 40c1984, schematic, outside CI): in
``spice/pll_analog.sp`` the oscillator's VCTRL pin was moved to a node of its own, held at its starting value by
1 GΩ from the filter and 10 nF to ground. The whole-loop hold could not bring the oscillator to N·fref, and the ten
cycles started 37.0 MHz above it. Every count held, but the slope change at the oscillator's pin read zero in every
cycle and had the error's sign in one only, and the start failed all ten, so ``cycles_ok`` read 0. FB moved −75 to
−79 ps a cycle, as the frozen pin predicted (agreement 10 of 10), which is why the start and the sign are judged
apart from the agreement.

12 Model and pump
=================

12.1 Unquoted paths in a clone with a space
-------------------------------------------

In a clone whose path held a space, every bench of the clock generator failed: the decks wrote their ``.include``
lines unquoted, so ngspice split the path and reported the oscillator as an unknown subcircuit. Quoting is not
uniform in ngspice. A netlist line takes a path in double quotes, while a ``.control`` command (``pre_osdi``,
``wrdata``) keeps double quotes as part of the name and takes single quotes instead. The deck writer now quotes every
path it writes in the form its parser takes, and refuses a path that holds the quote character.

12.2 Model loops on a fixed pump unit
-------------------------------------

The logic loop gave its behavioural bias a fixed 25 µA, so every model loop with the control logic pumped 50 µA at
code 1 whatever the corner's pump gave (41.7 µA at slow, 60.6 µA at fast on the transistor pump). The bias current
is now the measured pump current over (code + 1), as in the loop deck without the logic, and the case carries the
pump code that the logic writes. The logic bench's closed-loop cases had kept the filter that was replaced (R1
12 kΩ, R3 14 kΩ, C3 1.1 pF) at 100 µA and code 3. They now run the filter of ``xschem/lpf.sch`` at code 1, and its
synthetic band tables tune at 300 MHz/V, near the oscillator's gain, in place of 140 MHz/V.

12.3 Detector bench away from the lock point
--------------------------------------------

The ``pfd`` bench swept ±300 ps at pump code 3, while the loop runs at code 1 and settles with REF about 0.43 ns
ahead of FB, where the UP pulse cancels the bleed. The bench now runs at code 1 and sweeps −600 to +600 ps with
points every 20 ps from 400 to 480 ps. It finds the lock point where the net charge crosses zero and judges the
dead zone within 50 ps of that point as well as of zero error.

12.4 Fractional spur read from shaped noise
-------------------------------------------

The ``model`` bench read −33.5 dBc at 5 MHz (N = 28.16) from the locked tail of a lock run, about 1,100 cycles
through a flat-top window. With a noise bandwidth of about 0.4 MHz, that bin held the modulator's shaped noise, not
a line, and a linear loop had read the same offset 16 dB lower. A loop stepped from edge to edge (``pllsim/eventloop.py``),
driven by the bit-exact modulator words with the lock run's own filter, pump and gain, was compared with the lock
run on the same words. Its record fitted the tail of the lock run at word 644 with a correlation of 0.91 (0.99 on
the change from cycle to cycle) and read −33.7 dBc at 5 MHz, against −33.4 dBc from the lock run (model, tt).
The same lock run at half the time step (0.5 ns, 12.5 ps at the edges) read −33.5 dBc, and the stepped loop with
its pump as an impulse at the later edge, which is linear in the phase error, read as with the pulse. The excess
is therefore no artefact of the model. The level at 5 MHz depends on where a short record sits in the modulator's
sequence: 754 cycles of the stepped loop read from −33.7 to −56.6 dBc as the start moves through the first 5,000
words, and the first 8,192 of 16,384 cycles read 6 dB above the whole. Two short records therefore compare only
on the same words.

The bench now measures on the stepped loop, started where the lock run's tail sits in the words and run with the
pump's own up and down currents and the divider latency. A lock run of 2^14 locked cycles would cost about 4 CPU
minutes a target, while the stepped loop takes seconds. A level counts as a line only where it stands 10 dB above
the local noise and holds within 1 dB in the first half of the record; elsewhere the figure is the level that a
line would need to be found in both records. The integrated noise of the record is printed as its own figure.

The modulator's noise near the fractional offsets comes in bursts that last thousands of cycles. Over 2^14 cycles
at N = 28.16 the first half held a local noise 10 dB above that of the whole record, so a line would have had to
reach −45.4 dBc to be found (stepped loop with the tt corner's values). The record is therefore 2^16 cycles, in
which a burst weighs less against the noise of each half.

12.5 End-band margin on the inner side
--------------------------------------

With the margin of drift plus 0.2 step applied to every end-band recount, targets between band 15 and band 14
(3.104 to 3.111 GHz on the low synthetic table) ended in cal_fail: band 15 was the nearer band, and its recount at
the high preset edge missed the target plus margin by a count or two although band 14 serves those targets. The
recount now runs only when the target lies beyond the end band's mid-window count, where no other band can serve
it. A target between an end band and its neighbour is served as in any other band.

12.6 End-band cases at 0.2 step from the margin
-----------------------------------------------

The logic bench's case for band 15 set its target 0.2 step inside the end band's reach less the margin, and the
search ended in cal_fail. One count of the long window is 1/16 of the ratio (7.8 MHz), which is about 0.2 of the
synthetic table's end step, so the count can read the edge that much low. The reach and miss cases now stand half
a step either side of the margin.

12.7 Frozen band past the window after the drift
------------------------------------------------

The bands drift by 48.6 to 57.9 MHz between −40 °C, 1.26 V and 125 °C, 1.14 V at slow (``model`` bench, its own
oscillator runs at mid window, schematic). The loop was locked at 3.569 GHz (N = 28.552) on the slow corner's band
table and the oscillator was then moved by −57.9 MHz over 100 µs at fixed VCTRL, as a band calibrated hot runs
cold. The loop stayed locked in band 6 but ended at a VCTRL of 0.913 V, past the 0.84 V edge of the window, where
the transistor pump's currents part. At the drifted lock points of every serving band that stayed inside the
window, the bandwidth and margin rows held at every corner. Three of the eighteen drifted points at tt and at slow
left the window, all in a neighbour band of the one that serves its frequency at mid window, and none at fast. The
``drift_ramp`` row stayed missed until the third cut flattened the oscillator's gain over the window (9.6), and it
is met in run C9.

12.8 Planted faults after these changes
---------------------------------------

The band search fault (``tests/faults/search_compare.patch``) still applies after the end-band margin, and the logic
bench's sweep on the tt table then finds 219 of its 240 targets wrong (Icarus). With the pump bias resistor at half
its length (``tests/faults/bias_resistor.patch``) the pump gives 95.7 µA at code 1, and the ``model`` bench reads
2.30 to 3.14 MHz of bandwidth at tt, with every point outside the ``bandwidth`` row (model).

12.9 Phase margin after the oscillator's third cut
--------------------------------------------------

On the third cut of the oscillator the varactors load VCTRL with 2.0 to 3.2 pF over the window in place of 1.3 to
2.0 pF, which moved the R3 pole down, and the ``model`` bench found 52.8 to 57.2° of margin at tt over the lock
points and their drifted points (model). The filter was solved again at pump code 1 from that run's gains and
loads: C1 from 60 to 79 pF lowers the zero, R3 from 8.5 to 5.0 kΩ raises the third pole, and R1 from 12.8 to
11.8 kΩ keeps the bandwidth inside its row at the fast corner's pump current.

13 CML-to-CMOS shifter
======================

13.1 Input pair starved at slow
-------------------------------

The first shifter (one 3 µm pair on 12 tail units, PMOS diode loads mirrored onto one output node, three inverters)
followed the stage only to 4.2 GHz at slow (bench ``cml``, inverter load, one edge a period). Into the first CMOS
2/3 cell and with the full-swing check it failed from 4.0 GHz (bench ``cml`` at slow with the new sweep). At ss,
1.14 V and 125 °C the pair needs about 0.8 V of gate drive at the stage's 0.92 V common mode, which leaves its tail
at 0.1 to 0.15 V in triode, and the diode loads pulled the drains down to 0.26 to 0.46 V. The pair steered little
of its current, and the output node took 150 to 225 ps to cross the supply. Even with two gain stages ahead of the
same 3 µm pair, the two mirror currents into the output node differed by only about 30 µA. Two resistor-loaded gain
stages now drive a 12 µm pair on 16 units, whose drains sit on 6 µm diodes, and the mirrors into the output node
are 1:2.

13.2 Runts after a divide by 3
------------------------------

In the two half cycles after the held cycle the stage's differential output peaks at only 85 to 89 mV at 4.4 GHz
at slow, 105 mV at 4.35 GHz and 155 mV at 4.2 GHz (bench ``cml``), against about 0.2 V elsewhere. With one gain
stage the shifter passed these only to 4.25 GHz. With two stages and 1:1 mirrors it reached 4.35 GHz: at 4.4 GHz one
runt gave no edge and another a dip to 0.54 V that the next cell did not count, because the inverters after the
output node could not follow its 180 ps pulse. The 1:2 mirrors and an inverter taper of 1.5, 4 and 6 µm (NMOS) pass
the 4.4 GHz runts.

13.3 Shifters that were dropped
-------------------------------

These were tried at slow in trial decks at fixed input frequency, each with the extracted stage:

1. Wider diodes and mirrors in the first shifter (6 µm, and 12 µm mirrors at 1:2): the output node's edges stayed
   near 175 ps, because the pair stayed in triode.
2. AC-coupled self-biased inverters at the stage's outputs (37 fF cap_cmim, rhigh feedback): the inverters'
   Miller capacitance cut the stage's swing at 4.4 GHz from 0.54 to 0.40 V, and cross-coupled keepers between the
   two sides latched.
3. One gain stage followed by an AC-coupled self-biased inverter: at its trip point a 1 µm and 2 µm inverter has
   too little bandwidth at slow, and its output swung 0.3 to 1.0 V.
4. A wider pair in the second gain stage, 16 or 20 tail units, or longer loads in either gain stage: none of them
   passed the runts at 4.4 GHz with 1:1 mirrors.

13.4 Commands missed in a window of the input cycle
---------------------------------------------------

With the finer sweep the stage missed divide-by-3 commands that reached it about 0.84 to 0.89 of an input cycle
after the rising crossing of ckp and ckn: at slow one of the two at 3.8 GHz (bench ``cml`` with a 12 ns lead, with
the first shifter as with the new one), and at ss, 1.14 V, 125 °C with bcs passives all four from 3.8 to 4.0 GHz
(``make crossings-cml``). Commands at 0.81 to 0.82 and from 0.90 of a cycle were served. A hold of the bench's
commands for the first 1.5 ns of each step, tried while the step itself was thought to cause the miss, was
dropped. The stage is not changed here, so the window stays open for the stage. A missed command can leave a runt
on the output (3.8 GHz at the crossing), so the shifter is judged only on the periods that the stage divided
right. A command in the window can also leave the output within 20 mV of zero for about 0.7 ns while the counts
stay right: at the crossing with 6 ps time steps this happened at 4.05 GHz, and the shifter gave no edge there.

13.5 Bench CPU with the CMOS load
---------------------------------

With the first CMOS 2/3 cell as the shifter's load and 50 MHz steps, 4 ps time steps over 276 ns took 7.3 to 7.8
CPU minutes a corner. The sweep now ends at 4.7 GHz with 5 ps steps, at least 42 a cycle. Steps of 6 ps cut the
time points by 17 % but not the CPU time at slow, and changed the result at the crossing (13.4), so the step stays
at 5 ps.

13.6 Start of the first CMOS cell
---------------------------------

At the crossing the first CMOS 2/3 cell's first output period after the 12 ns lead held three shifter cycles,
because the cell had started only with the stage, near 10 ns. The lead is 14 ns.

14 Band search and modulator
============================

14.1 Start written during the band search
-----------------------------------------

The band search and the frequency counter took a start only when idle. A start written while a search ran
restarted the bias time, the old search went on counting under its own trial band, the new search start was
dropped, and the sequencer took the old search's done with the new target. The restart cases of the ``logic``
bench (Icarus, tt band table) showed it on the earlier logic: N = 29.44 started again 2.4 µs after the first start
ended in band 4, where a single start gives band 5, and a first start two bands away (band 7) moved to 29.44 at
2.4, 5 and 7 µs ended in bands 4, 6 and 7. All eight cases ended 206 to 956 REF cycles after the second start, where
a single search takes 1083, and 60 of the 70 restart cases failed. In the closed model loop of the same bench,
N = 28.16 started again with 29.44 at 6.5 µs ended in band 9, 3.84 steps from the target. The ``logic_restart`` row
read 61 cases on that logic.

Each start now aborts the search with the sequencer's clear, and the search also restarts from any state at its
own start. An abort drops the count window: the counter closes it with no done and opens no new one until FB has
shown the old one closed, which it awaits for at least 6 REF cycles because a window of one REF cycle can raise
the FB flag a few FB cycles late. A window asked for in that time opens after it.

14.2 Forced band that can't reach
---------------------------------

With the band override set, ``band_found`` read 1 although no search ran, and a forced band that could not reach
the target gave neither lock nor cal_fail (band 12 forced for N = 29.44). ``band_found`` now stays low in override,
and the sequencer ends in cal_fail when no lock shows within 2048 REF cycles of release, with a forced or a
searched band. A lock seen once stops that count, so a later loss is reported as loss only. The searched
time-out case moves the bench's oscillator 2 % after release, because the oscillator held at its tap voltage in
band 5 for N = 29.44 raised lock 269 REF cycles after release. On the earlier logic the ``logic_no_lock`` row read
3 cases: both Icarus cases and the model loop with band 12 forced ended with no cal_fail, and the forced case
set ``band_found``.

14.3 Dither at an integer ratio
-------------------------------

The modulator's dither was tied on, so at N = 29.000 the word left 13 on 4.8 % of 100,000 cycles (reference model
of the earlier logic). The dither is now held off while the fraction is zero, and the modulator test finds P = 13
on each of 5000 cycles there.

14.4 Modulator timed at two search periods
------------------------------------------

The constraints gave the modulator a multicycle of two 3.9 ns FB periods, 7.8 ns, while the shortest FB cycle in
lock, 27 VCO periods at the top of a band on a loop railed high, is about 6.8 ns. Its data paths are now timed at
6.7 ns and its falling-edge word at a quarter of that, 1.675 ns. A plain Yosys mapping timed in OpenSTA against the
slow library (ideal clocks, no wire load, not the flow) then missed the falling-edge word by 0.13 ns: the word
summed three registered carries with the integer part inside that window. The carries' sum is now registered on
the rising edge from the values about to be stored, so the falling edge adds one small term to the integer part.
The word sequence is unchanged (the modulator test compares it with the reference model), and the same mapping
meets the falling-edge window by 0.24 ns and the 6.7 ns paths by 2.1 ns.


15 Lock detection
=================

15.1 Window shorter than a locked UP pulse
------------------------------------------

The first window delay was two of the kit's long delay cells, 0.52 ns at fast. A locked loop's UP lasts until
the PFD clears, up to about 1.2 ns after REF at fast (FB up to 0.70 ns late, then the flip-flop and the clear), so
the window flip-flop found UP high in every cycle and flagged each one (trial deck, fast, every offset from -700
to +2000 ps). The delay is sized from the detector bench's lag limit instead.

15.2 Window too wide at slow
----------------------------

With six long delay cells the window ran from about 475 ps of FB lead to about 1775 ps of lag at slow (detector
bench, a first sweep in 50 ps steps): 2.25 ns, which a loop 1000 ppm slow crosses in 281 cycles, so such a loop with
a constant divider word could show lock. The delay cells scale by about 2 from fast to slow, as the PFD's clear
does, so the lag side can't be shortened without losing the fast margin. The lead sample now comes one short delay
cell after REF, and the chain is that cell, five long ones and the shortest, which keeps the window within 256
cycles at slow and the margin above 100 ps at fast (rows pfd_window_width and pfd_window_margin).

15.3 Lock cleared on one miss
-----------------------------

In the first RTL a single miss after lock took the branch meant for the climb to lock and cleared lock without
setting loss (Icarus, N = 28.16 held 300 ppm slow with a trial window: lock rose at 2.81 us and fell at 3.38 us with
loss 0). Once locked, only a count two off, four misses in eight cycles or a REF gap now end lock, and each sets
loss.

15.4 Count base stuck off after a short REF gap
-----------------------------------------------

A gap of 12 REF cycles in pull-in is shorter than the watchdog's 16 FB cycles at the lock ratio, so the sequence
goes on, but the FB count gained 12 on the REF count for good, and lock never came (Icarus case
ref_gap_in_pull_in of the logic bench). The count base is now read again whenever the count is off before lock.

15.5 Watchdog on REF/2
----------------------

The watchdog was run once on a copy that sampled REF/2 instead of REF/4, with FB edges from the modulator's words
swept from -0.5 to +0.5 ns in 50 ps steps of 100 us: it tripped 5 times at N = 28.5 and 51 times at N = 28.51, and
not at 28.49 (Icarus, watchdog cases of the logic bench). With REF/4 no case trips.

15.6 Window rows on a short window
----------------------------------

The window rows were run once on a copy whose window chain skipped one long delay cell (detector bench at fast):
the lag limit fell from 840 to 610 ps, and a locked loop missed 1228 of the 24576 cycles (margin -90 ps), so
pfd_window_misses and pfd_window_margin failed.

15.7 Detector bench CPU
-----------------------

The window's delay cells and flip-flops more than doubled the devices of the PFD block, and with them the CPU of
the charge sweep at its fixed 5 ps step. The charge sweep and the window sweeps now take their own steps (at most
50 ps) under a relative tolerance of 1e-4. At every corner this moved the gain by less than 0.1 %, the lock point
by 3 ps or less, the reset pulse by 4 ps or less and the reset margin by 0.5 ps, and left the dead zone and
monotonicity unchanged.

15.8 Model loop settles earlier than the transistor block
---------------------------------------------------------

With the model PFD's window set to the transistor block's limits at tt, the model loop at N = 29.44 missed 32 of 313
cycles in lock, and lock never rose (that case of the logic bench, rerun with the window flag saved): its FB settles
about 0.2 ns after REF, not 0.43 ns, because the model's clear is shorter, and the modulator's excursion took FB up
to 0.32 ns ahead of REF. The model's window is now placed about its own lock point, as the transistor block's is
about its own.

15.9 Bleed moved VCTRL while parked
-----------------------------------

With only hold raised after a REF loss, the pump's bleed went on charging the filter and VCTRL moved 55 mV over
the 2 us outage (logic bench case ref_lost_2us). The watchdog now also drops pump_en, so the pump parks on its
dummy as in the other held states.

15.10 VCTRL step before the pump parks
--------------------------------------

With REF held low, DN stays on from the first FB edge after the last REF edge until the watchdog parks the pump,
about 150 ns later at the lock ratio (16 FB cycles with no REF/4 change, the synchronizer and the parking flop).
In that time the pump moves the filter's integrator by about 80 mV (logic bench case ref_lost_2us, model loop at
50 uA); once parked, VCTRL holds within 1 mV. The 20 mV asked of the outage holds only from the parking on:
parking within about 30 ns would need a watchdog of about four FB cycles, while REF/4 itself changes only every
second cycle.

Once lock has been seen, FB stays inside the phase window, and a REF/4 change reaches the FB side every second
edge, so the watchdog now trips after five silent FB edges there and keeps sixteen before lock, where the search
runs FB at ratio 16. In the same case the loss comes 7 FB cycles after the last REF edge in Icarus and 59 ns after
it in the model loop, and VCTRL moves 33.5 mV before the pump parks. The FB offset sweeps run without lock, so they
hold the sixteen-edge count; the locked cases at N = 28.16, 28.49, 28.5, 28.51 and 29.44 (100 µs each at the fast
and slow windows) trip nothing, while a count of one edge trips 5,110 times in the locked case at 28.5. Four edges
(a trial of the ``logic`` bench at tt) parked the pump 50 ns after the last REF edge with 29.2 mV moved, still above
20 mV, so five stand, and the step stays open. Parking within 20 mV needs the pump stopped within about 30 ns,
which only a detector of DN held past an FB edge, in the PFD block, could give.


15.11 Settling runs slowed by the window
----------------------------------------

The ``loop`` bench's settling runs hold the transistor PFD, so the window's delay chain and flops switch in every
REF cycle there too. In run C11 the settling run at tt took 115,031 time points against 72,155 in run C10, and the
bench's CPU rose from 31.5, 28.0 and 36.0 to 50.3, 46.5 and 52.3 minutes at tt, slow and fast. The window stays in
the block that the loop runs, and the cost stands in the open CPU budget.


16 Logic flow
=============

16.1 Modulator exception lost in the flat netlist
-------------------------------------------------

The constraints looked for the modulator's registers as ``modulator/*/D`` and left the exception out quietly when
nothing matched. The stock flow flattens the design and names those registers ``modulator.p[3]`` and so on, so the
first trial run of the flow timed the falling-edge word at a quarter of the 3.9 ns search period, and setup missed
by 0.37 ns at slow. The constraints now find the registers under either name and stop the run when none is found.

16.2 Setup row on a shortened FB period
---------------------------------------

The flow was run once on a copy of the constraints with the FB period at 2.0 ns instead of 3.9 ns. The readers of
the ``flow`` bench gave a worst setup slack of -1.016 ns at slow and -0.410 ns at fast on that run, so
``logic_setup`` fails on it, while violations and hold slack stayed in their limits.

A second copy added a hold uncertainty of 0.5 ns on every clock to ``flow/final_report.tcl`` alone, after the flow's
own repair, as a clock skew that the repair never saw would (commit c01d3de with that edit, ``signoff sim
signoff/pll.toml flow``). The bench read a worst hold slack of -0.359 ns, so ``logic_hold`` fails on it, while setup
stayed at 0.182 ns. No copy was run that breaks ``logic_routed``: a routing or antenna violation was not planted.

16.3 Logic power
----------------

The routed logic draws 7.49 mW at the typical corner (``flow`` bench, run flow_a: OpenSTA on the extracted netlist,
REF and FB at 125 MHz, a data activity of 0.1 a cycle), and the flip-flops and the clock tree take 95 % of it. All
493 registers are clocked in every cycle. The lock detector holds 204 of them and the modulator 64, and both run in
lock, while the band search, the frequency counter, the sequencer and the register file (164 together) hold still
there. The loop bench adds this figure to the analog blocks, so the ``power`` row moves further above its 28 mW, to
about 35.7 mW with run C11's analog figure. Gating the clocks of the idle blocks in lock would remove about a third
of the logic's power, and a lock detector with fewer registers more. The RTL is unchanged here, and the row stays
open.


17 Reference spur
=================

17.1 Locked run that was not yet periodic
-----------------------------------------

The first locked runs of the ``spur`` bench started REF ahead of FB by the bleed's share of a period (398 ps at tt),
where the behavioural pump balances. The transistor PFD and pump balance later, near 470 ps at tt, and the loop's
R1·C1 tail moved towards that point for microseconds. After 48 REF cycles the 125 MHz line of VCTRL still grew by
2 to 4 % in every 8-cycle window (trial runs of the bench at tt). The bench now starts the loop at the lock point
of a short charge sweep of the transistor PFD and pump (433 ps at tt). In a run of 40 cycles the line then moves
by at most 2.8 % between the last two windows (tt, slow and fast, each with five mismatch samples), and the
reading fails where it moves by more than 5 %.

17.2 Modulator start kick at a fractional ratio
-----------------------------------------------

At N = 28.75 the first FB edge after the modulator's reset came 815 ps after REF, against 182 to 604 ps in the
repeating pattern that follows. The first words after reset give short cycles (ratio 28), so the first edge
sits about 1.5 VCO periods behind the mean line of the edges after it. The extra UP charge moved VCTRL by 7 mV, and the loop had not recovered within 48 cycles (trial run of the bench at
tt). The pump's charge in each cycle is set by the bleed whatever the ratio, so the 125 MHz line is the same to
first order at a fractional ratio (-62.4 dBc on that unsettled record against -61.7 dBc at N = 29). The bench
runs the integer ratio N = 29, which holds the reference line alone.

17.3 Gain runs read off under mismatch
--------------------------------------

Two of the first five mismatch samples at tt stopped in the gain runs, whose 1 ns windows at 10 and 14 ns read up
to 7 MHz apart (``spur`` bench with samples at tt). Under mismatch the two half periods of ck0 - ck4 differ, and a
window timed on both edges reads high or low by whether it holds an odd or even count of half periods. The gain
runs are now timed on rising edges alone, which gives steady readings on the same waveforms.


17.4 Pump that only sources
---------------------------

The ``spur`` bench was run once at tt on a copy of ``xschem/cp.sch`` whose DN gate takes ``vss`` in place of
``dn``, so that the down current always goes to the dummy branch and the pump only sources (commit c01d3de with
that edit, ``signoff sim signoff/pll.toml spur --corner tt --samples 0``). The bench stopped at its pump check
("pump down current is not positive over the window"), so ``ref_spur`` gave no value at tt and fails. A pump whose
UP mirror is doubled was weighed and not used as a planted case, because the lock point moves until the charge in
each cycle matches the bleed, so the 125 MHz line barely moves.

18 Phase spacing
================

18.1 Tap buffer mismatch sets the spacing
-----------------------------------------

With the first cut of ``rtw_buf`` (input stage 2.4/1.2 µm, output stage 6/3 µm) the ``phase_spacing`` row was missed
at every corner (``phase`` bench, schematic, ten samples a corner on commit f9b72f5). The worst pair of each sample
lay between 2.59 and 7.65° at tt, 4.53 and 16.93° at slow and 1.92 and 4.89° at fast, against 3°. The architecture
budgeted a standard deviation of 0.6° for each spacing, while over the ten samples it was 2.5 to 4.7° at tt, 5.2 to
9.0° at slow and 1.6 to 3.1° at fast.

Trial decks on the bench's own samples (the phase run alone, at the lock point that the sample found) split the
error by cell with the kit's ``mm_ok = 0`` on the others. The line nodes themselves stay within 0.06° of 45° under
full mismatch at tt, and with every cell but ``rtw_buf`` matched the buffer outputs keep 2.6 to 3.1° RMS, while
mismatch in the gain, direction, varactor, bank, bias and divider cells alone gives at most 0.18°. The first cut
took 82 ps from the line's crossing to its output's crossing at tt, and its output edge into 30 fF rose at 21 V/ns,
so a spread of 2 % in its drive moved a tap by about 1.6 ps (2.1°). With mismatch in the first stage alone the worst
pair of one sample read 3.3°, and in the second stage alone 2.5°. With mismatch on one kit parameter at a time in
the buffers, the length spread gives 1.5° RMS, the threshold spread 1.3° and the mobility spread 0.6°. The kit draws
the length and width offsets (2 nm and 4 nm) once per instance and does not scale them with area or fingers, so
every device at L = 0.13 µm carries about 1.5 % of drive spread whatever its width.

Each sizing trial was run at the worst slow samples of the first cut (5, 10 and 1, which read 16.93, 14.37 and
11.89°) with every cell's mismatch on. Supply figures are the oscillator's own supply at the sample's lock point.

1. Every buffer device twice as wide: 5.49, 7.23 and 9.30°, and 2.63° against 7.65° at tt sample 5, where the
   supply rose from 22.45 to 24.24 mW. The power row is already missed, so this does not stand.
2. Four times as wide: 4.38 and 5.38° at slow samples 5 and 10, at 23.5 mW against 18.9 mW. The gain over twice as
   wide is small, because the length offset, which width does not reduce, now dominates.
3. Output stage at L = 0.26 µm with its width doubled, and both stages at 1.5 times the length and width: the output
   stage at twice the length no longer swings through VDD/2 at slow, and at 1.5 times the spacing still moves by 0.9
   to 1.5° over the last three cycles of the run.
4. Tap loads of 15 fF in place of 30 fF, buffers as drawn: 15.11 and 12.37° at slow samples 5 and 10. The load is
   not what sets the spread.
5. Input stage alone twice as wide: 4.22° at slow sample 5, at 0.58 mW more. The output stage at twice the width
   with the input stage as drawn does not settle, because its gates slow the input stage's edge further.
6. Input stage twice as wide and output stage at 0.75 of its width: 3.41 and 4.85° at slow samples 5 and 10, and
   2.12° at tt sample 5, where the supply fell from 22.45 to 22.32 mW. The bands move down by about 9 MHz.
7. Input stage three times as wide, output stage at 0.75: 2.48 and 3.98° at slow samples 5 and 10, at 0.3 mW more
   than trial 6 at slow.

The slow edge at the output stage's gates, which the input stage drives, is the main source of the spread: the first
cut's input stage drove gates 2.5 times its own width. Trial 6 (input stage 4.8/2.4 µm, output stage 4.5/2.25 µm)
adds no supply current, and without mismatch at tt sample 5's lock band and VCTRL the oscillator's supply read
22.30 mW against 22.42 mW with the first cut. Over ten samples a corner it read 4.69° at tt, 7.46° at slow and 3.41°
at fast. The divider tap buffer ``rtw_dbuf`` could not take the same input stage: with it the ``cml`` bench at slow
read toggle_max 3.6 GHz, because the faster clock edges move commands into the window of 13.4.

Trial 6 was drawn and run whole in CI (run C14), and taken out again. Its wider input stage adds gate capacitance
at every line node, so the bands fell by about 9 MHz, and at slow band 0 topped out at 3.737 GHz against 3.746 GHz
before. The band search's end-band recount for 3.68 GHz needs the band's edge to beat the target by the largest
drift plus 0.2 step, so the ``model`` bench's search at slow ended in cal_fail and gave no bandwidth, margin, lock
time or drift-ramp figure there. In the same run ``lock_cycles`` at fast fell from 10 to 9. The first cut of
``rtw_buf`` stands, so the row is missed at the first cut's figures (7.65°, 16.93° and 4.89° on commit f9b72f5, and
the final run's figures in the datasheet). A buffer of less delay spread needs the tank's other capacitance cut by
the buffer's added input capacitance, so that the bands keep their place, and every oscillator row run again. That
was not done, so the row stays open.

18.2 Phase run started too weakly at slow
-----------------------------------------

The first ``phase`` deck built its forward wave with 200 µA for 0.6 ns. At slow the line was still far from full
swing at release, the buffers toggled only after about 1.8 ns, and the spacing still moved by 8.3° over the last
three cycles of a 3.2 ns run, which the measurement rejects. At 1.2 mA the line's differential amplitude at slow is
0.76 V from 0.4 ns and 0.93 V from 1.6 ns, against 0.94 V settled, and the spacing settles within 0.06° 2.3 ns after
the start. The phase run now reads its last three cycles after 2.3 ns at every corner.

18.3 Lock search read at the wrong step
---------------------------------------

The lock search first ran both of its short runs at 50 steps a cycle. At fast the phase run at 200 steps a cycle
then ran 40 MHz below the frequency that the search had read, and the band came out as 11 against the oscillator
bench's 9. The second search run now uses the phase run's step, and the band at fast is 9. The phase run still reads
7 to 15 MHz below 3.60 GHz, because the frequency falls as the amplitude settles after the search's window. This
does not matter for the figure. At tt sample 1, two bands either side of the lock band, or VCTRL at 0.45 or 0.75 V,
moved the frequency by up to 53 MHz and the worst spacing by at most 0.10°.


19 Crossings
============

The figures in this section come from the crossing runs of the benches (Crossings of the ranges, section 1) on the
circuits of commit b6e7086, schematics with the drawn CML 2/3 stage extracted, unless a note names a trial.

19.1 Backward wave held at ss, 1.14 V, −40 °C
---------------------------------------------

The oscillator bench at ss_cold_low again held a backward start at 315.1° for the whole 20 ns, while a kick started
forward at 45.0°, as in 9.10. The lag of the direction cells does not cause it: a small-signal trial of one
``rtw_dir`` cell at 3.6 GHz, inputs and outputs held at VDD/2, gives a lag of 43.4° there against 45.9° at tt. Its
transconductance falls instead, to 1.15 mS against 2.93 mS at tt and 1.93 mS at slow, because the raised
threshold of ss devices at −40 °C leaves little overdrive at a 0.57 V common mode. The same deck at 1.26 V, with
the injected wave kept at its 1.14 V current, held at 315.0° as well, so the case follows the temperature and not
the supply.

Trials of the bench's own backward deck at ss_cold_low widened the four devices of every direction cell and
shortened the lag resistor in proportion, so that the lag stayed put. Their results are listed below.

======  ==========  ================  =================================
Width   NMOS (µm)   Release (swing)   Rotation
======  ==========  ================  =================================
1.25    11.25       0.090             held at 315.1° to the end
1.5     13.5        0.083             forward (45.0°) from 5 ns on
2       18          0.071             forward (45.0°) from 5 ns on
======  ==========  ================  =================================

A trial sweep of every band at tt (1.2 V, VCTRL 0.84 V) with the 1.5 times cells drew 24.8 mW from the oscillator's
supply against 22.7 mW, and ran 43 to 54 MHz lower. The power row is already missed at tt, and the lower bands would
widen the gap at ff with wcs passives (19.2), so the case is not mended and stays open
(``crossing_backward_start``).

19.2 Band cover at the passives crossings
-----------------------------------------

The bands span 450 to 480 MHz at every crossing, but most of the tank is cmim, so the cap corner moves them all
together. With the same devices, supply and temperature, the bands at ss_hot_bcs lie about 7 % above those of the
slow corner, which has wcs passives. At ff_cold_wcs the bands reach only 3.188 to 3.647 GHz, so no band serves 3.68
GHz and the oscillator bench stops. Trial sweeps at ff with wcs passives put band 0's top below 3.68 GHz at every
pair of supply (1.14 or 1.26 V) and temperature (−40 or 125 °C), at 3.670 GHz at best. At ss_hot_bcs they reach 3.515 to 3.989 GHz. Band 15 then serves both 3.52 and
3.60 GHz, and when it is calibrated at −40 °C, 1.26 V for 3.52 GHz and held at 125 °C, 1.14 V, it moves 27.6 MHz up
with no lower band behind it, so ``frozen_reach`` reads 0.81. Both cases need a wider bank, or a tank with less of
its capacitance in cmim, so that every corner's span covers the output range with the drift on both sides. This is a
new cut of the oscillator and is not done here (``crossing_band_cover``).

19.3 Operating point of the PFD at ss and −40 °C
------------------------------------------------

The detector bench stopped at ss_cold_low because ngspice found no operating point. Its first Newton step gave
NaN on every node of the PFD block's kit flip-flops, and gmin and source stepping then failed too. The same deck
failed at 1.2 V, and each flip-flop, gate and delay cell alone converged, so it is a convergence failure of the
whole block, not a fault of a cell. With ``noopiter`` the simulator starts from gmin stepping and finds the point,
after which every detector row is met at that crossing. The option is set in the crossing configurations that
hold the PFD (``crossings_pfd.toml`` and ``crossings_model.toml``). The CI corners converge without it, so the
benches in ``signoff/pll.toml`` are unchanged, but any future corner at ss and −40 °C will need it.

19.4 Dead zone from integration error at ss_hot_bcs
---------------------------------------------------

The detector bench read a dead zone of 4 ps at ss_hot_bcs, where the charge rose 0.10 fC from 0 to +4 ps of
error against 0.20 fC at the pump's gain. A trial of the same sweep with 2 ps steps near zero, at the bench's
relative tolerance of 1e-4 and 50 ps largest step, gave steps of 19 to 120 µA around a gain of 49.6 µA, so the
charge scatters by about 0.05 fC from one error to the next. With a relative tolerance of 1e-5 and a 5 ps largest
step every step lay between 44 and 63 µA and the dead zone read 0, at 3.9 times the CPU (175 s against 45 s). The
block has no dead zone at this crossing, and the miss belongs to the bench's integration. A bench that resolves a
4 ps step needs the tighter settings near zero error.

19.5 CML stage at ss, 1.14 V, −40 °C
------------------------------------

At ss_cold_low the extracted CML 2/3 stage divided every command right up to 4.25 GHz and its shifter up to 4.20
GHz, against the 4.4 GHz of the stage's own rows. The oscillator's bands there end at 3.861 GHz, so the chain keeps
8.8 % of headroom in use. The stage, its bias and the shifter draw 3.89 mW there, more than at slow, and which of
its latches or the shifter sets the limit was not traced. The stage is drawn, and a faster stage at this crossing
needs a new cut of its layout, so the case stays open (``crossing_cml_cold``).

19.6 Divider count at 4.0 GHz at ff, 1.14 V, 125 °C
---------------------------------------------------

At ff_hot_low the divider chain counted 30 input cycles for P = 15 at 4.0 GHz with the word changed 0.3 ns after
the falling FB edge, and it counted 30 for P = 13 in the lead cycles before it. At 3.6 GHz every count was right,
and a trial of the top words at 3.8 GHz counted every cycle right. The oscillator's bands end at 3.777 GHz at
this crossing, so the chain does not see 4.0 GHz there. The CML 2/3 stage divided by 2 in every cycle of the run,
so it missed each command to divide by 3, while the cml bench finds it right to 4.6 GHz at this crossing. The
miss is taken to be the window of 13.4, in which the stage misses commands that reach it late in the input
cycle, but the command's timing in this run was not traced. The row keeps the loop bench's 4.0 GHz and stays missed at this crossing
(``crossing_divider_top``).

19.7 Filter preset switches leak at ff and 125 °C
-------------------------------------------------

The model bench stopped at ff_hot_low, because the filter cell's AC response no longer fitted the R1, C1, C2, R3
and C3 network (27.3 % of the test current against 2 %). An operating-point trial of the ``lpf`` cell with its pump
node held at VDD/2 and the preset off finds 1.0 µA flowing out of the cell there, against 1.6 nA at tt, 32 nA at
slow and 0.9 nA at fast. It comes from the six PMOS and six NMOS preset switches (40 µm and 20 µm at 0.13 µm),
which are off in lock. In the same trial the current scales with the switch width (0.51 µA at half width and
0.25 µA at a quarter) and rises with the length (2.8 µA at 0.26 µm and the same width), so narrower switches, not
longer ones, would cut it. In lock the pump must cancel that current, which at the pump's 46.5 µA gain moves the
lock point by about 170 ps and adds to the reference spur. No corner of CI holds fast devices at 125 °C. Narrower
switches change the preset levels and times, and the filter cell sits in the model, loop and noise benches, whose
runs at tt do not fit in this work, so the case is not mended and stays open (``crossing_filter_leakage``).

19.8 CML stage starts late at ss, 1.14 V, −40 °C
------------------------------------------------

The model bench also stopped at ss_cold_low, in its short divider run at word 13, which counts from 5 ns after the
supplies rise. The CML 2/3 stage toggled only four times in its first 8 ns, and the FB cycle from 10.1 ns counted 34
input cycles (16 stage periods, two of them by 3) against 29. From the FB edge at 19.6 ns on, every cycle
counted 29. The divider bench, which counts from 8 ns and drops two lead cycles, counted every cycle right there. A start
that takes about 20 ns does not matter to the loop, whose band search begins microseconds later, but the model bench
can't read the divider's latency at this crossing until its short run counts from later (``crossing_model_runs``).

19.9 Spur bench finds no band at the passives crossings
-------------------------------------------------------

The spur bench stopped at ss_hot_bcs and at ff_cold_wcs with no figure, because no band within three tries put
the lock voltage for 3.625 GHz (N = 29) within 0.1 V of its two gain levels. The bench takes its first band from
the CI corner of the same name and falls back to band 6, the band at tt. At ss_hot_bcs bands 6, 7 and 8 ran at
about 3.68 to 3.80 GHz between 0.47 and 0.67 V, and at ff_cold_wcs bands 6, 5 and 4 ran at about 3.39 to 3.49 GHz
between 0.53 and 0.73 V. The circuits are not at fault at ss_hot_bcs. A trial of the same script started in band
14, where the phase bench locks 3.60 GHz at that crossing, locked at 0.630 V and gave −60.0 dBc.

At ff_cold_wcs the bench can't lock 3.625 GHz even from the right band. Band 0, the highest, ran at 3.517 GHz at
0.53 V and 3.582 GHz at 0.73 V, so its lock voltage lies at 0.862 V. That is inside the pump's window (up to 0.96
V), but 0.13 V above the upper gain level, and no band puts it nearer the middle. This is the band cover of 19.2,
whose band 0 ends at 3.647 GHz. A trial from band 0 with the reach widened to 0.2 V gave −62.4 dBc, from a gain
extrapolated beyond its runs.

The bench needs a first band taken from the corner's own sweep, or a search that steps by the measured band
spacing, before the crossings can run it unattended. The bench is not changed here (``crossing_spur_band``).


20 Tap buffers and phase spacing, second pass
=============================================

The trials below ran outside CI on a trial deck that holds the eight tap buffers alone, each driven by the line
waveform of its node. That waveform was recorded at the ``phase`` bench's lock point at the corner on the first cut,
with node k delayed by k/16 of a cycle, and the kit's mismatch libraries drew twelve fixed seeds. With the first cut
this deck read the worst pair at 7.81° at tt, 16.82° at slow and 4.88° at fast over twenty seeds, against 7.65°,
16.93° and 4.89° in run C15, so it ranks sizings as the bench does. The figures are the standard deviation of every
spacing over the twelve seeds, the worst pair over those seeds, and the supply power of the eight tap buffers at
slow. The first cut read 6.24°, 16.82° and 2.0 mW at slow.

20.1 Input stage threshold sets the rising edge
-----------------------------------------------

The row reads rising edges only. With mismatch on one device of a buffer at a time (input stage 9.6/4.8 µm, output
stage 9/4.5 µm, 3.24° in all at slow), the input stage's NMOS gave 2.52° and the output stage's PMOS 1.45°, while the
other two devices gave 0.25° and 0.34°. With the threshold offset of the input NMOS set to zero its share fell to
0.83°, and with the length offset set to zero it did not fall. The line's edge at VDD/2 rises at 15 V/ns at slow
against 23 V/ns at tt, and the input stage switches below VDD/2, so a threshold offset of 7 mV in a 2.4 µm device
moves the edge by about 1.4 ps. The input stage needs gate area, and an NMOS wider than its PMOS.

20.2 Devices split without more area
------------------------------------

The first cut with its input stage split into two devices and its output stage into three, at the same widths, read
8.98° of deviation at slow with a worst pair of 25.15°. The narrower fingers drive less, the output no longer reached
1.06 V at slow, and the spacing moved by 0.45 to 0.72° over the last three cycles, so the edges carried memory of
the cycle before. Splitting helps only where the length offset dominates (20.5).

20.3 Longer chains
------------------

Three stages (2.4/1.2, 6/3 and 15/7.5 µm) read 6.81° at slow with a worst pair of 20.28°, three stages from 3.6/1.8 µm
at a taper of 2.5 read 5.98° and 14.10° at 5.26 mW, and four stages read 8.48°. Each added stage brings its own
offsets and delay, and the kit does not scale the length offset with width, so a longer chain spreads more.

20.4 Cross-coupled complementary outputs
----------------------------------------

Weak inverters between the outputs of a tap pair (ck\ *k* and ck\ *k+4*) were tried on a buffer of input stage
9.6/4.8 µm and output stage 9/4.5 µm, which read 1.54° and a worst pair of 3.81° at slow without them. Inverters of
2/1 µm read 1.82° and 5.42°, of 4/2 µm 1.94° and 5.70°, a 2/1 µm pair between the first stages' outputs 1.72° and
6.04°, and both together 1.85° and 4.33°, at 0.5 to 0.9 mW more. The small inverters bring offsets of their own, and
each edge now fights the other output's latch, so the pairs are not held together. A phase-averaging ring between
adjacent outputs was not tried, because the buffer of 20.5 meets the row without one.

20.5 Wider input stage and a split output stage
-----------------------------------------------

An input stage with NMOS wider than PMOS and output stages of 12/6 µm read 1.13° at slow (8/12 µm) and 1.15° (12/12
µm), and there the output PMOS gave 0.91° of it, 0.20° of that once its length offset was set to zero. Splitting the
output stage into separate devices, each with its own offset, gave the following at slow.

============================================  ==========  ==========  ==========
Input stage P/N (µm), output stage P/N (µm)   Deviation   Worst pair  Power
============================================  ==========  ==========  ==========
8/12 in one, 12/6 in four                     0.83°       2.13°       3.77 mW
8/12 in two, 12/6 in six                      0.82°       2.02°       3.94 mW
6/9 in two, 10/5 in five                      0.85°       2.06°       3.41 mW
5/7.5 in two, 9/4.5 in six                    1.26°       4.17°       3.09 mW
4/6 in two, 8/4 in four                       1.83°       4.45°       2.74 mW
============================================  ==========  ==========  ==========

The third line is now drawn. The dummy buffers on nodes 3, 5 and 7 are now ``rtw_bufload``, the same input stage
into the gates of the output stage with no output devices, and the divider buffer ``rtw_dbuf`` takes the same input
stage ahead of its own three stages. The input stages add the equivalent of about 9 fF across the lines at each node, so
the tank's cmim fell from 4.2 to 3.45 µm square (27 to 18 fF). The ``phase`` bench's short search at band 6 and mid VCTRL read
3.6069, 3.5415 and 3.6633 GHz at tt, slow and fast at 3.35 µm, and 3.6008, 3.5350 and 3.6575 GHz at 3.5 µm, against
3.6023, 3.5324 and 3.6655 GHz on the first cut. The gate capacitance and the cmim follow the corners differently,
so no one size holds all three corners within 2 MHz. The size of 3.45 µm is drawn.

20.6 Divider buffer with the tap buffer's input stage
-----------------------------------------------------

With the new input stage as the first stage of ``rtw_dbuf`` the ``cml`` bench at slow read toggle_max 3.8 GHz and
shifter_max 4.0 GHz against 4.5 and 4.4 GHz in run C15 (commit 77882ec, ``signoff sim signoff/cml_div23.toml cml
--corner slow --samples 0``). The stronger first stage, whose NMOS is wider than its PMOS, changes the clock's delay
and duty cycle into the CML stage, as the wider first stage of 18.1 did. The divider buffer now keeps its first
stage of 2.4/1.2 µm, and a load inverter of 3.6/7.8 µm beside it on the same input, loaded by its share of the output
stage's gates, makes up the tap buffer's input widths, so node 1 still carries the load of every other node. The
same run then read 4.5 and 4.4 GHz (commit 000b6a7).


20.7 One sample of ten beyond the row at slow
---------------------------------------------

The buffers of 20.5 first ran in the ``phase`` bench with the divider buffer of the tap input stage (commit
77882ec), and the worst pair read 1.38° at tt, 1.82° at slow and 1.05° at fast over ten samples a corner. The load
inverter of 20.6 adds instances ahead of most tap buffers in the netlist, so the kit draws every later offset in a
new order and the samples are new ones. On commit 000b6a7 nine samples at slow read 0.90 to 1.57° and sample 10 read
3.77°, between ck1 and ck2 (48.77°). On commit f92c7df, whose netlist is the same, that sample read 2.04° at tt on
the same pair, against 0.41 to 1.57° for the other nine. The spread of each spacing over the ten samples at slow is
0.5 to 1.5°, so the row at 3° holds the bulk of the draws with little room for the tail, and one device drawn far
out in the buffer of ck1 or ck2 is enough to miss it. The device was not traced, and the fast corner was not run
again on this netlist. A wider output stage, split further, or a ring that averages adjacent outputs through passive
parts is the next step.

20.8 Lock run too short at slow
-------------------------------

With the buffers of 20.5 the bands at slow rise by 4 to 9 MHz (``osc`` bench, commit 77882ec, 3.280 to 3.755 GHz
against 3.276 to 3.746 GHz in run C15). The ``model`` bench's band search at slow then found its bands for all three
targets and did not end in cal_fail, but its lock run for 3.68 GHz settled at 15.2 µs, inside the final quarter of
its 20 µs run, so the bench stopped and gave no bandwidth, margin, lock time, spur or drift-ramp figure at slow
(commit 000b6a7). In run C15 the lock time at slow read 14.76 µs. The lock time limit is 20 µs, and a 20 µs run
can't judge any lock after 15 µs, so the lock run now lasts 27 µs. On commit f92c7df the bench at slow gave every
figure: bandwidth 1.31 to 1.75 MHz, phase margin 58.4° at least, lock time 15.36 µs, fractional spur −57.0 dBc and
the drift ramp held, at 15.5 CPU minutes.


21 Logic power in lock
======================

21.1 Idle blocks clocked in lock
--------------------------------

In lock only the lock detector, the REF watchdog, the modulator and a few synchronizers have work to do, yet all 493
registers of commit 559a6de took both clocks in every cycle, and the flip-flops and the clock tree drew 95 % of the
logic's 7.49 mW (16.3). The band search, the frequency counter's REF and FB sides, the sequencer, the register file,
the ratio word on either side and the lock detector's base now sit behind the kit's integrated clock gate
(``sg13g2_lgcp_1``), instantiated in ``rtl/clock_gate.sv`` under the synthesis define with a latch-and-AND model for
Icarus. Each gate's enable is true in every cycle in which one of its registers could change, so the logic is
cycle for cycle the same as before. The ``logic`` bench (tt, commit bc09429) reads 0 failures, 4 cal_fail cases,
0 unknowns in reset, 0 missed restarts and 0 missed no-lock cases, and the RTL tests pass. In the routed netlist of
that commit 217 of the 383 registers stop in lock and 166 take a clock.

21.2 Static activity that hides the gates
-----------------------------------------

The flow's power step gave every net a global activity of 0.1 a cycle. OpenSTA then skips its activity propagation,
and every pin of the clock network takes the full clock activity, gated or not. On the gated netlist of commit
bc09429 that step read 5.74 mW (trial run of the ``flow`` bench), a saving that the registers cut in 21.3
explain, while the gates showed none. The power step now takes the activity of the locked state from the RTL. The testbench
``flow/lock_activity_tb.sv`` runs the control logic with an ideal oscillator at N = 28.8 and band 8 forced into lock
(about 2.8 µs), and dumps a VCD from 1 µs after lock for 16 µs. ``benches/flow.py`` reads it into transitions per ns
and the share of time high for every bit, and ``flow/power.tcl`` sets those on every input and on the output of every
register whose RTL width matches the netlist. The rest, which are registers that synthesis merged or held constant,
the gates' enables, the gated clocks and all combinational nets, are propagated by OpenSTA, which carries each gate's
enable into its gated clock. The report states the window and the counts of annotated and propagated registers, and
the ``flow`` bench fails when they are missing or when no register is annotated.

The figures below were read by this power step on the typical Liberty corner with REF and FB at 125 MHz. The
routed results are the ``flow`` bench's own, and the trial runs used the bench's script on copies of the RTL.

==========================================  =========  =====================  ========  ===================
Logic                                       Registers  Activity               Power     Run
==========================================  =========  =====================  ========  ===================
Commit 559a6de                              493        0.1 a cycle            7.49 mW   flow bench
Commit 559a6de                              493        locked RTL simulation  7.91 mW   trial, same routing
Clock gates only, 16-bit lock counts        487        locked RTL simulation  5.05 mW   trial run
Clock gates and cuts (bc09429)              383        0.1 a cycle            5.74 mW   trial run
Clock gates and cuts (bc09429)              383        locked RTL simulation  3.28 mW   make flow
==========================================  =========  =====================  ========  ===================

The locked activity raises the ungated logic from 7.49 to 7.91 mW, because the lock detector's counts and the
modulator's accumulators switch more often than 0.1 a cycle. The gates remove 2.86 mW of that and the cuts a further
1.77 mW.

21.3 Lock detector registers
----------------------------

The lock detector carried its FB and REF counts at 16 bits through ten registers, with a REF count delayed twice
and a decoded FB count registered once more, to keep the Gray decode and two 16-bit subtractions apart (6.5). Only
the difference of the counts is read, and it moves by a count or two in a REF cycle, so the counts now wrap at 8 bits.
They alias only after a jump of 254 counts, which only a REF gap of about 2 µs could give, and the watchdog has then
reported the gap after 16 FB edges. The delayed REF counts and the registered FB count are gone. Their fixed delay is
taken up by the base, which is read 12 cycles after release as before. At 8 bits the decode, the subtraction and the
compare fit in one REF cycle. The 104 registers cut are 8 bits of each of the seven remaining counts and the three
16-bit stages. Synthesis no longer encodes the states of the band search and the counter one-hot behind their gates,
which accounts for the other six of the 110 registers fewer. No other register was cut, because the modulator's accumulators set its resolution and the gated
blocks' registers cost little in lock.

21.4 Word path behind the load gate
-----------------------------------

The trial with the gates alone missed setup at slow by 0.024 ns, on the path from the FB copy of the ratio word to the
falling-edge word ``modulator.p[3]``. That path has a quarter of the lock period (1.675 ns), and the load gate's own
clock tree delays its launch by about 1.2 ns. With the cuts the same path leads at 0.107 ns and is the worst setup
path of commit bc09429 (``flow`` bench, hold 0.028 ns, 0 violations, routed again unchanged by ``make flow`` on
commit 61e4e77). The margin is small, and a later change to
the placement can take it away. The word is loaded only while the modulator is held in reset, so a multicycle
exception on that path would be sound, but it was not added here.

21.5 Routing row on a broken copy
---------------------------------

A copy without the antenna repair would not break ``logic_routed``, because the global router finds no antenna
violation on this design before any repair (``grt_antennas.log`` of commit bc09429). A copy of commit 61e4e77 whose
``flow/config.mk`` stops detailed routing after its first iteration (``DETAILED_ROUTE_END_ITERATION = 1``) was run once
through ``benches/flow.py`` outside CI. The router's log ended at 330 violations, the DRC report listed the same 330,
and the bench printed ``violations = 330``, so ``logic_routed`` fails on it. Slack and power stayed as on the clean run
(setup 0.113 ns, hold 0.028 ns, 3.28 mW). The copy is not part of ``signoff/pll.toml``.


22 Ten transistor cycles, prediction offset
===========================================

22.1 Oscillator drift through the ten cycles
--------------------------------------------

The ``loop`` bench at tt read 9 of 10 cycles in runs C9, C10, C11, C13 and C15. In cycle 7 FB moved +1.5 ps against
−0.3 ps predicted, and over the ten cycles FB moved by 0.92 of the prediction plus 1.9 ps, a frequency about 0.86 MHz
below the prediction, while the start read +0.06 MHz. The bench's fits, holds and ten-cycle deck were run alone
outside CI at tt (schematic, commit 559a6de) and gave the same cycle figures. The VCO frequency of each FB cycle, less
N·fref and the gain times VCTRL less its lock value, read −0.88, −1.10, −1.46, −1.62, −1.63, −1.05, −0.78, −0.80,
−0.65 and −0.44 MHz.

The cause is the oscillator itself. Each varactor gate is coupled to the line by a cap_cmim and biased through an 80
µm ``rppd``, a network that settles in about 25 ns, and the gates' bias keeps moving for about 100 ns after the kick.
The oscillator alone in band 7 with VCTRL held at 0.562 V by a source read 3.60021 GHz over 20 to 24 ns and 3.59808
GHz over 110 to 114 ns. The held oscillator and filter from the ten cycles' own start kept their frequency within 0.35
MHz from 22 to 110 ns while VCTRL rose from 558.6 to 563.0 mV, as the filter spread the varactors' charge, so at fixed
VCTRL the oscillator fell by about 1.4 MHz over the cycles. The hold sets the lock voltage at 18 to 26 ns, and the
prediction took the oscillator as it stood there. The other causes weighed do not act on the agreement. The pump's
bleed, the lock point of 460 to 480 ps against the model's 398 ps and the ripple across R1 all move FB through VCTRL
at the oscillator's pin, which the prediction reads. The integration offset of ``osc_integration_offset`` is common to
the fits, the holds and the ten cycles, whose level the whole-loop hold sets.

The held oscillator and filter now run on from the balanced start to the end of the ten-cycle run, at the cost of one
oscillator deck (about 3 CPU minutes at tt) beside the whole-loop hold. Each cycle's prediction adds that run's change
in frequency at fixed VCTRL from the hold window to the cycle, with the VCTRL that the held filter spreads taken out
at the measured gain. The prediction's share, floor and least movement are unchanged. Measured again at commit cdcb461
on the same ten-cycle waveform, the drift read −0.42 to −1.50 MHz, cycle 7 moved +1.50 ps against +2.62 ps predicted,
and all ten cycles agreed. FB now moves by 0.87 of the prediction less 0.55 ps. The whole ``loop`` bench at tt (commit
cdcc34a, schematic, 57.1 CPU minutes, signoff sim outside CI) then read 10 of 10 with the same cycle figures, a drift
of −1.50 MHz at the last cycle and a start of +0.06 MHz. The fits, holds and ten cycles run alone in the same way at
slow and fast (commit cdcb461) read 10 of 10 at both. The drift over the ten cycles reached −0.88 MHz at slow and
−1.80 MHz at fast, and cycle 7 moved +1.49 ps against +3.03 ps predicted at slow and +2.37 ps against +3.77 ps at
fast.

22.2 Varactor gates behind a fast VCTRL change
----------------------------------------------

After the drift is carried, FB still moves +1.0 to −2.4 ps from the prediction, and the sign follows VCTRL's history
(tt, the same run). It is not a constant offset. Each VCTRL change couples into the varactor gates and decays through
their bias resistors. A share of 0.16 of each change of VCTRL, decaying in 25 ns, brings the cycles' frequency
residual to 0.11 MHz rms. The share and time constant agree with the gate network's capacitive division and RC. The
prediction does not carry this term, because the share and time constant would need their own transistor run, and the
5 ps floor already covers the gates' settling.


23 CI time, fourth pass
=======================

23.1 Where the loop bench spends its time
-----------------------------------------

On commit 559a6de the ``loop`` bench at tt (``signoff sim signoff/pll.toml loop --corner tt --samples 0``, on two
cores shared with other simulations) took 54.7 CPU minutes: 5.5 in the block fits, 0.3 in the two model runs, 2.7
in the two hold runs and 46.1 in the phase that runs the two settling runs beside the ten cycles. By ngspice's own
times the settling runs take about 70 % of that phase and the ten cycles 30 %. Each settling run accepted about
115,000 time points and rejected about 50,000 over its 4.37 µs, some 300 steps in every REF cycle. The ten cycles
accepted 31,624 and rejected 6,091. In the fits the 13-band probe took 5,712 points and each of the four settled
runs 6,626, with none rejected. Every row figure matched run C15 (lock_settle 2.36 µs, model_settle 4.2 %,
model_peak 2.6 %, nine of ten cycles, cycles_start +0.06 MHz, power 35.69 mW).

ngspice's "Total analysis time", which the benches print as ``*_cpu_s``, is elapsed time. In the five mismatch
samples of one ``spur`` run at tt, on two shared cores, the first gain run read from 42 to 508 s for 4,824 to 5,003
points. Only the benches' ``cpu_min``, read from the operating system, counts CPU.

23.2 Integration settings of the transistor loop decks
------------------------------------------------------

The ``spur`` bench's locked run holds the same transistor PFD, pump, bias and filter as the settling runs in a
deck that takes about a minute, so its tt deck of commit 559a6de served for trials. It accepted 9,359 and rejected
3,479 points over 40 REF cycles, at steps of 30 to 40 ps all through each cycle. trtol at 10, itl4 at 40, xmu at
0.3, rshunt of 1 TΩ and the oscillator model's step bound switched off each left both counts within 1 %. Gear
integration took 13,431 and 5,166 points and 38 % more CPU. A largest step of 0.25 or 1 ns in place of 0.1 ns cut
the accepted points by 7 to 9 %, left the rejected ones as they were and moved the spur by 0.02 dB. With the
behavioural PFD in place of the transistor one the deck took 30 s of CPU against 82 s beside it, at 12,205 and
3,220 points, so the cost lies in evaluating the PFD and its window at every point rather than in the step
control. No setting was found that cuts it, and the settling runs and locked run were left as they were.

23.3 Spur bench
---------------

The two gain runs of every spur run took 18 ns each (windows at 10 and 14 ns, load step at 15 ns), and the
frequency still falls by 0.1 to 0.3 MHz a nanosecond there. They now read windows at 8 and 11 ns and step the
load at 12 ns, so each run takes 15 ns. At tt the two gain runs fell from 11,383 to 9,397 time points (17 %),
the gain moved from 336.09 to 335.95 MHz/V and the loads by 0.7 and 1.2 %. The bench read 3.04 CPU minutes at tt
before (commit 559a6de) and 3.01 after, but the second run shared two cores with other simulations, so the
estimate in the open list takes the time points. The figures of commit 9752c6c are listed below against run C15.
The five mismatch samples were run at tt only.

================================  ==========  ==========  ==========
Figure                            tt          slow        fast
================================  ==========  ==========  ==========
ref_spur, C15 (dBc)               −61.6       −63.7       −59.1
ref_spur, 9752c6c (dBc)           −61.5       −63.7       −59.0
ref_spur_mismatch, C15 (dBc)      −61.4       −63.3       −58.8
ref_spur_mismatch, 9752c6c (dBc)  −61.3
window drift (MHz)                0.73        0.48        0.84
================================  ==========  ==========  ==========

The window drift is the larger difference of the two windows in the nominal run, against the 1 MHz that the bench
accepts, and it read 0.53 to 0.68 MHz in the five samples at tt. At fast the same record puts the old windows, 4 ns
apart, near 0.9 MHz, so the margin is about what it was.

The locked run was also read short. The coherent fit takes the last two of its 8-cycle windows, and the same tt
record cut to 16, 24, 32 and 40 cycles gave −62.05, −61.88, −61.68 and −61.57 dBc, because the line still grows
by about 1 % a window. A shorter run would read low, so the 40 cycles stay.

23.4 Model bench
----------------

The three level runs of the ``model`` bench held their last band until 30 ns before the load step, while their
bands are read by 24 to 28 ns. They now step the load once the last band is read, no earlier than 15 ns. At tt the
oscillator runs of commit 559a6de took 52,611 time points in all, 31,529 of them in the three level runs of 33 ns.
Commit 9752c6c ran them for 31.4, 26.9 and 31.4 ns at tt, and the oscillator runs took 49,542 points (6 % fewer).
The loads moved by 0.9 to 1.2 %. Its figures are listed below against run C15, with the tt run of commit 559a6de
beside them.

=============================  ==============  ==============  ==============  ==============
Figure                         tt, 559a6de     tt              slow            fast
=============================  ==============  ==============  ==============  ==============
bandwidth, C15 (MHz)                           1.30–1.60       1.32–1.73       1.20–1.66
bandwidth (MHz)                1.302–1.598     1.302–1.598     1.323–1.734     1.204–1.661
phase_margin, C15 (deg)                        59.3            58.0            58.5
phase_margin (deg)             59.34           59.31           57.87           58.23
lock_time, C15 (µs)                            12.20           14.76           12.28
lock_time (µs)                 12.20           12.20           14.76           12.28
frac_spur, C15 (dBc)                           −55.7           −56.7           −53.7
frac_spur (dBc)                −55.70          −55.62          −56.44          −53.88
bench CPU (min)                14.5            12.0            12.6            13.0
=============================  ==============  ==============  ==============  ==============

The drift ramp at slow held. Against C15 the phase margin moved by up to 0.3° and the fractional spur bound by
up to 0.3 dB, which follow the loads, and every row keeps its margin. With the ``bias_resistor`` fault's patch
applied, the bench at tt on commit 9752c6c read a bandwidth of 2.43 to 2.98 MHz at all 27 lock points, so the
fault still fails ``bandwidth``. It was not run at slow and fast. The bench CPU figures come from two cores shared with other
simulations and vary by more than the cut, so the estimate in the open list takes the change in time points.

23.5 Cuts left for a later pass
-------------------------------

The ``loop`` bench was not changed, because each change to it needs about 165 CPU minutes of runs at the three
corners. Its fits read 13 bands in a 28.5 ns probe and four settled runs of 33 ns. Reading the settled runs at 8 and
11 ns, as the spur bench now does, would save about 2.5 CPU minutes a corner, but the frequency at 0.6 V still falls
from 3.6115 GHz at 8 ns to 3.6098 GHz at 25 ns, so the lock voltage of the fit would move by about 6 mV and the ten
cycles' start with it. The settling runs, about 32 CPU minutes at tt, stop 2 µs after the model's later settling
time. Cutting that tail moved the settling figures by 7 to 12 % in 5.10, and the cost of each step lies in the
transistor PFD (23.2). The ``model`` bench's level runs could hold only the serving bands at the low and high
levels, which would save about another 5 % of its oscillator points, but the band search would then run on more
filled bands, and that was not tried.


24 Top band at the cold end of the slow process
===============================================

24.1 End-band recount refused 3.68 GHz
--------------------------------------

With ss devices and the slow corner's wcs passives, at −40 °C and 1.26 V, a start at N = 29.44 ended in cal_fail.
Band 0 ran below 3.68 GHz at mid window, so the search ended there and counted it again at the filter's high preset
tap. The ``model`` bench at that condition on the netlists of commit 58276e5 (signoff sim outside CI) read band 0 at
3.6448 GHz at mid window and 3.7282 GHz at the high tap (0.924 V), against the 3.74458 GHz that the recount asks,
3.68 GHz plus the search's end-band margin of 64.6 MHz. The lock runs at 3.52 and 3.60 GHz locked in 11.2 and
12.2 µs, and the one at 3.68 GHz set cal_fail. Neither sign-off corner holds this case. The slow corner runs at
125 °C and 1.14 V, where band 0 reaches 3.755 GHz at the window's top (run C16), and the ``ss_cold_low`` crossing
keeps typical passives, whose bands reach 3.861 GHz.

The margin covers a band calibrated hot and run cold, where it falls by up to 58.8 MHz at a fixed VCTRL. The search
cannot tell a cold part from a hot one, and at this condition band 0 reached 3.7373 GHz at the window's top (trial
deck), 57 MHz above 3.68 GHz, which is less than that drift plus 0.2 step. The end-band rule was therefore kept, and the bank was widened at its top instead. The
bank's unit capacitors grew from 3.15 to 3.30 µm square and its switches from 5.0 to 5.5 µm, so each bit's
on-minus-off step rose from 5.4 to 5.9 fF at the same on-state Q of 48 (AC, tt). The tank's cap_cmim was cut from
3.45 to 2.1 µm square (18 to 7 fF) by the same amount, so band 15 keeps its place and band 0 rises. In trial decks
at that condition band 0 at the high tap rose from 3.7289 to 3.7734 GHz and at mid window from 3.6414 to 3.6827
GHz, and at ff with bcs passives, 125 °C and 1.14 V band 15 at the low tap moved from 3.4490 to 3.4507 GHz. The
``model`` bench at the cold condition on the new netlists then read band 0 at 3.6862 GHz at mid window, so the
search serves 3.68 GHz in band 0 without a recount, and locked 3.52, 3.60 and 3.68 GHz in 11.1, 10.9 and 11.9 µs.
A target 0.3 step beyond band 0 at the high tap less the largest drift that the bench measures still ends in
cal_fail (row ``beyond_top_refused_cold``). On a copy of the search with its end-band margin set to 0 the ``model``
bench at tt (commit 0996c93 with that change, signoff sim outside CI) found band 0 for 3.8251 GHz and set no
cal_fail, so ``beyond_top_refused`` read 0 and failed.

24.2 Preset taps of the model
-----------------------------

The behavioural filter put its low and high preset taps at 0.3 V and VDD − 0.3 V, while the filter's dividers give
0.268, 0.501 and 0.733 of the supply (operating point, tt; 0.267 to 0.270 and 0.731 to 0.735 over the corners). At
1.26 V the model's high tap stood 36 mV above the filter's, about 9 MHz of band 0 at the top of the window, so the
model's recount was kinder than the transistors'. The ``model`` bench now reads the three taps at its corner from
the operating point of the filter with the PFD held and the pump off, the run that the ``loop`` bench already
makes (``preset_low_v``, ``preset_mid_v`` and ``preset_high_v``), and the behavioural filter takes them as
fractions of its supply. The logic bench and its checks use the taps at tt.

With the taps moved, the logic bench's lock at N = 28.16 came at 11.73 µs against 11.09 µs, in the same band 9,
and so after the end of its 11.5 µs run, and the slip case's first lock at N = 28.8 (11.88 µs) came after its kick
at 11.8 µs. Both cases failed ``logic_bench``. The lock cases now run for 12.5 µs, and the slip case kicks at
12.8 µs and starts again at 13.2 µs. Each still requires lock within 20 µs.

24.3 Model bench at an end band
-------------------------------

The ``model`` bench could not reach the case of 24.1. Its band prediction stopped with "no band is predicted near
3.680 GHz" because the target lay more than a step beyond band 0 at mid window, and a lock run that ended in
cal_fail stopped the bench with no figure. The prediction now takes an end band for a target up to three steps
beyond it. The bench prints the end band's frequency at its preset tap beside what the recount needs for each
target beyond an end band, prints ``calfail_at`` for each lock run, and fails after its other figures when a search
ends in cal_fail.

24.4 Operating point of the PFD fit
-----------------------------------

At ss, −40 °C and 1.26 V the ``model`` bench's reset-pulse run of the PFD with the pump as its load stopped at its
first operating point (timestep too small, every node NaN). The PFD alone and the pump alone each converged there.
A nodeset of UP and DN low, the state that a held detector rests in, gives the operating point at every corner.

24.5 Loop bench fit at fast on the widened bank
-----------------------------------------------

In the first whole CI run on the widened bank (run C17, commit 0996c93) the ``loop`` bench at fast stopped in its
fits: the settled run at the guessed lock voltage read 3.599909 GHz at 15 ns and 3.598881 GHz at 25 ns, 1.03 MHz
apart against the 1 MHz that a settled fit allows. With 11 fF less fixed capacitance at each node the varactors
carry a larger share of the tank, so the drift of their gate bias after the kick moves the frequency a little more.
The fits now read their two windows from 25 ns, 10 ns apart as before, and the agreement they must reach is
unchanged. The ten cycles' start is set by the whole-loop hold's own frequency, so the later windows do not move it.
