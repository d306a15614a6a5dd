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

Each −Gm cell is a pair of tail-less inverters whose gates are AC-coupled to the line and biased from a
resistor-fed reference pair, so the cells start at ss, 1.14 V and −40 °C. Each direction cell drives its node from
the complementary line two nodes back through an RC lag of 46°, which meets the forward wave in phase and the
backward wave in quadrature. The pump runs at code 1 (50 µA) into R1 12.8 kΩ, C1 60 pF, C2 0.6 pF, R3 8.5 kΩ and
C3 of 0.28 pF, to which the varactors add 1.2 to 1.9 pF at the lock points.

The divider taps node 1 through a buffer of four inverters whose first stage is the phase buffers' own, so every
node carries the same load. The first 2/3 cell is CML: its clock buffer and its four modulus latches take the tap
buffers' outputs directly, so they switch at the crossing of the pair whatever its duty cycle, and a divide by 3
holds the clock buffer for one cycle. A converter to CMOS levels feeds three CMOS 2/3 cells. The CML stage is the
one drawn block: `layout/cml_div23.tcl` draws it in Magic from the kit's devices (38.0 × 31.6 µm), and every bench
of the clock generator simulates its extracted netlist.

## 2 Results

Every figure below comes from one run, C8: `.ci/run` on a clean clone of commit de0ad02, beside a copy of the shared
folder, with an empty HOME and a path with capitals (section 2.1). The transistor figures come from schematics (kit
models, junction areas, estimated wire loads), except the CML 2/3 stage, which every bench simulates from its
extracted layout (Magic, capacitance only). Model figures come from the behavioural loop with its parameters
measured from those netlists at the corner. The `loop` bench's settling runs hold the PFD, pump, bias and filter as
transistors with the oscillator and divider fitted at the corner, and its ten cycles hold every analog block as
transistors. The jitter is a model estimate from impulse sensitivity and device noise, not a simulated random
jitter. The table lists the rows of the specification.

| Row (limit) | tt | slow | fast | Bench, source |
|---|---|---|---|---|
| band_low, lowest band at VCTRL 0.3 V (≤ 3.52 GHz) | 3.297 | 3.243 | 3.379 | `osc`, schematic |
| band_high, highest band at VCTRL VDD − 0.3 V (≥ 3.68 GHz) | 3.896 | 3.818 | 3.976 | `osc`, schematic |
| band_overlap, worst neighbour overlap (≥ 33.4 % of a step) | 415 | 201 | 573 | `osc`, schematic |
| rotation, from a kick and from a backward start (40–50°) | 45.1, 45.0 | 44.9, 45.0 | 44.9, 45.0 | `osc`, schematic |
| bandwidth, every serving band and frequency (1.0–2.0 MHz) | 1.37–1.70 | 1.28–1.67 | 1.51–1.76 | `model`, model |
| phase_margin, every serving band and frequency (≥ 55°) | 58.2 | 59.2 | 57.7 | `model`, model |
| lock_time from the start bit, search included (≤ 20 µs) | 10.86 | 11.55 | 10.86 | `model`, model |
| lock_settle_typical and lock_settle, worse start sign (≤ 10 µs) | 1.92 | 2.12 | 1.54 | `loop`, settling runs |
| lock_cycles_typical and lock_cycles (10 of 10) | 10 | 10 | 10 | `loop`, ten cycles |
| model_settle, model against transistors (≤ 20 %) | 6.3 | 3.8 | 4.9 | `loop` |
| model_peak, model against transistors (≤ 20 %) | 2.4 | 3.5 | 3.4 | `loop` |
| power, ten-cycle run (≤ 28 mW, tt only) | 20.99 |  |  | `loop`, ten cycles |
| jitter, 10 kHz to 62.5 MHz, worst target (≤ 3 ps, slow only; stretch ≤ 2 ps) |  | 1.54 |  | `noise`, model estimate |
| toggle_max, CML 2/3 stage alone (≥ 4.4 GHz) | 4.8 | 4.4 | 5.0 | `cml`, extracted layout |
| logic_bench failures (0), logic_cal_fail cases (≥ 1), logic_reset unknowns (0) | 0, 4, 0 | | | `logic`, model and Icarus |

The rows of the project's own configuration are listed below.

| Row (limit) | tt | slow | fast | Bench |
|---|---|---|---|---|
| osc_start, time to 0.9 of full swing at −40 and 125 °C (≤ 6 ns) | 2.72, 2.92 | 5.12, 5.49 | 1.65, 1.82 | `startup` |
| reach_margin, varactor reach over twice (0.7 step + drift) (≥ 1) | 1.25 | 1.01 | 1.27 | `osc` |
| varactor_model_c, quasi-static against `rfmode=1` capacitance | 10.6 % | 10.8 % | 10.4 % | `varactor` |
| varactor_model_loss, `rfmode=1` loss over quasi-static | 6.09 | 6.13 | 6.06 | `varactor` |
| pfd_monotonic, pfd_dead_zone (ps), pfd_stuck (cycles) | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | `pfd` |
| pfd_reset_margin, reset held past the later output (ps) | 124 | 176 | 87 | `pfd` |

