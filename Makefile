# ------------------------------------------------------------------------------
# Makefile    Builds netlists, models and runs of windoubler
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VAMODELS := $(basename $(notdir $(wildcard va/*.va)))
OSDI     := $(VAMODELS:%=build/osdi/%.osdi)

.PHONY: all netlists osdi test lock clean
.SECONDARY:

all: netlists osdi

# ---------------------------------------------------------------- netlists
# xschem writes one flat subcircuit per leaf cell.

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) $< > /dev/null
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

# ---------------------------------------------------------------- behavioural models

osdi: $(OSDI)

build/osdi/%.osdi: va/%.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

# ---------------------------------------------------------------- block benches
# make block-NAME runs benches/blocks/NAME.sp at tt in build/blocks/NAME.

block-%: all
	@rm -rf build/blocks/$* && mkdir -p build/blocks/$*
	@cp $(KIT)/libs.tech/ngspice/.spiceinit build/blocks/$*/
	@echo 'setcs sourcepath = ( $$sourcepath $(CURDIR)/build/xschem $(CURDIR)/spice $(CURDIR)/build/osdi $(CURDIR)/benches/blocks )' >> build/blocks/$*/.spiceinit
	cd build/blocks/$* && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b $(CURDIR)/benches/blocks/$*.sp > $*.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' $*.log; exit $$status

# ---------------------------------------------------------------- tests and runs

test: all
	$(PYTHON) -m pytest -q tests

LOOP_RUN := build/signoff/lock.sim.loop/spec/loop/tt

lock: all
	signoff sim benches/lock.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN)/loop.txt 1.2 doc/img/lock_transient.png

clean:
	rm -rf build
