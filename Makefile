ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif

KIT := $(PDK_ROOT)/ihp-sg13g2
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export OMP_NUM_THREADS := 1

# the kit's PCell library writes each code file that it preprocesses to one fixed name in the
# temporary folder and deletes it once loaded, so two KLayout runs at once can lose it; each run
# therefore gets a temporary folder of its own
KLAYOUT = mkdir -p $(CURDIR)/build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) klayout -zz

VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEM_RUN := xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc
XSCHEM := $(XSCHEM_RUN) --tcl 'set undo_type memory; set top_subckt 1; set lvs_netlist 1'
XSCHEM_SIM := $(XSCHEM_RUN) --tcl 'set undo_type memory; set top_subckt 1; set lvs_netlist 0'

DRAWN := bg_npn8 bg_res bg_q3 bg_pmirror
CELLS := $(DRAWN) bg_ota1 bg_ota2 bg_start bandgap_sf
VARIANTS := sf
LIBRARY := $(wildcard sg13prims/*.py)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/sim/%.spice) \
	$(VARIANTS:%=build/netlist/sim/bandgap_%_loop.spice) $(VARIANTS:%=build/netlist/sim/bandgap_%_coreloop.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
# cells that the benches simulate from the project's own extraction (signoff/bandgap.toml names them)
PEX := build/pex/bg_res.spice
SCHEMATICS := $(wildcard blocks/bandgap/xschem/*.sch blocks/bandgap/xschem/*.sym)
BENCH_SOURCES := $(wildcard blocks/bandgap/benches/*.sp blocks/bandgap/benches/*.inc blocks/bandgap/benches/*.part \
	blocks/bandgap/benches/*.py)
BENCHES := $(VARIANTS:%=build/benches/%/.rendered)

ANALYSIS := $(wildcard blocks/bandgap/analysis/*.py)

.PHONY: all analysis values options netlists layouts pex check benches signoff signoff-lib spread example test venv schematics \
	characterise clean

all: analysis signoff signoff-lib spread

# the committed values file must be what the analysis writes, so a stale copy fails the build
analysis: build/analysis/report.txt

build/analysis/report.txt: $(ANALYSIS) blocks/bandgap/analysis/values.toml signoff/bandgap.limits.toml
	@mkdir -p $(@D)
	python3 blocks/bandgap/analysis/run.py --out $(@D) || { rm -f $@; exit 1; }
	@cmp -s $(@D)/values.toml blocks/bandgap/analysis/values.toml || { rm -f $@; \
		diff $(@D)/values.toml blocks/bandgap/analysis/values.toml; \
		echo "analysis: blocks/bandgap/analysis/values.toml is stale; make values rewrites it"; exit 1; }

values:
	@mkdir -p build/analysis
	python3 blocks/bandgap/analysis/run.py --out build/analysis --values blocks/bandgap/analysis/values.toml

# the spread options of the analysis, each solved again; a study, so not part of all
options:
	python3 blocks/bandgap/analysis/options.py --out build/analysis/options --jobs 4

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

pex: $(PEX)

# signoff's Magic extraction of the cell (its own extracted key emptied, so that signoff extracts the
# layout), then sg13prims/parasitics.py grounds its coupling capacitors under 1 fF
build/pex/%.spice: build/gds/%.gds build/netlist/%.spice sg13prims/parasitics.py
	@mkdir -p $(@D)/magic
	signoff extract signoff/bandgap.toml $* -D $*_extracted= --to $(@D)/magic -j 1
	python3 -m sg13prims.parasitics $(@D)/magic/$*.spice $@ --ground VSS

# a cell's netlist holds the cells under it, so any schematic change remakes every netlist
build/netlist/%.spice: blocks/bandgap/xschem/%.sch $(SCHEMATICS)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd blocks/bandgap/xschem && $(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# the simulation form, for the project's own tests
build/netlist/sim/%.spice: blocks/bandgap/xschem/%.sch $(SCHEMATICS)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd blocks/bandgap/xschem && $(XSCHEM_SIM) -o $(CURDIR)/$(@D) -N $(@F) $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@# xschem comments out the top's .subckt and .ends in this form
	sed -i 's/^\*\*\(\.subckt\|\.ends\)/\1/' $@

benches: $(BENCHES)

build/benches/%/.rendered: $(BENCH_SOURCES) blocks/bandgap/analysis/values.toml build/netlist/bandgap_%.spice \
		build/netlist/sim/bandgap_%_loop.spice build/netlist/sim/bandgap_%_coreloop.spice
	python3 blocks/bandgap/benches/render.py $* $(@D)
	@touch $@

build/gds/%.gds: blocks/bandgap/layout/%.py blocks/bandgap/layout/%_pattern.py $(LIBRARY)
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd output=$@

# the layout check of every drawn cell against the intent file beside its generator
check: $(LAYOUTS) build/example/npn_ratio4.gds build/example/pmos_pair.gds | $(VENV)/installed
	$(PYTHON) -m sg13prims.check $(foreach cell,$(DRAWN),build/gds/$(cell).gds blocks/bandgap/layout/$(cell)_intent.toml) \
		$(foreach cell,npn_ratio4 pmos_pair nmos_mirror,build/example/$(cell).gds examples/$(cell)_intent.toml)

# the library's worked examples, drawn and netlisted into build/example
example: build/example/npn_ratio4.gds build/example/pmos_pair.gds

build/example/npn_ratio4.gds: examples/npn_ratio4.py $(LIBRARY)
	$(KLAYOUT) -r $< -rd output=$(@D)

# pmos_pair and nmos_mirror
build/example/pmos_pair.gds: examples/mos_pairs.py $(LIBRARY)
	$(KLAYOUT) -r $< -rd output=$(@D)

# bg_npn8, bg_q3, bg_res and bg_pmirror are typed out from the layouts' unit patterns, the other cells from the analysis's values
schematics:
	python3 blocks/bandgap/xschem/bg_npn8_sch.py
	python3 blocks/bandgap/xschem/cells_sch.py

signoff: netlists layouts pex benches
	signoff run signoff/bandgap.toml

# the full form of every bench at every corner, outside CI; its table is committed as the characterisation report
characterise: netlists layouts pex benches
	signoff run signoff/bandgap.toml -D form=full --only spec --out build/characterise
	python3 blocks/bandgap/benches/characterise.py build/characterise blocks/bandgap/characterisation

# the library's worked examples, signed off on their own configuration
signoff-lib: example
	signoff run signoff/sg13prims.toml

# the recorded mismatch draws against the spread budget of the analysis; draws.py run and draws.py groups
# record them outside CI, and a recording of another netlist fails
spread: build/netlist/bandgap_sf.spice
	python3 blocks/bandgap/benches/draws.py check

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	@touch $@

# one pytest worker on each core; nproc answers with OMP_NUM_THREADS where that is set, and this file
# sets it to 1 for ngspice
test: venv netlists layouts pex benches example
	$(PYTHON) -m pytest -q -n $$(env -u OMP_NUM_THREADS nproc) --dist worksteal

clean:
	rm -rf build
