# catchstart-lc-vco build
PDK_ROOT ?= /opt/pdk
# the project's one kit, whatever PDK the shell holds
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# Python with the packages that requirements.txt pins, in a virtual environment that make
# sets up under build/ (CI names one outside the tree with VENV, since signoff copies the
# tree for every fault); the benches' reducers run as python3 from PATH, so PATH leads there
VENV ?= build/venv
PYTHON ?= $(abspath $(VENV))/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYENV := $(VENV)/ready

LEAVES := vco_bias cross_pair_n cross_pair_p tail_mirror varactor_pair varactor_pair_vdd \
          bank_unit cml_buffer cml_latch
CORE_LEAVES := cross_pair_n cross_pair_p tail_mirror varactor_pair varactor_pair_vdd bank_unit
CELLS := vco_bias vco_core cml_buffer cml_latch

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists cells coil coil-check test whole clean layout extract rules picture crossings settle \
        model-check model-sweep venv em

all: netlists cells layout extract

venv: $(PYENV)

$(PYENV): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# one self-contained netlist per signoff cell
cells: $(CELLS:%=build/cells/%.spice)

build/cells/vco_core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/vco_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

build/cells/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	cp $< $@

coil: spice/coil.spice

spice/coil.spice: model/coil.py | $(PYENV)
	$(PYTHON) model/coil.py --spice $@

clean:
	rm -rf build

# the committed coil model equals what its generator writes now
coil-check: | $(PYENV)
	@mkdir -p build
	$(PYTHON) model/coil.py --spice build/coil.spice
	cmp build/coil.spice spice/coil.spice

# the tests, spread over every core by pytest-xdist
test: all
	$(PYTHON) -m pytest -q -n auto tests

# the whole chain at typical: tank frequency and divide ratio
whole: all
	signoff sim signoff/vco.toml whole --corner tt

# drawn core: Magic writes the GDS, the project's script measures LU.b and wide-line spacing
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON)

layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.tcl layout/extblock.py | $(PYENV)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# signoff's own extraction, its parallel fingers merged so that a transient runs at
# about the schematic's speed
extract: build/extracted/vco_core_merged.spice

build/extracted/vco_core_merged.spice: build/layout/vco_core.gds build/cells/vco_core.spice layout/merge.py | $(PYENV)
	signoff extract layout/extract.toml vco_core
	$(PYTHON) layout/merge.py build/extracted/vco_core.spice $@

rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py build/layout/vco_core.gds --cell vco_core

# the datasheet's picture of the drawn core
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/vco_core.gds doc/img/vco_core_layout.png

# outside CI: each block's shortest bench at the crossings, and frequency settling per corner
crossings: all
	$(PYTHON) runs/record.py crossings

settle: all
	$(PYTHON) runs/record.py settle

# outside CI: the datasheet's electromigration table, each wire's width or cuts from the GDS
# and its currents from the em bench at the fast corners (the core with ammeters, two
# ngspice runs side by side)
EM_CORNERS := ff_cold ff_1v32_hot

em: all
	$(PYTHON) layout/em.py probe build/extracted/vco_core_merged.spice spice/vco.spice build/em/vco_em.spice
	rm -rf $(EM_CORNERS:%=build/em/%)
	pids=; for corner in $(EM_CORNERS); do \
	  signoff sim runs/em.toml em --corner $$corner --out build/em/$$corner > build/em/$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; fail=0; for pid in $$pids; do wait $$pid || fail=1; done; \
	tail -n 3 $(EM_CORNERS:%=build/em/%.log); exit $$fail
	$(KLAYOUT_PYTHON) layout/em.py table build/layout/vco_core.gds build/em/vco_em.spice \
	  $(foreach c,$(EM_CORNERS),$(foreach p,b000_v0.2 b111_v1.0,build/em/$(c)/spec/em/$(c)/em_$(p).raw)) \
	  --datasheet doc/datasheet.md

# the real-number model: its self-checking tests (known-answer points, damaged parameter
# sets), and the tuning family over supply and temperature from sets that block runs made
model-check: | $(PYENV)
	$(PYTHON) -m pytest -q tests/test_model.py

model-sweep: all
	$(PYTHON) runs/model_sweep.py

# datasheet curves, outside CI
PLOT_PYTHON ?= $(PYTHON)
.PHONY: curves plots

# every curve's runs, at most four ngspice processes of one thread, then doc/curves.md
curves: all
	$(PYTHON) runs/datasheet.py run
	$(PYTHON) runs/datasheet.py report

# doc/img/*.png from the runs that curves recorded
plots:
	$(PLOT_PYTHON) runs/plots.py
