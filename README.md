<!-- ======================================================================== -->
<!-- README.md  RTW fractional-N clock generator for SG13G2                    -->
<!-- ======================================================================== -->

# RTW fractional-N clock generator for IHP SG13G2

This IP multiplies a 125 MHz reference to 3.52–3.68 GHz and delivers eight clock phases 45° apart to the lanes of a
SerDes receiver. It runs from 1.2 V ±5 % over −40 to 125 °C in IHP SG13G2. The oscillator is a rotary
traveling-wave ring: a Möbius-twisted coupled line of eight lumped segments, loaded by tail-less −Gm cells, a 4-bit
cap_cmim bank, MOS varactors and direction cells. The eight phases come straight from the line, so no interpolator
or phase generator is needed. A type-II charge-pump loop with a third-order passive filter and a MASH 1-1
fractional divider locks it, and control logic clocked by the reference finds the band from a start bit and
reports lock.

## 1 Block diagram

```
 REF ──►┌─────┐ UP ┌──────────┐     ┌──────────┐ VCTRL ┌───────────────────────────┐ CK0..CK7
        │ PFD ├───►│ CP, bias ├────►│ LPF, 3rd ├──────►│ RTW oscillator            ├──► 8 buffers
    ┌──►│     ├───►│          │     │ + preset │       │ 8 segments, 8 −Gm cells,  │    into 30 fF
    │   └─────┘ DN └──────────┘     └──────────┘       │ varactors, 4-bit cmim bank│
    │ FB                                   BAND[3:0] ─►│ direction cells (k−2)     │
    │  ┌───────────┐   ┌──────────┐   ┌──────────┐     └─────────────┬─────────────┘
    └──┤ 3 × CMOS  │◄──┤ CML→CMOS │◄──┤ CML ÷2/3 │◄── divider buffer ┘ (node 1)
       │ 2/3 cells │   └──────────┘   └──────────┘
       └─────▲─────┘  P[3:0] = N − 16, changed on the FB falling edge
     ┌───────┴────────────────────────────────────────────────┐
     │ pll_ctrl: sequencer, band search, frequency count,     │
     │ lock detection, registers, MASH 1-1 modulator (rtl/)   │──► BAND, pump code, hold, preset
     └────────────────────────────────────────────────────────┘
```

The line is a pair of TopMetal2 strips, 30 µm wide and 20 µm apart, in eight segments of 1.15 mm. Each segment's
inductance, coupling, resistance and capacitance are derived from that geometry with the kit's extraction
coefficients (odd-mode Q 10.6 at 27 °C), and the rest of the tank is drawn cap_cmim between the lines at each node.
Each −Gm cell is a pair of tail-less inverters whose gates are AC-coupled to the line and biased from a
resistor-fed reference pair, so the cells start at ss, 1.14 V and −40 °C. Each direction cell drives its node from
the complementary line two nodes back through an RC lag of 46°, which meets the forward wave in phase and the
backward wave in quadrature. Each node carries two varactor sections with staggered gate biases, which keeps KVCO
flat over the pump's window, and the bank's off plates sit on a rail of their own near 0.75 V. The bank's unit bit
is a pair of 3.30 µm cap_cmim squares with a 5.5 µm switch, and the fixed cap_cmim between the lines is only 2.1 µm
square, so band 0 runs above 3.68 GHz at mid window even with slow devices and passives at −40 °C and 1.26 V. The
pump runs at code 1 (50 µA) into R1 11.8 kΩ, C1 79 pF, C2 0.6 pF, R3 5.0 kΩ and C3 0.28 pF, to which the varactors
add their load at the lock point.

