# ============================================================================
# Makefile  build, tests and sign-off of the RTW clock generator
# ============================================================================

PY       ?= build/venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
VERILOG_A  := $(wildcard model/*.va)
OSDI       := $(patsubst model/%.va,build/osdi/%.osdi,$(VERILOG_A))

.PHONY: all netlists layout osdi rtl venv test loop-tt osc-tt signoff plots clean

all: netlists layout osdi rtl

# ---------------------------------------------------------------- schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

# ---------------------------------------------------------------- layout
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/cml_div23.gds

# Magic exits 0 after an error in its script, so the GDS is removed first and must be written again.
build/layout/cml_div23.gds: layout/cml_div23.tcl layout/add_extblock.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cml_div23.tcl < /dev/null > build/layout/cml_div23.log 2>&1
	@test -s $@ || { tail -20 build/layout/cml_div23.log; exit 1; }
	$(KLAYOUT_PY) layout/add_extblock.py $@

doc/img/cml_div23_layout.png: build/layout/cml_div23.gds layout/plot_layout.py
	$(KLAYOUT_PY) layout/plot_layout.py $< $@

# ---------------------------------------------------------------- Verilog-A
osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

# ---------------------------------------------------------------- logic
CONTROL := rtl/clock_gate.sv rtl/mash11.sv rtl/freq_count.sv rtl/band_search.sv rtl/lock_detect.sv rtl/sequencer.sv rtl/regs.sv \
           rtl/pll_ctrl.sv

rtl: build/rtl/mash11_cosim.vvp build/rtl/mash11_word.vvp build/rtl/pll_ctrl_cosim.vvp \
     build/rtl/band_search_tb.vvp build/rtl/lock_detect_tb.vvp build/rtl/pll_ctrl_reset_tb.vvp

build/rtl/mash11_cosim.vvp: model/mash11_cosim.sv model/mash11_word.sv rtl/mash11.sv
build/rtl/mash11_word.vvp: model/mash11_word.sv rtl/mash11.sv
build/rtl/pll_ctrl_cosim.vvp: model/pll_ctrl_cosim.sv $(CONTROL)
build/rtl/band_search_tb.vvp: tests/cases/band_search_tb.sv $(CONTROL)
build/rtl/lock_detect_tb.vvp: tests/cases/lock_detect_tb.sv $(CONTROL)
build/rtl/pll_ctrl_reset_tb.vvp: tests/cases/pll_ctrl_reset_tb.sv $(CONTROL)
build/rtl/%.vvp:
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------- routed logic
# The stock ORFS flow into build/flow, then the committed logic power and picture from that run.
.PHONY: flow
flow: venv
	$(PY) benches/flow.py --work build/flow --write
	$(KLAYOUT_PY) layout/plot_flow.py build/flow/results/ihp-sg13g2/pll_ctrl/base/6_final.gds doc/img/pll_ctrl_routed.png

# ---------------------------------------------------------------- python
venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

# ---------------------------------------------------------------- checks
test: all venv
	$(PY) -m pytest -q tests

loop-tt: all venv
	signoff sim signoff/pll.toml loop --corner tt

osc-tt: all venv
	signoff sim signoff/pll.toml osc --corner tt

signoff: all venv
	signoff run signoff/pll.toml -j 8

# ---------------------------------------------------------------- crossings
# Outside CI. Each benches/crossings_BENCH.toml includes the four crossings of benches/crossings_corners.toml,
# and runs one corner at a time so that a bench's own workers are the only load. `make -k crossings` runs them
# all past a configuration that fails.
CROSSINGS := $(filter-out corners,$(patsubst benches/crossings_%.toml,%,$(wildcard benches/crossings_*.toml)))

.PHONY: crossings $(addprefix crossings-,$(CROSSINGS))
crossings: $(addprefix crossings-,$(CROSSINGS))

$(addprefix crossings-,$(CROSSINGS)): crossings-%: all venv
	signoff run benches/crossings_$*.toml -j 1

# ---------------------------------------------------------------- plots
# The committed PNGs in doc/img are drawn from the runs of the last `make signoff`.
plots: venv
	build/venv/bin/python benches/plot_tuning.py build/signoff/pll/spec/osc/tt doc/img/osc_tuning_tt.png
	build/venv/bin/python benches/plot_lock.py build/signoff/pll/spec/loop/tt doc/img/lock_tt.png
	build/venv/bin/python benches/plot_noise.py build/signoff/pll/spec/noise/slow doc/img/noise_slow.png

clean:
	rm -rf build spec
