# Ilixor: build, characterise and sign off.
#   make          netlist the xschem leaves and draw the core into build/
#   make layout   draw the core (build/layout/ilixor_core.gds) from layout/ilixor_core.tcl
#   make png      the layout picture doc/ilixor_core.png (committed) from that GDS
#   make sim      run the tune bench at the typical corner and print its figures
#   make test     pytest, the model's Icarus testbench, then signoff run on every configuration in
#                 signoff/, then the pending list
#   make ring-corners   the ring alone at 0.5 and 1.1 V rail, at every locked corner (record)
#   make regstep        the regulator's 20 mV control-step response at every locked corner (record)
#   make crossings      each block's shortest bench at the crossings of benches/crossings.toml (record)
#   make kvco-record    the model swept in 1 mV steps at every locked corner: doc/kvco-record.md (record)
#   make plots          the datasheet's plots (doc/ilixor_*.png) from a run folder (PLOTS_FROM)
#   make porting        the published ring's sizes on the kit beside the ilixor ring, rail 0.5-1.8 V at tt (record)
#   make psrr           |rail / vdd| at 1-99 MHz supply tones, 0.8 V control, extracted core (record)
#   make errcharge      each passive path's charge on the rail after a 100 mV supply edge, schematic core (record)
#   make railnoise      the regulator's noise on the rail and its phase-noise term, extracted core (record)

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := ilixor_en ilixor_xor ilixor_bias_ref ilixor_bias_tree ilixor_ota ilixor_buf ilixor_div2
NETLISTS := $(LEAVES:%=build/%.spice) build/ilixor_core.spice
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := tt ss_cold sf_cold ff_hot fs_hot
PYTHON   ?= python3
PYTHON_EXE ?= python3
comma := ,
space := $(subst ,, )

.PHONY: all layout png sim test pytest model-test signoff ring-corners regstep crossings porting plots kvco-record psrr errcharge railnoise clean

all: $(NETLISTS) build/layout/ilixor_core.gds

layout: build/layout/ilixor_core.gds

# Magic reads any .mag of a generated cell's name from its working folder, so it runs in an
# empty one.
build/layout/ilixor_core.gds: layout/ilixor_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ilixor_core.tcl > magic.log 2>&1
	@test -s $@ || { echo "no GDS from layout/ilixor_core.tcl (build/layout/magic.log)"; exit 1; }

# xschem needs a ~/.xschem folder, and many runs in one second can cut a netlist short:
# one run at a time, undo kept in memory.
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# The core's schematic for LVS and --schematic runs: its children, then the core itself.
build/ilixor_core.spice: build/ilixor_ota.spice build/ilixor_xor.spice spice/ilixor_ring.spice spice/ilixor_core.spice
	cat $^ > $@

png: build/layout/ilixor_core.gds
	$(PYTHON_EXE) layout/png.py $< doc/ilixor_core.png

sim: all
	signoff sim signoff/ilixor.toml tune --corner tt

# pytest is installed on first use, so that `make test` sets itself up on a fresh machine.
pytest:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole even when one fails; the pending list is printed either way.
# signoff/ilixor.toml is the long run: it starts first, in the background, and the smaller
# configurations run beside it, one after the other; its log is printed when all have ended.
MAIN_CONFIG := signoff/ilixor.toml
signoff: all
	@rc=0; mkdir -p build; rm -f build/signoff-main.rc; \
	( signoff run $(MAIN_CONFIG) > build/signoff-main.log 2>&1; echo $$? > build/signoff-main.rc ) & \
	for c in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	wait; echo "== signoff run $(MAIN_CONFIG)"; cat build/signoff-main.log; \
	test "$$(cat build/signoff-main.rc 2>/dev/null)" = 0 || rc=1; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$rc

# The real-number model's own testbench; $fatal makes vvp exit non-zero on a failed check.
model-test:
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/ilixor_vco_tb.vvp model/ilixor_vco.sv model/ilixor_vco_tb.sv
	vvp -n build/model/ilixor_vco_tb.vvp

