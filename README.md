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

## 2 Results

Every figure below comes from one run, C3: `.ci/run` on a clean clone of commit b361c3d. C3 was stopped after its
benches, before its fault runs and its verdict, to free the cores for the final run C4 (section 2.1). The transistor figures come from schematics (kit models, junction areas,
estimated wire loads); nothing is drawn or extracted yet. Model figures come from the behavioural loop with its
parameters measured from those schematics at the corner. The `loop` bench's settling runs hold the PFD, pump, bias
and filter as transistors with the oscillator and divider fitted at the corner, and its ten cycles hold every
analog block as transistors. The table lists the rows of the specification.

| Row (limit) | tt | slow | fast | Bench, source |
|---|---|---|---|---|
| band_low, lowest band at VCTRL 0.3 V (≤ 3.52 GHz) | 3.329 | 3.271 | 3.410 | `osc`, schematic |
| band_high, highest band at VCTRL VDD − 0.3 V (≥ 3.68 GHz) | 3.851 | 3.770 | 3.934 | `osc`, schematic |
| band_overlap, worst neighbour overlap (≥ 33.4 % of a step) | 543 | 303 | 711 | `osc`, schematic |
| rotation, from a kick and from a backward start (40–50°) | 45.1, 45.0 | 44.9, 45.0 | 45.0, 45.0 | `osc`, schematic |
| bandwidth, every serving band and frequency (1.0–2.0 MHz) | 1.35–1.69 | 1.27–1.57 | 1.46–1.73 | `model`, model |
| phase_margin, every serving band and frequency (≥ 55°) | 58.9 | 59.8 | 58.3 | `model`, model |
| lock_time from the start bit, search included (≤ 20 µs) | 11.24 | 11.67 | 10.86 | `model`, model |
| lock_settle_typical and lock_settle, worse start sign (≤ 10 µs) | 1.80 | **no figure** | 1.73 | `loop`, settling runs |
| lock_cycles_typical and lock_cycles (10 of 10) | 10 | **no figure** | 10 | `loop`, ten cycles |
| model_settle, model against transistors (≤ 20 %) | 1.1 | **no figure** | 7.5 | `loop` |
| model_peak, model against transistors (≤ 20 %) | 3.0 | **no figure** | 4.1 | `loop` |
| power, ten-cycle run (≤ 28 mW, tt only) | 20.23 |  | 24.66 | `loop`, ten cycles |
| logic_bench failures (0), logic_cal_fail cases (≥ 1), logic_reset unknowns (0) | 0, 4, 0 | | | `logic`, model and Icarus |

The rows of the project's own configuration are listed below.

| Row (limit) | tt | slow | fast | Bench |
|---|---|---|---|---|
| osc_start, time to 0.9 of full swing at −40 and 125 °C (≤ 6 ns) | 2.67, 2.86 | 4.92, 5.18 | 1.64, 1.78 | `startup` |
| reach_margin, varactor reach over twice (0.7 step + drift) (≥ 1) | 1.29 | 1.08 | 1.30 | `osc` |
| varactor_model_c, quasi-static against `rfmode=1` capacitance | 10.6 % | 10.8 % | 10.4 % | `varactor` |
| varactor_model_loss, `rfmode=1` loss over quasi-static | 6.09 | 6.13 | 6.06 | `varactor` |
| pfd_monotonic, pfd_dead_zone (ps), pfd_stuck (cycles) | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | `pfd` |
| pfd_reset_margin, reset held past the later output (ps) | 124 | 176 | 87 | `pfd` |

