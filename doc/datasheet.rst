.. ===========================================================================
.. datasheet.rst  datasheet of the RTW clock generator
.. ===========================================================================

==========================================================
RTW fractional-N clock generator for IHP SG13G2, datasheet
==========================================================

1 Design
========

The clock generator multiplies a 125 MHz reference to 3.52–3.68 GHz and delivers eight phases 45° apart to the
lanes of a SerDes receiver. It runs from 1.2 V ±5 % over −40 to 125 °C in IHP SG13G2. The phases come straight
from a rotary traveling-wave oscillator, a Möbius-twisted coupled line whose wave passes eight taps in one period,
so no interpolator or phase generator is needed. A type-II charge-pump loop with a third-order passive filter and
a MASH 1-1 fractional divider locks the oscillator to the reference. Control logic clocked by the reference finds
the oscillator's band after a start bit, releases the loop and reports lock.

1.1 Block diagram
-----------------

The diagram shows the analog blocks (``spice/pll_analog.sp``) and the control logic (``rtl/pll_ctrl.sv``) with
the signals between them.

::

                     ┌──────────────┐  UP  ┌──────────────┐       ┌──────────────┐
      REF ──┬───────►│ PFD with     ├─────►│ charge pump  ├──────►│ loop filter  │  VCTRL
            │   ┌───►│ phase window ├─────►│ and bias     │ pump  │ with preset  ├──────────┐
            │   │    └──────┬───────┘  DN  └──────▲───────┘       └──────▲───────┘          │
            │   │           │ miss                │ hold, pump_en,       │ preset,          │
            │   │           ▼                     │ bias_en, pump_code   │ sel1, sel0       │
            │   │    ┌────────────────────────────┴──────────────────────┴───────┐          │
            └───┼───►│ pll_ctrl                                                  │          │
       bus ◄────┼───►│ REF clock: registers, sequencer, band search with its     │          │
                │    │ frequency count, lock detector                            │          │
                ├───►│ FB clock: MASH 1-1 modulator, REF watchdog                │          │
                │    └──────────────┬───────────────────────────────────┬────────┘          │
                │                   │ P[3:0]                            │ BAND[3:0]         │
                │                   ▼                                   ▼                   ▼
                │    ┌──────────────────────────────────────────┐   ┌───────────────────────────────┐
                │ FB │ divider, ratio 16 + P                    │   │ RTW oscillator                │  CK0..CK7
                └────┤ 3 × CMOS 2/3 ◄── CML to CMOS ◄── CML 2/3 │◄──┤ 8 line segments, 8 −Gm cells, ├──────────►
                     │ cells            shifter         stage   │tap│ 8 direction cells, varactors, │  eight tap
                     └──────────────────────────────────────────┘   │ 4-bit cmim bank               │  buffers
                                                                    └───────────────────────────────┘

1.2 Oscillator
--------------

The line is a pair of TopMetal2 strips, 30 µm wide and 20 µm apart, in eight segments of 1.15 mm. The ring is
closed with a Möbius twist, so one lap carries half a period and each segment delays the wave by 22.5°. Each
segment is a coupled pi model outside the drawn cells. Its inductance, coupling, resistance and capacitance are
derived from that geometry with the PDK's extraction coefficients, which gives an odd-mode Q of 10.6 at 27 °C. The
rest of the tank is drawn capacitance at each of the eight nodes: cap_cmim between the lines, two MOS varactor
sections and the 4-bit binary cap_cmim bank. Band code 15 switches every bank bit in and gives the lowest
frequency.

Each node carries a tail-less −Gm cell, a pair of cross-coupled CMOS inverters whose gates are AC-coupled to the
line and biased from a resistor-fed reference pair (``rtw_vbias``), so the cells start at ss, 1.14 V and −40 °C.
Each direction cell drives its node from the complementary line two nodes back through an RC lag of about 46°. The
injection then meets the forward wave in phase and the backward wave in quadrature, so only the forward rotation
builds up. The varactors are ``sg13_lv_nmos`` devices in inversion, AC-coupled to the line and biased through
41 kΩ. The two sections at a node have staggered gate biases (``vbias`` and ``vhigh``), which keeps KVCO flat over
the pump's output window of 0.3 V to VDD − 0.3 V. The bank's off plates are held near 0.75 V by a rail of their own
(``rtw_plate``) to keep them within the 1.6 V rating of the switches.