Each phase buffer is two inverters into 30 fF. Its input stage has an NMOS of 9 µm and a PMOS of 6 µm, each drawn
as two devices, because the NMOS's threshold offset sets the rising edge where the line's edge is slow. Its output
stage (10/5 µm) is five separate devices, each with its own length offset. Nodes 3, 5 and 7 carry the same input
stage into a gate load alone (`rtw_bufload`). The divider taps node 1 through a buffer of four inverters, whose first
stage and a load inverter beside it add up to the phase buffer's input stage, so every node carries the same load.
The first 2/3 cell is CML: its clock buffer and its four modulus latches take the tap
buffers' outputs directly, so they switch at the crossing of the pair whatever its duty cycle, and a divide by 3
holds the clock buffer for one cycle. A converter to CMOS levels feeds three CMOS 2/3 cells. The CML stage is the
one drawn block: `layout/cml_div23.tcl` draws it in Magic from the kit's devices (38.0 × 31.6 µm), and every bench
that holds the stage (`osc`, `startup`, `model`, `noise`, `loop` and `cml`) simulates its extracted netlist.

## 2 Results

Every figure below comes from one run, C18: `.ci/run` on a clean clone of commit eb6bf01, beside a copy of the shared
folder, with an empty HOME, CI set, and a path that holds a space and capitals (section 2.1). The datasheet
(`doc/datasheet.rst`, section 4) lists the same figures, generated from that run's reports. The transistor figures
come from schematics (kit models, junction areas, estimated wire loads), except the CML 2/3 stage, which every bench
that holds it simulates from its extracted layout (Magic, capacitance only). The oscillator, startup, varactor,
phase and noise benches run the varactors on `rfmode=1`. The `loop` bench runs its oscillator fits and its ten
transistor cycles on `rfmode=0` together, because `rfmode=1` takes the ten cycles at fast past the run's limit.
Model figures come from the behavioural loop with its parameters measured from those netlists at the corner. The
`loop` bench's settling runs hold the PFD, pump, bias and filter as transistors with the oscillator and divider
fitted at the corner, and its ten cycles hold every analog block as transistors. The jitter is a model estimate from
impulse sensitivity and device noise, not a simulated random jitter. The table lists every binding row of the
specification; a figure in bold misses its limit and stands in `signoff/pending`.

| Row (limit) | tt | slow | fast | Bench, source |
|---|---|---|---|---|
| band_low, lowest band at VCTRL 0.3 V (≤ 3.52 GHz) | 3.348 | 3.282 | 3.415 | `osc`, schematic |
| band_high, highest band at VCTRL VDD − 0.3 V (≥ 3.68 GHz) | 3.862 | 3.800 | 3.919 | `osc`, schematic |
| band_overlap, worst neighbour overlap (≥ 33.4 % of a step) | 584 | 319 | 749 | `osc`, schematic |
| rotation, from a kick and from a backward start (40–50°) | 45.0, 45.0 | 45.0 | 45.0, 45.0 | `osc`, schematic |
| phase_spacing, worst over ten mismatch samples (≤ 3°) | 2.05 | **3.81** | 1.47 | `phase`, schematic |
| ref_spur, at 125 MHz (≤ −40 dBc) | −61.4 | −63.7 | −58.9 | `spur`, schematic with the oscillator's measured gain |
| ref_spur_mismatch, worst of five samples (≤ −40 dBc) | −61.2 | −63.4 | −58.6 | `spur`, schematic |
| bandwidth, every serving band and frequency (1.0–2.0 MHz) | 1.31–1.57 | 1.26–1.68 | 1.20–1.67 | `model`, model |
| phase_margin, every serving band and frequency (≥ 55°) | 59.0 | 58.4 | 58.2 | `model`, model |
| lock_time from the start bit, search included (≤ 20 µs) | 12.03 | 11.56 | 12.29 | `model`, model |
| lock_settle_typical and lock_settle, worse start sign (≤ 10 µs) | 2.21 | 2.99 | 1.92 | `loop`, settling runs |
| lock_cycles_typical and lock_cycles (10 of 10) | 10 | 10 | 10 | `loop`, ten cycles |
| model_settle, model against transistors (≤ 20 %) | 0.8 | 3.8 | 4.5 | `loop` |
| model_peak, model against transistors (≤ 20 %) | 3.0 | 1.9 | 3.5 | `loop` |
| power, analog blocks in the ten-cycle run and the routed logic (≤ 28 mW, tt only) | **33.54** |  |  | `loop` and `flow` |
| jitter, 10 kHz to 62.5 MHz, worst target (≤ 3 ps, slow only; stretch ≤ 2 ps) |  | 1.40 |  | `noise`, model estimate |
| frac_spur, stretch row, bound where no line is found (≤ −50 dBc) | −54.7 | −55.3 | −54.4 | `model`, model |
| logic_bench failures (0), logic_cal_fail cases (≥ 1), logic_reset unknowns (0) | 0, 4, 0 | | | `logic`, model and Icarus |
| logic_routed, detailed-route DRC and antenna violations (0) | 0 | | | `flow`, routed logic |
| logic_setup and logic_hold, worst over the slow and fast corners with a 5 % derate (≥ 0 ns) | 0.107, 0.028 | | | `flow`, routed logic |
| toggle_max, CML 2/3 stage alone (≥ 4.4 GHz) | 4.7 | 4.5 | 4.7 | `cml`, extracted layout |