The following figures of the same run are not judged by any row.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| band serving 3.52, 3.60 and 3.68 GHz | 9, 6, 3 | 6, 3, 0 | 14, 10, 6 | `osc` |
| KVCO of the band serving 3.60 GHz at its lock voltage (MHz/V) | 286 at 0.586 V | 312 at 0.516 V | 271 at 0.652 V | `osc` |
| drift of that band from −40 °C, 1.26 V to 125 °C, 1.14 V (MHz) | 48.8 | 58.8 | 52.7 | `osc` |
| oscillator power at 3.60 and 3.68 GHz (mW) | 15.38, 16.01 | 11.84, 12.25 | 18.69, 19.24 | `osc` |
| highest off-plate voltage of the bank (V) | 1.62 | 1.50 | **1.73** (above 1.6) | `osc` |
| PFD reset pulse (ps) | 427 | 605 | 307 | `pfd` |
| worst fractional spur, stretch row (≤ −50 dBc) | −34.2 | −33.1 | −34.5 | `model` (unmet, gates nothing) |
| power split: oscillator, divider, pump (mW) | 16.08, 3.85, 0.30 |  | 19.63, 4.65, 0.38 | `loop`, ten cycles |
| CPU of the `osc`, `model` and `loop` benches (min) | 5.9, 8.0, 49.6 | 5.7, 7.5, stopped | 6.1, 8.3, 63.8 | each bench |

At slow the `loop` bench stopped in its ten-cycle run: the divider tap buffer's output into the CML stage swung only
0.05 to 0.70 V of 1.14 V and FB never toggled, so the bench gave no figure there, and its rows stand open at slow
(`divider_drive_slow`). The benches' own CPU figures add up to about 210 core-minutes for C3, faults included and
the stopped slow loop run left out, above the 180 that a 2-core machine allows in 120 minutes. The `loop` bench is
most of it, and the case stands in `signoff/pending` (`ci_cpu_budget`). Every row that is not built or not met stands there with its reason, so the run ends in
SIGNOFF OPEN. At the crossings (`make crossings`, run once outside CI on the second cut before its last wire loads,
whose bands lie within 3 MHz of the present ones, schematic) the bands do not reach 3.68 GHz at ff, 1.26 V, −40 °C with wcs passives, and reach 3.508 GHz, half a step
below 3.52 GHz, at ss, 1.14 V, 125 °C with bcs passives; rotation is 45° at every crossing that ran.

![Tuning curves at tt](doc/img/osc_tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

### 2.1 Final run

C4 is `.ci/run` on a clean clone of commit 484bd07, beside a copy of the shared folder, with an empty HOME and a path
with capitals. It ended in SIGNOFF OPEN with exit code 0: 352 tests passed with 4 listed misses, 21 of 32
specification items passed, the three planted faults were caught, and every item that failed is in
`signoff/pending`. Every figure that C4 printed equals C3's in the tables above. C4 took 59 minutes on 8 cores, and
its shell counted 269 core-minutes of CPU for the processes that it waited for (`times`), against the 180 that CI
must stay under. The `loop` bench took 48 and 66 CPU minutes at tt and fast. Only documents changed after 484bd07.

Both plots are generated by `make plots` (`benches/plot_tuning.py`, `benches/plot_lock.py`) from C3's tt runs: the
tuning curves of all 16 bands over the pump window, and the timing error at each REF edge of the settling run.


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
(`ivlng`), Icarus Verilog 13, OpenVAF, xschem, GNU make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. Python
packages are pinned in `requirements.txt` and installed into `build/venv` by `make venv`.

## 6 Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written SPICE levels above the leaves: `rtw_osc`, `divider`, `pll_analog` |
| `rtl/` | synthesisable SystemVerilog: `pll_ctrl` with `sequencer`, `band_search`, `freq_count`, `lock_detect`, `regs` and `mash11`, and the constraints `pll_ctrl.sdc` |
| `model/` | Verilog-A phase-domain oscillator and divider (fitted and banded), behavioural PFD, pump and filter, d_cosim wrappers |
| `pllsim/` | bench code and measurements in Python |
| `benches/` | command benches `osc`, `startup`, `varactor`, `pfd`, `model`, `logic` and `loop`, the crossings configuration, and the plot scripts behind `doc/img` |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml`, the locked `cml_div23.limits.toml` that waits for the divider's layout, and the open list `pending` |
| `tests/` | tests of the measurements, the model loop and the modulator, with their inputs and Icarus testbenches in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures and plots |