The following figures of the same run are not judged by any row.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| band serving 3.52, 3.60 and 3.68 GHz | 9, 6, 4 | 7, 4, 1 | 12, 9, 6 | `osc` |
| bank step (MHz) | 28.8 | 28.9 | 27.1 | `osc` |
| KVCO of the band serving 3.60 GHz at its lock voltage (MHz/V) | 290 at 0.568 V | 309 at 0.542 V | 275 at 0.613 V | `osc` |
| drift of that band from −40 °C, 1.26 V to 125 °C, 1.14 V (MHz) | 48.0 | 58.8 | 51.6 | `osc` |
| oscillator power at 3.60 and 3.68 GHz (mW) | 16.15, 16.57 | 12.66, 13.45 | 19.74, 20.72 | `osc` |
| highest off-plate voltage of the bank (V) | 1.62 | 1.50 | **1.72** (above 1.6) | `osc` |
| PFD reset pulse (ps) | 428 | 605 | 307 | `pfd` |
| divider latency, tap buffer output to FB (ns) | 0.90 | 1.26 | 0.68 | `loop` |
| worst fractional spur, stretch row (≤ −50 dBc) | −33.5 | −32.6 | −34.3 | `model` (unmet, gates nothing) |
| power split: oscillator, divider, pump (mW) | 16.83, 3.85, 0.30 | 12.81, 2.91, 0.24 | 20.44, 4.78, 0.38 | `loop`, ten cycles |
| CML stage: f_max at the CML-to-CMOS shifter's output (GHz) | 4.8 | 4.2 | 5.0 | `cml`, extracted layout |
| CML stage with its bias and shifter, power at 3.6 GHz (mW) | 3.26 | 2.44 | 4.12 | `cml`, extracted layout |
| CPU of the `osc`, `model`, `loop` and `cml` benches (min) | 4.9, 6.3, 43.6, 3.1 | 4.6, 5.8, 40.3, 2.8 | 5.0, 6.3, 55.6, 3.0 | each bench |
| CPU of the `noise` bench (min) |  | 8.7 |  | `noise` |

The drawn CML 2/3 stage measures 38.0 × 31.6 µm (1,202 µm²), passes the kit's DRC deck and matches its schematic in
LVS, and Magic's capacitance extraction in C8 gives it 208 fF of wiring, 7.5 to 10.8 fF on each clock and latch
output net against the 1 to 5 fF that the schematic had assumed. The table compares the divider with the stage's schematic
(run C5) and with its extracted layout (run C8), both from the `loop` bench.

| Divider figure | tt | slow | fast |
|---|---|---|---|
| latency, schematic stage (ns) | 0.89 | 1.23 | 0.67 |
| latency, extracted stage (ns) | 0.90 | 1.26 | 0.68 |
| power, schematic stage (mW) | 3.58 | 2.76 | 4.41 |
| power, extracted stage (mW) | 3.85 | 2.91 | 4.78 |

The extracted stage draws more because its modulus latches now run on eight tail units each (design failures 7.8).
The stage's own bench steps the input from 3.0 GHz up by 0.2 GHz and fails first at 4.6 GHz at slow, so the
`toggle_max` row holds with no step of margin there (design failures 7.8).

The jitter estimate at slow (`noise` bench) is 1.42, 1.54 and 1.38 ps at 3.52, 3.60 and 3.68 GHz. At 3.60 GHz the
modulator's quantisation noise gives 58.7 % of the variance, the pump and its bias 33.2 %, the filter's resistors
7.0 %, the oscillator 0.8 % (its free-running phase noise is −117.4 dBc/Hz at 1 MHz), the reference 0.3 % and the
PFD and divider less than 0.1 %. The reference is an assumed floor of −150 dBc/Hz at 125 MHz. The oscillator's
phase noise is simulated at the 3.60 GHz lock point only and scaled by the square of the frequency to the other two.