The rows of the project's own configurations are listed below.

| Row (limit) | tt | slow | fast | Bench |
|---|---|---|---|---|
| osc_start, slowest of three VCTRL levels at −40 and 125 °C (≤ 6 ns) | 2.10, 2.66 | 3.22, 5.16 | 1.44, 1.66 | `startup` |
| start_rotation, CK1 after CK0 after each kick start (40–50°) | 45.0 | 45.0 | 45.0 | `startup` |
| frozen_reach, least reach over need of a frozen band (≥ 1) | 1.68 | 1.34 | 1.75 | `osc` |
| plate_max, highest off-plate voltage of the bank (≤ 1.6 V) | 1.12 | 0.98 | 1.24 | `osc` |
| varactor_q, least branch Q at 3.6 GHz under `rfmode=1` (≥ 15) | 17.4 | 16.3 | 18.9 | `varactor` |
| drift_ramp, loop held through a −51.5 MHz drift at 3.569 GHz (1) |  | 1 |  | `model`, model |
| lock_top_cold, lock at 3.68 GHz with ss devices and wcs passives at −40 °C and 1.26 V (≤ 20 µs) |  | 11.90 |  | `model`, model |
| beyond_top_refused and beyond_top_refused_cold, a target beyond band 0's reach less the drift ends in cal_fail (1) | 1 | 1, 1 | 1 | `model`, model |
| cycles_start, ten cycles' start from N·fref (within ±1 MHz) | −0.09 | +0.12 | −0.05 | `loop` |
| pfd_monotonic, pfd_dead_zone (ps), pfd_stuck (cycles), at code 1 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | `pfd` |
| pfd_reset_margin, reset held past the later output (ps) | 124 | 177 | 88 | `pfd` |
| pfd_window_misses, window misses over 4096 locked cycles at six ratios (0) | 0 | 0 | 0 | `pfd` |
| pfd_window_margin, least margin of the window over a locked loop's FB edges (≥ 100 ps) | 340 | 427 | 139 | `pfd` |
| pfd_window_width, cycles to a miss for a loop 1000 ppm off (≤ 255) | 169 | 243 | 121 | `pfd` |
| logic_restart, starts written again during the search that end off band (0) | 0 | | | `logic`, model and Icarus |
| logic_no_lock, loops with no lock that miss cal_fail or show band found (0) | 0 | | | `logic`, model and Icarus |
| shifter_max, CML-to-CMOS shifter's f_max (≥ 4.4 GHz) | 4.7 | 4.4 | 4.7 | `cml`, shifter schematic |