Every node is loaded alike. Nodes 0, 2, 4 and 6 of both lines drive the eight tap buffers (``rtw_buf``, two CMOS
inverters into 30 fF). The input stage's NMOS (9 µm) is wider than its PMOS (6 µm), because its threshold offset
sets the rising edge where the line's edge is slow, and the output stage (10/5 µm) is drawn as five separate devices
so that each length offset moves the edge by a fifth. Nodes 3, 5 and 7 carry the same input stage into a gate load
alone (``rtw_bufload``). Node 1 drives the divider tap buffer (``rtw_dbuf``), whose first stage keeps the edge rate
that the CML stage was drawn for, and a load inverter beside it makes up the tap buffer's input stage. CK\ *k* lags
CK0 by *k* × 45°.

1.3 Divider
-----------

The divider divides by 16 + P, with P from 0 to 15. Its first 2/3 cell is CML (``cml_div23``) and is the one
drawn block of the design. Its clock buffer and modulus latches take the divider tap's outputs directly, so they
switch at the crossing of the pair whatever its duty cycle. A CML-to-CMOS shifter (``cml2cmos``) feeds three CMOS
2/3 cells (``div23``), and the last cell's output is FB. The CML stage is drawn in Magic by ``layout/cml_div23.tcl``
on 38.0 × 31.6 µm, and passed DRC and LVS in run C18. Every bench that holds the stage simulates its extracted
netlist. The first cell takes its modulus input at CMOS levels, so the chain has no CMOS-to-CML shifter.

1.4 Detector, pump and filter
-----------------------------

The PFD is built from the PDK's flip-flops with a buffered reset, and is held in reset while ``hold`` is high. The
same block flags a miss in each REF cycle whose FB edge falls outside a two-sided phase window: DN already high one
short delay cell after the REF edge (FB leads), or UP or DN still high at the end of a chain of the PDK's delay
cells. The charge pump steers 25 µA × (code + 1) between its output and a dummy branch that a transistor amplifier
holds at VCTRL. A bleed of 5 % of the pump current sets the lock point, and with ``pump_en`` low both currents go
to the dummy. Its bias (``cp_bias``) is an rppd-referenced mirror that sets the current from VDD/3 over a
resistor, so the product of pump current and filter resistor is a resistor ratio.

The loop filter is built from rppd and cap_cmim. Its values, chosen for pump code 1, are listed below.

=======  ========  ===============================================
Element  Value     Role
=======  ========  ===============================================
R1       11.8 kΩ   zero resistor
C1       79 pF     integrating capacitor
C2       0.6 pF    ripple capacitor
R3       5.0 kΩ    third-pole resistor
C3       0.28 pF   third-pole capacitor, beside the varactor load
=======  ========  ===============================================

While ``preset`` is high, dividers switched at the rails drive both C1 and VCTRL to one of three taps (0.27 VDD,
VDD/2 or 0.73 VDD) chosen by ``sel1`` and ``sel0``.

1.5 Control logic
-----------------

``pll_ctrl`` runs on two clocks. The registers, the sequencer, the band search with its frequency count and the
lock detector run on REF. The MASH 1-1 modulator and the REF watchdog run on FB. The ratio word crosses from REF
to FB by handshake. The search's count is read once FB has shown that its window closed, and the lock detector's
running FB count crosses in Gray code. Every path active in the search is constrained to a 3.9 ns FB period in
``rtl/pll_ctrl.sdc``, because the chain then divides by 16, and the modulator's paths to 6.7 ns, the shortest FB
cycle in lock.

2 Operation
===========

2.1 Start
---------

After ``rst_n`` the registers take their reset values and the sequencer waits with the pump off, the PFD held,
the preset on at mid window and the oscillator in band 8. Reset asserts at once and is released on the second edge
of each clock. The ratio N = N_int + N_frac / 2\ :sup:`20` is written to RATIO and FRACTION, and the output
frequency is N × 125 MHz, so 3.52–3.68 GHz needs N from 28.16 to 29.44. Writing 1 to bit 0 of CONTROL takes the
ratio and starts the sequence. The bias runs for 63 REF cycles (0.5 µs) before the band search begins.