The whole of C8 took 234 core-minutes (the shell's `times` for the processes that it waited for), above the 180
that a 2-core machine allows in 120 minutes. The `loop` bench is most of it, and the case stands in
`signoff/pending` (`ci_cpu_budget`) with its attempts in `doc/failures.rst`. Every row that is not built or not met
stands there with its reason, so the run ends in SIGNOFF OPEN. At the crossings (`make crossings`, run once outside
CI with the bank of commit 3a92be5, schematic) the bands reach 3.331–3.937 GHz at ss, 1.14 V, −40 °C;
3.285–3.867 GHz at ff, 1.14 V, 125 °C; 3.474–4.075 GHz at ss, 1.14 V, 125 °C with bcs passives; and 3.135–3.724 GHz
at ff, 1.26 V, −40 °C with wcs passives. Each edge keeps at least one bank step past 3.52 and 3.68 GHz, and rotation
is 44.9 to 45.1° from both starts at every crossing.

![Tuning curves at tt](doc/img/osc_tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

![Phase noise by source at slow](doc/img/noise_slow.png)

![Layout of the CML 2/3 stage](doc/img/cml_div23_layout.png)

### 2.1 Final run

C8 is `.ci/run` on a clean clone of commit de0ad02, beside a copy of the shared folder, with an empty HOME, CI set
and a path with capitals. It ended with exit code 0: 444 tests passed with 4 listed misses; `signoff/cml_div23.toml`
ended in SIGNOFF PASS (DRC, LVS, extraction, the `cml` bench at three corners and the contact fault); and
`signoff/pll.toml` ended in SIGNOFF OPEN, with 26 of 32 specification items passed (the six that failed have no
bench yet and are in `signoff/pending`) and the three planted faults caught (`direction_node` fails rotation,
`bias_resistor` fails bandwidth, `search_compare` fails the logic bench). C8 took 52 minutes on 8 cores and 234
core-minutes. Run C7, on commit d605e55 before the benches' printing moved into `pllsim/report.py`, printed
the same figures in 47 minutes and 203 core-minutes. The commit after de0ad02 changes only this README,
`doc/failures.rst`, `doc/design_review.rst` and the reason text of one row of `signoff/pending`, to name C8;
CI was not run again on it.

The tuning curves, the lock transient and the phase noise by source are generated by `make plots`
(`benches/plot_tuning.py`, `benches/plot_lock.py`, `benches/plot_noise.py`) from C8's `osc` and `loop` runs at tt
and its `noise` run at slow. The layout plot (`layout/plot_layout.py`) is drawn from the GDS that `make layout`
builds.


## 3 Logic and registers

After reset the sequencer waits for the start bit. Each write of it runs the bias (0.5 µs), presets the oscillator
to band 8 at mid window, searches the band, releases the loop with the modulator on, and clears the running count
and the sticky loss. During the search the PFD is held, both pump currents go to the dummy and VCTRL sits at the mid
preset. The chain divides by 16, and FB is counted in windows of 128 REF cycles for bits 3 to 1 and 256 for bit 0
and for a last compare with the neighbour band, which keeps the nearer band. An end band (0 or 15) is counted once
more with the preset at the window edge on the target's side, and a target that no band reaches ends in cal_fail
with the preset held and no lock claimed. Lock is asserted when the running FB − REF count stays within ±1 for 256
REF cycles, and the sticky loss is set at ±2. Every path active in the search is constrained to a 3.9 ns FB
period in `rtl/pll_ctrl.sdc`.

The registers sit on a 20-bit bus with a 3-bit address, clocked by REF. The ratio and fraction are taken when the
start bit is written. The table lists them.

| Address | Register | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0 | CONTROL | 0 start | write | 0 | writing 1 runs bias, search and release again, and clears the running count and sticky loss |
| 1 | RATIO | 4:0 N_int | read/write | 28 | integer part of N |
| 2 | FRACTION | 19:0 N_frac | read/write | 838861 | fraction of N in units of 2^−20 |
| 3 | BAND | 3:0 band code, 4 override | read/write | 8, 0 | with override set the search is skipped and this band is used |
| 4 | PUMP | 2:0 pump code | read/write | 1 | Icp = 25 µA × (code + 1) |
| 5 | STATUS | 0 searching, 1 band found, 2 lock, 3 sticky loss, 4 cal_fail, 11:8 band in use | read | 0 | |

The ports of `pll_ctrl` are listed below.

| Group | Ports |
|---|---|
| Clocks and reset | ref_clk, fb_clk, rst_n |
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

The oscillator bench at the four crossings of the ranges, outside CI:

    make crossings

The tests, which `.ci/run` calls:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` runs it on every configuration in `signoff/`, as CI does.
The sign-off tool `signoff` is needed: it comes with the machine, is not part of this project, and judges every
row. Only a last line of `SIGNOFF PASS` means signed off;
`SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

## 5 Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus Verilog co-simulation library
(`ivlng`), Icarus Verilog 13, OpenVAF, xschem, Magic, KLayout's Python module (in `$PYTHON_EXE` or `python3`), GNU
make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. Python
packages are pinned in `requirements.txt` and installed into `build/venv` by `make venv`.

## 6 Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written SPICE levels above the leaves: `rtw_osc`, `divider`, `pll_analog` |
| `rtl/` | synthesisable SystemVerilog: `pll_ctrl` with `sequencer`, `band_search`, `freq_count`, `lock_detect`, `regs` and `mash11`, and the constraints `pll_ctrl.sdc` |
| `model/` | Verilog-A phase-domain oscillator and divider (fitted and banded), behavioural PFD, pump and filter, d_cosim wrappers |
| `layout/` | the Magic script of the CML 2/3 stage, the EXTBlock step over its resistors and the layout plot |
| `pllsim/` | bench code and measurements in Python |
| `benches/` | command benches `osc`, `startup`, `varactor`, `pfd`, `model`, `noise`, `logic` and `loop`, the stage deck `cml.sp` with its post script, the crossings configuration, and the plot scripts behind `doc/img` |
| `signoff/` | `pll.toml` and `cml_div23.toml` with their locked limits files `pll.limits.toml` and `cml_div23.limits.toml`, and the open list `pending` |
| `tests/` | tests of the measurements, the model loop and the modulator, with their inputs and Icarus testbenches in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures and plots |