The following figures of the same run are not judged by any row.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| band serving 3.52, 3.60 and 3.68 GHz | 10, 7, 3 | 8, 4, 1 | 14, 10, 6 | `osc` |
| KVCO spread over the three lock points (%) | 6.8 | 8.1 | 6.7 | `osc` |
| oscillator power at 3.60 and 3.68 GHz (mW) | 24.6, 24.6 | 20.9, 20.9 | 28.0, 28.6 | `osc` |
| PFD reset pulse, and the lock point that the bleed sets (ps) | 442, 433 | 626, 450 | 318, 428 | `pfd` |
| PFD phase window, lead and lag limits (ps) | 180, 1170 | 250, 1690 | 130, 840 | `pfd` |
| power split: oscillator, divider, pump with detector, routed logic at the typical corner (mW) | 24.76, 5.16, 0.35, 3.28 | 20.97, 3.93, 0.28, 3.28 | 28.04, 6.37, 0.44, 3.28 | `loop`, ten cycles, and `flow` |

The routed logic (`flow` bench, the kit platform's stock OpenROAD flow) holds 2,708 cells, 383 of them registers, on
44,968 µm² of cell area at 46 % utilisation. Eight clock gates stop the search, the counter, the sequencer, the
register file, the ratio words and the lock detector's base in lock, so 217 registers take no clock there. Its power
at the typical corner, with REF and FB at 125 MHz and the activity of a locked Icarus run of the logic, is 3.28 mW
(7.49 mW in C15, before the gates and at a flat activity of 0.1), which the `loop` bench adds to the analog blocks'
supply power. The power row stays open because the analog blocks alone draw 30.26 mW at tt.

The phase spacing is set by the tap buffers' mismatch. The buffer now has an input stage whose NMOS is wider than
its PMOS and an output stage of five separate devices, which brought the worst of ten samples from 7.65, 16.93 and
4.89° (C15) to 2.04, 3.77 and 1.46° (C16), at about 2 mW more in the oscillator. On the widened bank (design
failures 24.1) they read 2.05, 3.81 and 1.47°. At slow one sample of ten misses; the other nine read 0.91 to 1.58°
(design failures 20).

Band 0 used to run below 3.68 GHz at mid window with ss devices and wcs passives at −40 °C and 1.26 V, and its
recount at the high preset tap missed 3.68 GHz plus the search's end-band margin, so a start there ended in
cal_fail. The bank's unit bit was widened and the fixed tank capacitance cut, which raised band 0 by about 45 MHz
and left band 15 in place. The row `lock_top_cold` holds that case, and `beyond_top_refused` holds a target that no
band can serve after the drift, which must still end in cal_fail (design failures 24). The power and phase figures
moved from 33.56 mW and 3.77° (C16) to 33.54 mW and 3.81°.

Each block's shortest bench was also run once outside CI at four crossings of the ranges (`make crossings`). The
start-up, varactor and phase spacing hold at all four; the oscillator, the CML stage, the divider, the model and
the spur bench miss at some. The datasheet (section 5.4) and `doc/crossings.rst` give the figures and their runs,
and every miss stands in `signoff/pending`.

The whole of C18 took 648 core-minutes (the shell's `times` for the processes that it waited for, user and system)
and 106 minutes on 8 cores, against the 180 core-minutes and 30 minutes aimed at. The budget is set so that a 2-core
machine finishes within CI's 120 minutes with a quarter left for the build, the tests and uneven packing. The `loop`
bench takes 80.5, 76.1 and 85.3 CPU minutes at tt, slow and fast, most of it in its two settling runs, where the
transistor PFD is evaluated at some 300 steps a REF cycle. The `spur` bench takes 77.8 over its 18 runs, the `model`
bench 21.1, 19.8 and 23.0 and 15.2 more for its run at −40 °C and 1.26 V, the `osc` bench 26.6, 15.9 and 21.5, the
`phase` deck 46.7 over its 30 samples, the nine `startup` runs 28.2, the `noise` bench 19.0, the `flow` bench
12.7, the `pfd` bench 7.2 and the `logic` bench 6.7, and the three faults rerun the `model` bench, the `startup` runs
and the `logic` bench.
The case stands in `signoff/pending` (`ci_cpu_budget`, design failures 23).

![Tuning curves at tt](doc/img/osc_tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

![Phase noise by source at slow](doc/img/noise_slow.png)

![Layout of the CML 2/3 stage](doc/img/cml_div23_layout.png)

![Routed control logic](doc/img/pll_ctrl_routed.png)

### 2.1 Final run

C18 is `.ci/run` on a clean clone of commit eb6bf01 in a folder named `C18 Clock Gen`, beside a copy of the shared
folder, with an empty HOME and CI set, under `env -i`. The build and 715 tests passed with 3 listed misses, and
`signoff/cml_div23.toml` ended in SIGNOFF PASS (DRC, LVS, extraction, the `cml` bench at three corners and the
contact fault). `signoff/pll.toml` ran every bench at every corner and caught the three planted faults
(`direction_node` fails `start_rotation`, `bias_resistor` fails `bandwidth`, `search_compare` fails the logic
bench), and 41 of its 43 specification items passed. The two that failed stand in `signoff/pending`:
`phase_spacing` at slow and `power`. C18 ended in SIGNOFF OPEN with exit code 0. The commits after eb6bf01
change documents, the plots, the generated results and the reasons in `signoff/pending`; no bench, circuit or
configuration changed.

The run before it, C17 on commit 0996c93, held the same circuits, and its `loop` bench at fast stopped in its fits
(design failures 24.5), so it gave no verdict. C16 on commit 625620d held the bank before it was widened. C15 on
commit af06b82 held the first tap buffers and the ungated logic: phase spacing 7.65, 16.93 and 4.89°, power 35.69
mW, and the ten cycles 9 of 10 at tt.

The tuning curves, the lock transient and the phase noise by source are drawn by `make plots`
(`benches/plot_tuning.py`, `benches/plot_lock.py`, `benches/plot_noise.py`) from C18's `osc` and `loop` runs at tt
and its `noise` run at slow. The layout plot (`layout/plot_layout.py`) is drawn from the GDS that `make layout`
builds, and the routed logic's plot (`layout/plot_flow.py`) from the GDS that `make flow` builds.

## 3 Logic and registers

After reset the sequencer waits for the start bit. Each write of it aborts a search or count window that is running,
runs the bias (0.5 µs), presets the oscillator to band 8 at mid window, searches the band, releases the loop with
the modulator on, and clears the running count and the sticky loss. A count window opened before the abort gives no
result. During the search the PFD is held, both pump currents go to the dummy and VCTRL sits at the mid preset. The
chain divides by 16, and FB is counted in windows of 128 REF cycles for bits 3 to 1 and 256 for bit 0 and for a last
compare with the neighbour band, which keeps the nearer band. An end band (0 or 15) is counted once more with the
preset at its tap on the target's side (0.27 or 0.73 VDD) when the target lies beyond it, and passes only when its edge beats
the target by the largest drift from calibration to running plus 0.2 step (58.8 MHz and 5.8 MHz); a target that no
band reaches ends in cal_fail with the preset held and no lock claimed. A loop that shows no lock within 2048 REF
cycles of release sets cal_fail, whether its band was searched or forced, and with the band override set band found
stays low. The modulator dithers only while the fraction is not zero, so an integer ratio gives a constant word.
Every path active in the search is constrained to a 3.9 ns FB period in `rtl/pll_ctrl.sdc`, and the modulator's
paths to 6.7 ns, the shortest FB cycle in lock.

The PFD block flags a miss in each REF cycle whose FB edge falls outside a two-sided phase window: DN already high
one delay cell after the REF edge (FB leads), or UP or DN still high at the end of a chain of kit delay cells. Lock
is asserted after 256 REF cycles in a row inside the window with the running FB − REF count within ±1. After lock
the sticky loss is set by a count two off, by four misses in eight cycles, or by a REF watchdog: REF divided by 4 is
sampled by FB, and five FB cycles with no change (sixteen before lock) clear lock, set loss and park the pump (hold,
pump off) so that VCTRL stays put. A REF gap before lock restarts the sequence from bias once REF returns. Only a
start clears the sticky loss.

The registers sit on a 20-bit bus with a 3-bit address, clocked by REF. The ratio and fraction are taken when the
start bit is written. The table lists them.

| Address | Register | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0 | CONTROL | 0 start | write | 0 | writing 1 runs bias, search and release again, and clears the running count and sticky loss |
| 1 | RATIO | 4:0 N_int | read/write | 28 | integer part of N |
| 2 | FRACTION | 19:0 N_frac | read/write | 838861 | fraction of N in units of 2^−20 |
| 3 | BAND | 3:0 band code, 4 override | read/write | 8, 0 | with override set the search is skipped and this band is used |
| 4 | PUMP | 2:0 pump code | read/write | 1 | Icp = 25 µA × (code + 1) |
| 5 | STATUS | 0 searching, 1 band found, 2 lock, 3 sticky loss, 4 cal_fail, 11:8 band in use | read | 0x00800 | the band in use is 8 after reset |

The ports of `pll_ctrl` are listed below.

| Group | Ports |
|---|---|
| Clocks and reset | ref_clk, fb_clk, rst_n |
| PFD window | miss |
| Bus | write, address[2:0], write_data[19:0], read_data[19:0] |
| Analog controls | bias_en, hold, pump_en, pump_code[2:0], preset, sel1, sel0, band[3:0], p[3:0] |
| Status | searching, band_found, lock, loss, cal_fail |

## 4 Commands

One bench at the typical corner while designing, for example the loop:

    make loop-tt
    signoff sim signoff/pll.toml osc --corner tt

The drawn CML stage alone (DRC, LVS, extraction, its `cml` bench and the contact fault), and its layout:

    signoff run signoff/cml_div23.toml
    make layout

Each block's shortest bench at the four crossings of the ranges, outside CI, all of them or one
(`benches/crossings_BENCH.toml`):

    make -k crossings
    make crossings-osc

The logic through the kit platform's stock OpenROAD flow, which also rewrites the committed logic power and the plot
of the routed block:

    make flow

The datasheet's results and open items from a sign-off run's reports:

    build/venv/bin/python doc/make_results.py --run NAME --commit HASH build/signoff/pll build/signoff/cml_div23

The tests, which `.ci/run` calls:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` runs it on every configuration in `signoff/`, as CI does.
The sign-off tool `signoff` is needed: it comes with the machine, is not part of this project, and judges every
row. Only a last line of `SIGNOFF PASS` means signed off;
`SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

## 5 Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus Verilog co-simulation library
(`ivlng`), Icarus Verilog 13, OpenVAF, xschem, Magic, KLayout and its Python module (in `$PYTHON_EXE` or `python3`),
Yosys with `read_slang`, OpenROAD and OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME`, GNU
make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. Python
packages are pinned in `requirements.txt` and installed into `build/venv` by `make venv`.

## 6 Tree

The table lists the project's folders.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written SPICE levels above the leaves: `rtw_osc`, `divider`, `pll_analog` |
| `rtl/` | synthesisable SystemVerilog: `pll_ctrl` with `sequencer`, `band_search`, `freq_count`, `lock_detect`, `regs` and `mash11`, and the constraints `pll_ctrl.sdc` |
| `flow/` | the logic's stock OpenROAD flow: its configuration, hooks, run script and the committed logic power |
| `model/` | Verilog-A phase-domain oscillator and divider (fitted and banded), behavioural PFD, pump and filter, d_cosim wrappers |
| `layout/` | the Magic script of the CML 2/3 stage, the EXTBlock step over its resistors, and the plots of the stage and of the routed logic |
| `pllsim/` | bench code and measurements in Python |
| `benches/` | command benches `osc`, `startup`, `varactor`, `pfd`, `model`, `noise`, `logic`, `loop`, `spur` and `flow`, the decks `cml.sp` and `phase.sp` with their post scripts, the divider bench and the crossings configurations, and the plot scripts behind `doc/img` |
| `signoff/` | `pll.toml` and `cml_div23.toml` with their locked limits files `pll.limits.toml` and `cml_div23.limits.toml`, and the open list `pending` |
| `tests/` | tests of the measurements, the model loop and the modulator, with their inputs and Icarus testbenches in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its generated results and their generator, the crossings, the design review, design failures and plots |