2.2 Band search
---------------

During the search the PFD is held, both pump currents go to the dummy and VCTRL sits at the mid preset. The
modulator is held in reset, so the chain divides by 16, and FB is counted over a window that REF opens and
closes. The band is found by successive approximation from the most significant bit. Each trial band settles for
16 REF cycles and is then counted over 128 REF cycles for bits 3 to 1 and 256 for bit 0. The neighbour band on
the target's side is then counted over 256 cycles, and the nearer of the two is kept.

2.3 Release and lock
--------------------

After the search the ratio word is handed to the FB side, the preset is released, the PFD and pump are enabled
and the modulator starts. The lock detector keeps a running count of FB less REF edges from release. Lock is
asserted after 256 REF cycles in a row with that count within ±1 and every FB edge inside the phase window. Lock
time is counted from the start bit (row ``lock_time``).

After lock, a count two off or four window misses in eight cycles clears lock and sets the sticky loss. The pump
keeps running, but lock is not asserted again until the next start, which also clears the loss.

2.4 Fractional operation
------------------------

The modulator takes the 20-bit fraction, so the frequency step is 125 MHz / 2\ :sup:`20` (about 119 Hz). Its
output P = N_int − 16 + y, with y from −1 to +2, gives instantaneous ratios of 27 to 31 over the output range. P
changes on the falling FB edge, when no 2/3 cell reads it, so the ratio of cycle *n* is the word of edge *n* − 1.
The least significant bit is dithered only while the fraction is not zero, so an integer ratio gives a constant
word.

2.5 Band override
-----------------

With bit 4 of BAND set when the start bit is written, the search is skipped. After the bias the loop is released
in the band held in BAND[3:0], which drives the bank directly for as long as the override is in force. Band found
stays low in this mode.

2.6 Calibration failure
-----------------------

A search that ends in band 0 or 15 counts that band once more with the preset at its tap on the target's side
(0.27 VDD or 0.73 VDD), when the target lies beyond it. The band passes only when its edge beats the target by the largest drift
from calibration to running plus 0.2 bank step (58.8 MHz and 5.8 MHz). Otherwise cal_fail is set, the preset and
band are held, the PFD is held, the pump is off and no lock is claimed. A loop that shows no lock within 2048 REF
cycles (16.4 µs) of release also sets cal_fail, whether its band was searched or forced, and the preset is then
applied again. The state holds until the next start.

2.7 Loss of the reference
-------------------------

Every REF-clocked register stops with the reference, so the REF watchdog runs on FB. It samples REF divided by 4,
and counts FB cycles with no change. Once lock has been seen, five silent FB cycles clear lock, set the loss and
park the pump (``hold`` high, ``pump_en`` low), so VCTRL stays where it was. DN still runs until the pump parks,
and the step that it leaves on VCTRL is larger than the 20 mV aimed at (open item ``ref_loss_vctrl_step``). The
part stays parked until the next start. Before lock, sixteen silent FB cycles mark a gap, and once REF returns the sequence starts again from the
bias with the same ratio. A gap in idle or after cal_fail restarts nothing.

3 Interface
===========

3.1 Analog ports
----------------

The ports of ``pll_analog`` are listed below. Control inputs are CMOS levels of the 1.2 V supply.

===================  =========  =============================================================================
Port                 Direction  Function
===================  =========  =============================================================================
ref                  in         reference clock, 125 MHz
hold                 in         holds the PFD in reset
pump_en              in         pump enable (low steers both currents to the dummy)
bias_en              in         pump bias enable
code2..code0         in         pump code, Icp = 25 µA × (code + 1)
preset               in         drives C1 and VCTRL to the selected tap
sel1, sel0           in         preset tap (00 low, 01 mid, 10 and 11 high)
band3..band0         in         bank code, 15 is the lowest frequency
p3..p0               in         divider word, ratio 16 + P
ck0..ck7             out        eight phases, CK\ *k* lagging CK0 by *k* × 45°, each into 30 fF
fb                   out        divided clock to the PFD and the logic
miss                 out        phase window flag of the current REF cycle
divp, divn           internal   divider tap buffer outputs
pump, vctrl          internal   pump output and control voltage
vdd_osc              supply     oscillator and its buffers
vdd_div              supply     divider with its bias
vdd_cp               supply     PFD, pump, bias and filter
vss                  supply     ground
===================  =========  =============================================================================

