SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

LEAVES := bb_bias bb_tia bb_stage2 bb_strongarm bb_capdac bb_fbdac bb_ccarray bb_rcladder
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem

.PHONY: all netlist rtl
all: netlist rtl layout

netlist: $(NETLISTS) build/xschem/bb_tia_schematic.spice

# the TIA's schematic under its own name, for the bench that reads its devices' operating points
build/xschem/bb_tia_schematic.spice: build/xschem/bb_tia.spice
	sed -e 's/^\.subckt bb_tia /.subckt bb_tia_schematic /I' $< > $@

# xschem runs started together can exit with no netlist unless HOME has a .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

rtl: build/rtl/bb_ctrl.spice build/rtl/bb_ctrl_cosim.spice

build/rtl/bb_ctrl.json: rtl/bb_ctrl.sv rtl/synth.tcl
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/bb_ctrl.spice: build/rtl/bb_ctrl.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(KIT)/spice/sg13g2_stdcell.spice --top bb_ctrl --rtl rtl/bb_ctrl.sv \
		--power VDDD --ground VSS --output $@

build/rtl/bb_ctrl_cosim.spice: build/rtl/bb_ctrl.spice scripts/cosim_ctrl.py
	python3 scripts/cosim_ctrl.py build/rtl/bb_ctrl.v build/rtl/bb_ctrl.spice --kit-verilog $(KIT)/verilog \
		--liberty $(KIT)/lib --output build/rtl

PYTHON_EXE ?= python3
export PYTHON_EXE
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := bb_ccarray bb_tia
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout
layout: $(LAYOUTS) doc/core_layout.png

# Magic exits 0 after a failing script, so only a fresh GDS counts
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/pcell.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; exit 1; }

doc/core_layout.png: $(LAYOUTS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(LAYOUTS) $@ --size 1200

.PHONY: test sim model-parameters model-elements channel-sim sndr-record ctrl-flow noise-compare
test: all
	python3 -m pytest -q tests
	@mkdir -p build
	set -o pipefail; signoff run signoff/baker_bridge_core.toml | tee build/signoff_core.log
	set -o pipefail; signoff run signoff/baker_bridge.toml | tee build/signoff.log
	@for log in build/signoff_core.log build/signoff.log; do \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$log: the verdict is neither PASS nor OPEN"; exit 1; }; \
	done

# The model at typ from the parameters that its bench took there, and its output spectrum.
sim: model/parameters_typ.txt
	python3 model/simulate.py model/parameters_typ.txt build/model/record_typ.txt
	python3 model/plot_spectrum.py build/model/record_typ.txt doc/model_spectrum_typ.png \
		--title 'tracking state, full-scale 5 MHz tone, 65536 clocks, typ (make sim, model)'

# The model bench at typ, whose parameters make sim reads. signoff sim exits non-zero while the
# sndr row misses, so the target checks that the parameters were printed.
MODEL_RUN := build/signoff/model_parameters/spec/model/typ_gain_code_3
model-parameters: all
	-signoff sim signoff/baker_bridge.toml model --corner typ --samples 0 --out build/signoff/model_parameters
	@grep -q '^param_' $(MODEL_RUN)/command.log || { echo "the model bench printed no parameters"; exit 1; }
	{ echo '# written by make model-parameters from the model bench at typ, not edited by hand'; \
		sed -n 's/^param_//p' $(MODEL_RUN)/command.log; } > model/parameters_typ.txt

# The model's SNDR with elements of 0.5 and 2.7 pF, each at its own trimmed code, at every corner.
# signoff sim exits non-zero while the sndr row misses, so the target checks that both were printed.
model-elements: all
	for corner in typ slow_cold fast_hot; do \
		MODEL_ELEMENTS=1 signoff sim signoff/baker_bridge.toml model --corner $$corner --samples 0 \
			--out build/signoff/model_elements_$$corner; \
		log=build/signoff/model_elements_$$corner/spec/model/$${corner}_gain_code_3/command.log; \
		test "$$(grep -cE '^sndr_cs(05|27)_db = ' $$log)" -eq 2 || \
			{ echo "the model bench printed no SNDR for the other elements at $$corner"; exit 1; }; \
		grep -E '^sndr_cs(05|27)_db = ' $$log; \
	done

# the whole channel on transistors at typ, with its tracking state drawn
channel-sim: all
	signoff sim signoff/baker_bridge.toml channel --corner typ
	python3 scripts/plot_channel.py build/signoff/baker_bridge.sim.channel/spec/channel/typ doc/channel_typ.png \
		--title 'tracking state, 0 and -12 dBFS bursts, typ (signoff sim channel)'

# Long whole-channel records at typ, too long for CI. CYCLES=2048 gives the record that the
# model's in-band noise is compared with.
CYCLES ?= 1024
# A record outlasts the channel bench's hour, so it runs on a copy of the configuration with
# twice the patience. signoff sim exits non-zero here because a record prints none of the
# burst figures that the channel rows take, so the target checks that both levels printed an SNDR.
sndr-record: all
	sed '1i patience = 2' signoff/baker_bridge.toml > build/sndr_record.toml
	CHANNEL_RECORD=$(CYCLES) signoff sim build/sndr_record.toml channel --corner typ --at cs_pf=1.6 --at gain_code=3 \
		--at level_db=0,-6 --out build/signoff/sndr_record | tee build/sndr_record.log
	@test "$$(grep -c 'sndr_db=' build/sndr_record.log)" -eq 2 || { echo "a record printed no SNDR"; exit 1; }

# the controller through the stock OpenROAD flow, outside the sign-off run
ctrl-flow: rtl
	python3 benches/ctrl_flow.py

# The in-band noise of a transistor record against the model's over the same clocks at typ, with
# the model's device noise off, as the transient has none. Both steps exit non-zero under
# signoff sim because they print none of the rows' figures, so the target checks their output.
NOISE_CYCLES ?= 2048
NOISE_RECORD := build/signoff/noise_record/spec/channel/typ_cs_pf_1.6_gain_code_3.0_level_db_0.0
noise-compare: all
	sed '1i patience = 3' signoff/baker_bridge.toml > build/noise_record.toml
	CHANNEL_RECORD=$(NOISE_CYCLES) signoff sim build/noise_record.toml channel --corner typ --at cs_pf=1.6 --at gain_code=3 \
		--at level_db=0 --out build/signoff/noise_record | tee build/noise_record.log
	@grep -q 'sndr_db=' build/noise_record.log || { echo "the record printed no SNDR"; exit 1; }
	AGREEMENT_RECORD=$(NOISE_RECORD) signoff sim signoff/baker_bridge.toml agreement --corner typ \
		--out build/signoff/noise_compare | tee build/noise_compare.log
	@grep -q 'noise_difference_db=' build/noise_compare.log || { echo "the comparison printed no noise difference"; exit 1; }