test: pytest model-test signoff

ring-corners: all
	@for c in $(CORNERS); do signoff sim signoff/ilixor.toml ring --corner $$c; done

regstep: all
	@for c in $(CORNERS); do signoff sim signoff/ilixor.toml regstep --corner $$c --at vctrl=0.5,0.8,1.1; done

CROSSINGS := ss_hot,sf_hot,ff_lv_hot,fs_lv_hot,ff_cold,fs_cold,ss_cold_rlow,sf_cold_rlow,ff_hot_rhigh,fs_hot_rhigh,tt_lv,tt_hv
# The ring alone has its rail from a source and never reads vdd, so it runs a corner at a time,
# and the two typical supplies are one run for it.
RING_CROSSINGS := ss_hot sf_hot ff_lv_hot fs_lv_hot ff_cold fs_cold ss_cold_rlow sf_cold_rlow ff_hot_rhigh fs_hot_rhigh tt_lv
crossings: all
	for c in $(RING_CROSSINGS); do signoff sim benches/crossings.toml ring --corner $$c --out build/crossings/ring_$$c || exit 1; done
	signoff sim benches/crossings.toml regpm --corner $(CROSSINGS) --at vctrl=0.5,1.1 -j 4 --out build/crossings/regpm
	signoff sim benches/crossings.toml powerup --corner $(CROSSINGS) --at vctrl=0.5,1.1 --at tramp=1e-7 -j 4 --out build/crossings/powerup
	signoff sim benches/crossings.toml divided --corner $(CROSSINGS) --at vctrl=0.5,1.1 -j 4 --out build/crossings/divided
	signoff sim benches/crossings.toml push --corner $(CROSSINGS) -j 4 --out build/crossings/push
	signoff sim benches/crossings.toml enable --corner $(CROSSINGS) --at vctrl=0.5,1.1 -j 4 --out build/crossings/enable

# The model bench at the five corners, then the model alone in 1 mV steps with each corner's
# parameters; doc/kvco-record.md and its plot are written by model/kvco_record.py.
KVCO_RUN := build/kvco-record
kvco-record: all
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	rm -rf $(KVCO_RUN)
	signoff sim signoff/ilixor.toml model --corner $(subst $(space),$(comma),$(CORNERS)) -j 5 --out $(KVCO_RUN)
	$(PYTHON) model/kvco_record.py $(KVCO_RUN) doc

# The datasheet's plots (doc/ilixor_*.png, committed) from the whole run's folder, or from one or
# more `signoff sim` folders: make plots PLOTS_FROM="build/signoff/ilixor.sim.tune". The
# supply-rejection plot comes from a psrr folder: PLOTS_FROM=build/psrr PLOTS_ARGS="--only psrr"
PLOTS_FROM ?= build/signoff/ilixor
PLOTS_ARGS ?=
plots:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(PLOTS_FROM) $(PLOTS_ARGS)

# doc/porting.md holds this run's figures, typed in by hand.
porting: all
	signoff sim signoff/ilixor.toml porting --corner tt

# Supply rejection records (doc/supply-rejection.md) at the five corners, or at SUPPLY_CORNERS
# (make psrr SUPPLY_CORNERS=tt), three runs at a time. errcharge reads the pass device's
# parameters by their schematic names, so it runs on the schematic core.
SUPPLY_CORNERS ?= $(CORNERS)
SR_CORNERS = $(subst $(space),$(comma),$(SUPPLY_CORNERS))
psrr: all
	signoff sim signoff/ilixor.toml psrr --corner $(SR_CORNERS) -j 3 --out build/psrr

errcharge: all
	signoff sim signoff/ilixor.toml errcharge --corner $(SR_CORNERS) --schematic -j 3 --out build/errcharge

railnoise: all
	signoff sim signoff/ilixor.toml railnoise --corner $(SR_CORNERS) -j 3 --out build/railnoise

clean:
	rm -rf build
