CELLS := cg_input gain_stage sf_buffer bias_gen trim_reference trim_dac sleep_control
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists core layout stimuli clean

all: netlists core layout stimuli

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || (echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1)

# the drawn core's schematic for LVS: frontend_core with the cells it holds
core: build/core/frontend_core.spice

build/core/frontend_core.spice: build/xschem/cg_input.spice build/xschem/gain_stage.spice spice/frontend_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# the drawn core, by its Magic script
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/frontend_core.mag

build/layout/frontend_core.mag build/layout/frontend_core.gds build/layout/frontend_core.lef &: layout/frontend_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/frontend_core.tcl < /dev/null > frontend_core.log 2>&1
	@test -s build/layout/frontend_core.mag || (echo "magic drew no frontend_core, see build/layout/frontend_core.log"; exit 1)

STIMULI := $(addprefix build/stim/,eye.inc link.inc overload.inc wake.inc burst.inc sleep.inc)

stimuli: $(STIMULI)

$(STIMULI) &: benches/stimuli.py python/dilvex/prbs.py python/dilvex/overload.py
	python3 benches/stimuli.py build/stim

clean:
	rm -rf build

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_SIMS := build/logic/trim_decoder_rtl.vvp build/logic/trim_decoder_gates.vvp

.PHONY: logic check-logic

all: logic

logic: build/logic/trim_decoder.spice

# abc writes its temporary files under TMPDIR
build/logic/trim_decoder.json build/logic/trim_decoder.v &: rtl/trim_decoder.sv scripts/synth_decoder.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/trim_decoder.synth.log -c scripts/synth_decoder.tcl

build/logic/trim_decoder.spice: build/logic/trim_decoder.json scripts/netlist_logic.py
	python3 scripts/netlist_logic.py $< trim_decoder $(HD)/spice/sky130_fd_sc_hd.spice $@

build/logic/trim_decoder_rtl.vvp: tests/logic/trim_decoder_tb.sv rtl/trim_decoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/trim_decoder_gates.vvp: tests/logic/trim_decoder_tb.sv build/logic/trim_decoder.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $^ $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

check-logic: $(LOGIC_SIMS)
	@for sim in $(LOGIC_SIMS); do echo "$$sim"; vvp -n $$sim || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_hot,ff_hot_low,ff_cold,tt_rhigh,tt_rlow,ss_rlow,ff_rhigh
CROSSING_BENCHES := oppoint ac noise cmfb startup dac range refloop overload sleep wake

.PHONY: crossings
crossings: all
	signoff sim signoff/crossings/dilvex_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings

# supply rejection and trim on 60 samples, start-up on 20, at ss and ff, of a draw that CI does not use,
# outside CI
YIELD_SEED := 7

.PHONY: yield
yield: all
	signoff sim signoff/dilvex.toml psrr trim --corner ss,ff --samples 60 --seed $(YIELD_SEED) --out build/yield
	signoff sim signoff/dilvex.toml startup --corner ss,ff --samples 20 --seed $(YIELD_SEED) --out build/yield_startup

# supply ripple by node, nominal, at the three corners, outside CI
.PHONY: supply-paths
supply-paths: all
	signoff sim signoff/dilvex.toml supply_paths --corner tt,ss,ff --out build/supply_paths

# supply rejection at ss with 20 fF more chip route on one pin than on the other, outside CI
.PHONY: route-margin
route-margin: all
	signoff sim signoff/dilvex.toml psrr --corner ss --at pad_route=2e-14 --out build/route_margin_in
	signoff sim signoff/dilvex.toml psrr --corner ss --at rep_route=2e-14 --out build/route_margin_rep

# plots for the datasheet, from the last signoff run
.PHONY: plots
plots:
	python3 doc/plots.py doc
	$(PYTHON_EXE) layout/png.py build/layout/frontend_core.gds doc/layout.png

# the decoder through the stock OpenROAD flow, afresh in build/flow, outside `make all`
.PHONY: flow
flow:
	rm -rf build/flow && mkdir -p build/flow
	cd build/flow && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk > flow.log 2>&1 \
		|| (tail -n 40 flow.log; echo "the flow failed, see build/flow/flow.log"; exit 1)

# shortest delay from enable rising to the first data bit with no bit error, outside CI;
# JOBS limits the cores, for example make wake-search JOBS=2
WAKE_DELAYS := 0.5e-9,1e-9,2e-9,4e-9,6e-9,8e-9,10e-9,12e-9,15e-9,20e-9

.PHONY: wake-search
wake-search: all
	signoff sim signoff/dilvex.toml wake --corner tt,ss,ff --at wake_delay=$(WAKE_DELAYS) $(if $(JOBS),-j $(JOBS)) --out build/wake_search
	PYTHONPATH=python python3 -m dilvex.wake_search build/wake_search/spec/values.csv