The ports of ``pll_ctrl`` are listed below.

========================  =========  ========================================================================
Port                      Direction  Function
========================  =========  ========================================================================
ref_clk                   in         REF, clock of the registers, sequencer, search and lock detector
fb_clk                    in         FB, clock of the modulator and the REF watchdog
rst_n                     in         asynchronous reset, active low
miss                      in         phase window flag from the PFD block
write                     in         write strobe, sampled on the REF rising edge
address[2:0]              in         register address
write_data[19:0]          in         write data
read_data[19:0]           out        read data, which follows the address without a clock
bias_en, hold, pump_en    out        pump bias, PFD hold and pump enable
pump_code[2:0]            out        pump code from the PUMP register
preset, sel1, sel0        out        filter preset and its tap
band[3:0]                 out        bank code in use
p[3:0]                    out        divider word
searching                 out        bias or band search running
band_found                out        a searched band is in use, from the end of the search
lock                      out        loop locked
loss                      out        sticky loss of lock or of REF after lock
cal_fail                  out        calibration failed
========================  =========  ========================================================================

3.2 Registers
-------------

The registers sit on a 20-bit bus with a 3-bit address, clocked by REF. The ratio and fraction are taken when the
start bit is written. Addresses 6 and 7, and CONTROL, read as zero. The map is listed below.

=======  ========  ===========================  ==========  ==========  =====================================
Address  Register  Bits                         Access      Reset       Function
=======  ========  ===========================  ==========  ==========  =====================================
0        CONTROL   0 start                      write       0           writing 1 starts the sequence again
1        RATIO     4:0 N_int                    read/write  28          integer part of N
2        FRACTION  19:0 N_frac                  read/write  838861      fraction of N in units of 2\ :sup:`−20`
3        BAND      3:0 band code, 4 override    read/write  8, 0        band used while the override is set
4        PUMP      2:0 pump code                read/write  1           Icp = 25 µA × (code + 1)
5        STATUS    0 searching, 1 band found,   read        0x00800     status, and the band in use
                   2 lock, 3 sticky loss,
                   4 cal_fail, 11:8 band
=======  ========  ===========================  ==========  ==========  =====================================

The reset values give N = 28.8 (3.6 GHz) at pump code 1. STATUS reads 0x00800 after reset, because the band in use
is then band 8. The pump code drives the pump directly and can be changed in lock, but every loop row is judged at
code 1.

4 Specification and results
===========================

Each row below is a row of the specification (``signoff/pll.limits.toml`` and ``signoff/cml_div23.limits.toml``)
or a row that the project adds in ``signoff/pll.toml`` and ``signoff/cml_div23.toml``. Schematic figures come from
the xschem netlists with the PDK's models, junction areas and estimated wire loads. The CML 2/3 stage is simulated
from its extracted layout (Magic, capacitance only) in every bench that holds it. Model figures come from the
behavioural loop, whose parameters are measured at the same corner on those netlists. The ``loop`` bench's settling
runs hold the PFD, pump, bias and filter as transistors with the oscillator and divider fitted at the corner, and its
ten cycles hold every analog block as transistors. Each cycle's predicted FB movement carries the frequency drift
of a held oscillator and filter run over the same span, because the varactor gates' bias keeps settling for about
100 ns after the start (design failures 22). That bench runs its varactors on ``rfmode=0``, because
``rfmode=1`` takes the ten cycles at fast past the run's limit, while the ``osc``, ``startup``, ``varactor`` and
``noise`` benches run ``rfmode=1``.

.. include:: results.rst
   :end-before: .. open items

5 Logic, spur, phase spacing and crossings
==========================================

5.1 Routed logic
----------------

``pll_ctrl`` is synthesised, placed and routed by the PDK platform's stock OpenROAD flow (``flow/run.sh``, run by
the ``flow`` bench and by ``make flow``). The flow times the slow and fast Liberty corners in one run with a 5 %
derate, early and late, under ``rtl/pll_ctrl.sdc``: REF at 8 ns, every FB path at 3.9 ns except the modulator's at
6.7 ns, and paths to falling-edge registers at a quarter of the FB period. A trial of the divider deck at 4 GHz over
tt, slow and fast gave an FB high share of at least 0.48 at ratio 16 and 0.69 at ratio 27, so a quarter period is
the tighter bound.

