# Ilixor: build, characterise and sign off.
#   make          netlist the xschem leaves into build/
#   make sim      run the tune bench at the typical corner and print its figures
#   make test     pytest, then signoff run on every configuration in signoff/, then the pending list
#   make ring-corners   the ring alone at 0.5 and 1.1 V rail, at every locked corner (record)
#   make regstep        the regulator's 20 mV control-step response at every locked corner (record)

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := ilixor_xor ilixor_bias_ref ilixor_bias_tree ilixor_ota ilixor_buf ilixor_div2
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := tt ss_cold sf_cold ff_hot fs_hot
PYTHON   ?= python3

.PHONY: all sim test pytest signoff ring-corners regstep clean

all: $(NETLISTS)

# xschem needs a ~/.xschem folder, and many runs in one second can cut a netlist short:
# one run at a time, undo kept in memory.
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

sim: all
	signoff sim signoff/ilixor.toml tune --corner tt

# pytest is installed on first use, so that `make test` sets itself up on a fresh machine.
pytest:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole even when one fails; the pending list is printed either way.
signoff: all
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$rc

test: pytest signoff

ring-corners: all
	@for c in $(CORNERS); do signoff sim signoff/ilixor.toml ring --corner $$c; done

regstep: all
	@for c in $(CORNERS); do signoff sim signoff/ilixor.toml regstep --corner $$c --at vctrl=0.5,0.8,1.1; done

clean:
	rm -rf build