In lock only the lock detector, the REF watchdog, the modulator and a few synchronizers have work to do. Eight clock
gates (the PDK's ``sg13g2_lgcp_1``, ``rtl/clock_gate.sv``) stop the band search, the frequency counter, the
sequencer, the register file, the ratio words and the lock detector's base whenever none of their registers can
change, so 217 of the 383 registers take no clock in lock. The logic's power is read from the routed netlist at the
typical Liberty corner with REF and FB at 125 MHz and the activity of the locked state: an Icarus run of the logic
(``flow/lock_activity_tb.sv``) locks and records 16 µs, and each input and each register whose width matches the
netlist takes its toggle density and high share from that record (357 registers), while OpenSTA propagates the
rest through the gates and the gated clocks. The figure is committed in ``flow/logic_power.txt``, added by the
``loop`` bench to the supply power of the analog blocks, and checked against each fresh flow run.

The routed block is summarised below, from ``make flow`` on commit 61e4e77 (the ``flow`` bench under ``signoff
sim`` gave the same figures). The rows ``logic_routed``, ``logic_setup`` and ``logic_hold`` in section 4 give the
CI run's figures.

==========================================  ==================
Figure                                      Value
==========================================  ==================
Cells, fill excluded                        2,708 (383 registers, 8 clock gates)
Cell area                                   44,968 µm²
Utilisation                                 46 %
Detailed-route DRC and antenna violations   0
Worst setup slack, slow and fast            0.107 ns (slow)
Worst hold slack, slow and fast             0.028 ns (fast)
Logic power at the typical corner, locked   3.28 mW
==========================================  ==================

Without the gates and with the 16-bit lock counts of the first cut, the same reading gave 7.91 mW (design failures
21). The worst setup path runs from the FB copy of the ratio word, whose clock gate delays its launch, to the
modulator's output.

.. figure:: img/pll_ctrl_routed.png

   The routed ``pll_ctrl``, drawn by ``layout/plot_flow.py`` from the flow's GDS.

5.2 Reference spur
------------------

The ``spur`` bench runs the PFD, pump, bias and filter as transistors in lock at N = 29 (3.625 GHz, integer, dither
off), with the oscillator replaced by the phase-domain model at the gain and varactor load measured at the corner.
Two settled transistor oscillator runs at mid window ± 0.1 V on the band that serves 3.60 GHz give KVCO and an
exponential C(VCTRL). The locked run starts at the lock voltage and at the lock point of the transistor detector's
charge sweep, and lasts 40 REF cycles. The 125 MHz line of VCTRL is fitted over whole REF periods in the last two
8-cycle windows, which must agree within 5 %, and a sinusoidal ripple of peak A gives a sideband of
20 log10(KVCO A / (2 fref)). The settled KVCO is used, so the figure is an upper bound. The pump's charge per cycle is
set by the bleed, so a fractional ratio gives the same line to first order (−62.4 dBc at N = 28.75 against −61.7 dBc
at N = 29 in a trial).

The runs below were made outside CI on commit 0118258, five mismatch samples at each corner. The rows ``ref_spur``
and ``ref_spur_mismatch`` in section 4 give the CI run's figures.

=======  ===========  ================  =============  ========================
Corner   Nominal      Five samples      KVCO (MHz/V)   Lock point, samples (ps)
=======  ===========  ================  =============  ========================
tt       −61.6 dBc    −61.9 to −61.4    336            444 to 516
slow     −63.7 dBc    −63.9 to −63.3    365            457 to 539
fast     −59.2 dBc    −59.5 to −58.8    320            445 to 509
=======  ===========  ================  =============  ========================

The ripple is set by R3 against C3 and the varactors' load (about 2.3 pF), which together attenuate it by about
18 dB.

5.3 Phase spacing
-----------------

The ``phase`` deck runs the oscillator with its eight tap buffers into 30 fF and the CML stage on the divider tap.
Its own control block finds the band and VCTRL for 3.60 GHz, starts a forward wave with currents at 3.6 GHz for
0.6 ns, and reads the rising VDD/2 crossings of CK0 to CK7 over the last three whole cycles from 2.3 ns, at 200
steps a cycle. The figure is the worst absolute difference from 45° of the eight adjacent pairs, before any trim. No duty-cycle or
phase trim is built.

The ten mismatch samples of each corner, from run C18 (commit eb6bf01), are listed below.

=======  ==========================================================  ======
Corner   Worst pair of samples 1 to 10 (°)                           Worst
=======  ==========================================================  ======
tt       0.98 0.66 0.79 0.76 0.97 0.41 1.08 0.83 0.62 2.05           2.05
slow     1.56 1.01 0.93 1.02 1.58 0.91 1.39 1.30 1.09 3.81           3.81
fast     0.69 0.47 0.60 0.58 0.71 0.31 0.80 0.60 0.49 1.47           1.47
=======  ==========================================================  ======

The row is missed at slow by sample 10, whose worst pair is CK1 to CK2 at every corner. Runs with the PDK's mismatch
switched off in all but one group of cells show that the tap buffers set the spread: the line nodes stay within
0.06° and every other cell gives at most 0.18°. In the buffer the input NMOS's threshold offset and the output
PMOS's length offset set the rising edge, because the line's edge is slow at slow (15 V/ns at VDD/2). The input
stage is therefore wider in its NMOS (9 µm) than in its PMOS (6 µm), and the output stage is drawn as five devices,
since the PDK draws one length offset an instance whatever the width. The first buffer read 7.65, 16.93 and 4.89° in
run C15, and the same buffers on the bank before it was widened read 2.04, 3.77 and 1.46° in run C16. Longer chains
and cross-coupled output pairs spread more (design failures 20). A wider or further split output stage, a passive
averaging ring between adjacent outputs, or a per-phase trim is the next step.

5.4 Crossings
-------------

The three sign-off corners tie process, supply, temperature and passives together. Each block's shortest bench was
run once, outside CI, at four crossings of the ranges: ss_cold_low (ss, 1.14 V, −40 °C), ff_hot_low (ff, 1.14 V,
125 °C), ss_hot_bcs (ss, 1.14 V, 125 °C, bcs resistors, capacitors and HBT) and ff_cold_wcs (ff, 1.26 V, −40 °C,
wcs). Each bench has a configuration ``benches/crossings_BENCH.toml`` whose rows carry the locked rows' limits, run
by ``make crossings-BENCH``. The figures come from the schematics with the CML 2/3 stage extracted. The summary
below gives each bench's deciding figures, with misses in bold. The benches ran on the circuits of run C15, with
the first tap buffers and the bank before its top was widened, except the spur bench, which ran with an earlier
trial buffer. Only the oscillator bench at ff_cold_wcs was run again, on the widened bank (its figures below). None
was run again on the tap buffers of section 5.3. Every run is listed, with its commit and the full tables, in the crossings record
(*Crossings of the ranges*, section 1).

========  ======================  ======================  ======================  ======================
Bench     ss_cold_low             ff_hot_low              ss_hot_bcs              ff_cold_wcs
========  ======================  ======================  ======================  ======================
osc       3.384–3.861 GHz,        3.326–3.777 GHz,        3.515–3.989 GHz,        3.189–3.691 GHz,
          **backward start        rotation 45.0°,         **frozen reach 0.81**   **frozen reach 0.90**
          holds at 315°**         frozen reach 1.65                               (widened bank)
startup   2.75 ns, 45.0°          2.47 ns, 45.0°          3.18 ns, 45.0°          1.70 ns, 45.0°
varactor  Q 16.6                  Q 16.1                  Q 15.7                  Q 19.4
pfd       dead zone 0,            dead zone 0,            **dead zone 4 ps**      dead zone 0,
          window margin 389 ps    window margin 337 ps    (integration scatter)   window margin 147 ps
cml       **stage 4.25 GHz,       stage 4.60 GHz,         **stage 3.60 GHz**,     stage 4.70 GHz,
          shifter 4.20 GHz**      shifter 4.45 GHz        shifter 4.65 GHz        shifter 4.70 GHz
divider   every count right       **P = 15 counts 30      every count right       every count right
                                  at 4.0 GHz**
model     **stopped**: divider    **stopped**: filter     **stopped**: band       **stopped**: band
          latency run             leaks 1.0 µA            prediction              prediction
spur      −63.4 dBc               −62.8 dBc               **no band found**       **no band found**
                                                          (trial −60.0 dBc)       (trial −62.4 dBc)
phase     0.012° (no mismatch)    0.008° (no mismatch)    0.027° (no mismatch)    0.006° (no mismatch)
========  ======================  ======================  ======================  ======================

The oscillator's misses come from two causes. At ss and −40 °C the direction cells' gain falls to 1.15 mS against
2.93 mS at tt, so a backward wave is not turned. Cells 1.5 times as wide turn it within 5 ns but cost 2.1 mW at tt
against a power row that is already missed. Most of the tank is cap_cmim, so the cap corner moves every band
together. With the first bank the fast devices with the largest capacitors ended at 3.647 GHz, and the slow devices
with the smallest start at 3.515 GHz, where a band calibrated cold drifts 27.6 MHz up when hot. The bank widened at
its top (section 7.5) takes the fast devices with the largest capacitors to 3.691 GHz, but band 0 there, searched
hot for 3.68 GHz and run cold, reaches only 0.90 of its need. At ss with bcs passives the CML stage misses modulus commands that reach it late in an input
cycle from 3.8 GHz on, below that crossing's band top, which stands open with the stage's command window. The
divider's miss at ff, 1.14 V, 125 °C lies at 4.0 GHz, above that crossing's band top (3.777 GHz), and the stage's
4.25 GHz at ss, −40 °C is 10 % above the band top there. The filter's preset switches leak 1.0 µA at ff and
125 °C (1.6 nA at tt), which moves the lock point by about 170 ps. The spur bench's misses are its own band search,
and the model bench stops where these circuits do. Each miss stands in the open items with its design failure note.

6 Plots
=======

.. figure:: img/osc_tuning_tt.png

   Tuning curves of the sixteen bands at tt over the pump's output window, from the ``osc`` bench of run C18
   (schematic, CML stage extracted). The shaded band is the output range.

.. figure:: img/lock_tt.png

   Timing error at each REF edge in the settling run at tt, from the ``loop`` bench of run C18 (schematic PFD,
   pump, bias and filter with the oscillator and divider fitted at the corner).

.. figure:: img/noise_slow.png

   Closed-loop phase noise at 3.60 GHz by source at slow, from the ``noise`` bench of run C18. It is a model
   estimate from impulse sensitivity and device noise (.noise), not a simulated noise.

.. figure:: img/cml_div23_layout.png

   Layout of the CML 2/3 stage, drawn by ``layout/plot_layout.py`` from the GDS that ``make layout`` builds. The
   same layout passed DRC and LVS and was extracted in run C18.

7 Changes from the 90 nm, 15 GHz original
=========================================

The oscillator follows the rotary traveling-wave oscillator of *A 15-GHz CMOS Multiphase Rotary Traveling-Wave
Voltage-Controlled Oscillator* (Zhang, Wang, Zhao and Park), built in 90 nm CMOS. The main differences are listed
below.

============================  ===================================  ============================================
Item                          Original                             This design
============================  ===================================  ============================================
Frequency                     15 GHz, 2 GHz tuning range (14 %)    3.52–3.68 GHz output in 16 bands
Process                       90 nm CMOS                           IHP SG13G2, 1.2 V core devices
Supply and temperature        1.2 V                                1.2 V ±5 %, −40 to 125 °C
Line                          shielded coplanar stripline          TopMetal2 pair, 30 µm wide, 20 µm apart
Segments                      eight −Gm cells on the ring          eight segments of 1.15 mm
Tank                          line, varactors, device parasitics   mostly drawn cap_cmim, 4-bit bank, varactors
Varactors                     accumulation-mode NMOS               inversion-mode NMOS, AC-coupled, two sections
Direction control             minimum-size transistors             RC-lagged injection from node k−2
Gain cells                    tail-less CMOS cross-coupled pair    tail-less pair with AC-coupled, biased gates
Output buffers                resistor-loaded (100 Ω) CS stages    CMOS inverters into 30 fF
============================  ===================================  ============================================

7.1 Frequency
-------------

The receiver needs 3.52–3.68 GHz from a 125 MHz reference, a quarter of the original's frequency. The original
tunes over its whole range with varactors alone, at 1.7 GHz/V on average (section IV). A loop with a bandwidth of
1 to 2 MHz and a MASH 1-1 modulator needs a much lower and flatter KVCO, so this design covers process, supply
and temperature with a 4-bit bank whose bands reach past both edges of the output range at every corner (rows
``band_low`` and ``band_high``). The varactors cover several bank steps in every band, so adjacent bands overlap
widely (row ``band_overlap``; run C18, schematic). The search picks the band before each lock.

7.2 Line length and segmentation
--------------------------------

The oscillation frequency of a rotary ring is set by the delay around it (section II, equation 3). At 3.6 GHz each
of the eight segments must delay the wave by 1/(16 f), about 17.4 ps, four times as long as in the original. Eight
segments are kept. With a segment delay t the Bragg frequency of the segmented line is 1/(π t) (section II,
equation 1), near 18 GHz here, which keeps it above the third harmonic as equation 9 asks. More segments would add
gain cells, whose gate resistance lowers the loaded Q (section II).

A bare line in oxide runs at 0.49 c or faster, so 17.4 ps would take about 2.6 mm of line a segment. The line is
1.15 mm a segment, and the rest of the delay comes from the capacitance drawn at the nodes: cap_cmim between the
lines, the bank and the varactors. Most of the tank is therefore drawn cap_cmim, which follows the PDK's capacitor
corners. Design failures 9.1 records an earlier line capacitance that stood for no geometry.

The strips are 30 µm wide and 20 µm apart, because the specification asks for a line Q of 10 to 12 and the pair's
AC resistance sets it. The original's shielded coplanar stripline (section III.1) trades characteristic impedance
for shielding at 15 GHz. Here the pair is modelled over the substrate with the PDK's extraction coefficients, and
no shield is drawn.

7.3 Supply
----------

The original is given at a single 1.2 V supply (section IV). This design must start and hold at 1.2 V ±5 % from
−40 to 125 °C. Tail-less cells with their gates at mid rail were nearly off at ss, 1.14 V and −40 °C (design
failures 1.8), so the gates of the −Gm cells are AC-coupled and biased from a reference that tracks the corner.
Without a tail source the frequency moves with the supply (section III.3). The loop tracks that drift after
calibration, and row ``frozen_reach`` holds the varactor's reach against it. The oscillator, the divider and the
pump have supply pins of their own.

7.4 Devices
-----------

The −Gm and direction devices are the 1.2 V core devices of SG13G2. The PDK's own varactor (``svaricap``) stops a
transient run above 50 °C in ngspice, so the varactors are ``sg13_lv_nmos`` devices in inversion with
``rfmode=1``, split into parallel instances because the PDK adds a fixed gate resistance to each instance. The
original's minimum-size direction transistors (section III.3) let a backward wave persist in this ring (design
review, finding R8), so each direction cell injects from node k−2 through an RC lag. The tap buffers are CMOS inverters that
give full-swing clocks into 30 fF for the receiver's lanes, in place of the original's resistor-loaded
common-source buffers (section III.3).

7.5 Bank
--------

The original has no bank. Here the 4-bit binary cap_cmim bank sets the band, each bit's weight taken as its
measured on-minus-off step. Its off plates are biased from a rail near 0.75 V to keep them within the switches'
rating (row ``plate_max``), and a band frozen after the search must keep its reach when temperature and supply
drift (row ``frozen_reach``). The unit bit is a pair of 3.30 µm cap_cmim squares with a 5.5 µm switch, and the
fixed cap_cmim between the lines is 2.1 µm square. That split puts band 0 above 3.68 GHz at mid window with slow
devices and passives at −40 °C and 1.26 V, where it runs slowest, while band 15 stays below 3.52 GHz with fast
devices and passives at 125 °C and 1.14 V (row ``lock_top_cold``, design failures 24.1).

7.6 Duty-cycle trim
-------------------

The original describes no trim. A duty-cycle trim per phase is left to a later step, and the phase spacing row is
judged before any trim.

8 Open items
============

This section is generated from ``signoff/pending`` with the results above. It lists every row that the run left
unmet or without a figure, and every open entry with its reason.

.. include:: results.rst
   :start-after: .. open items
