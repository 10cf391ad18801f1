CELLS := rovfbb_cs rovfbb_cg rovfbb_mirror rovfbb_ladder rovfbb_sense rovfbb_cs2 rovfbb_cg2 rovfbb_mirror2
DRAWN := rovfbb_cs rovfbb_cg rovfbb_mirror rovfbb_ladder
NETLISTS := $(CELLS:%=build/netlists/%.spice) build/netlists/rovfbb_core.spice
LAYOUTS := $(DRAWN:%=build/layout/%.mag) build/layout/rovfbb_core.mag
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/rovfbb.toml
DIFF_CONFIG := signoff/rovfbb_diff.toml
TT_SPARAM := build/signoff/rovfbb.sim.sparam/spec/sparam/tt
DIFF_TT_SPARAM := build/signoff/rovfbb_diff.sim.sparam/spec/sparam/tt

.PHONY: packages netlists layout antenna cuts wells cut-table pins layout-png sim diff-sim model test signoff trim-target coupling kick results plots touchstone doc-tables two-tone error-budget clean

netlists: $(NETLISTS)

packages:
	python3 -m pip install --quiet --disable-pip-version-check numpy scikit-rf pytest matplotlib

# The ladder and sensor schematics are typed out by their generators.
xschem/rovfbb_ladder.sch: xschem/gen_ladder.py
	python3 xschem/gen_ladder.py

xschem/rovfbb_sense.sch: xschem/gen_sense.py
	python3 xschem/gen_sense.py

build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlists
	$(XSCHEM) -o build/netlists -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || (echo "no subcircuit $* in $@"; rm -f $@; exit 1)

# The core's LVS schematic is its own level above the drawn leaves' netlists.
build/netlists/rovfbb_core.spice: lna/rovfbb_core.sp $(DRAWN:%=build/netlists/%.spice)
	cat $^ > $@

# Each script writes its cell, the kit's generated subcells and a GDS into build/layout.
layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/$< </dev/null >$*.log 2>&1 || (tail -20 $*.log; exit 1)
	@test -s $@ || (echo "$< wrote no $@"; tail -20 build/layout/$*.log; exit 1)

# The core places the drawn leaves, and writes its LEF beside its GDS.
build/layout/rovfbb_core.mag: $(DRAWN:%=build/layout/%.mag)

# signoff leaves antennas out, so Magic's own check runs on the core.
antenna: layout
	python3 tools/antenna_check.py rovfbb_core

# signoff has no current density check, so the core's DC paths are checked against
# the kit's limits. The datasheet's table is written by cut-table.
cuts: layout
	$(PYTHON_EXE) tools/cut_check.py build/layout/rovfbb_core.gds layout/rovfbb_core_em.toml

cut-table: layout
	$(PYTHON_EXE) tools/cut_check.py build/layout/rovfbb_core.gds layout/rovfbb_core_em.toml \
		--table doc/generated/current_density.rst

# A leaf's well and substrate ties reach no device, so a flat LVS sees them on neither
# side. Their nets in Magic's hierarchical extraction are held to the core's schematic.
wells: packages netlists layout
	python3 tools/well_check.py rovfbb_core build/netlists/rovfbb_core.spice

# The datasheet's pin table is generated from the core's LEF.
pins: layout
	python3 tools/pin_table.py

# The pictures in doc/ are generated from the GDS.
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py $(DRAWN) rovfbb_core

sim: packages netlists layout
	signoff sim $(CONFIG) sparam --corner tt
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) power --corner tt
	signoff sim $(CONFIG) model --corner tt

model: packages netlists layout
	signoff sim $(CONFIG) model --corner tt

# The differential variant at tt on its schematic leaves.
diff-sim: packages netlists
	signoff sim $(DIFF_CONFIG) sparam --corner tt
	signoff sim $(DIFF_CONFIG) noise --corner tt
	signoff sim $(DIFF_CONFIG) power --corner tt
	signoff sim $(DIFF_CONFIG) loop --corner tt

# A stale target fails s21_typ_check and s21_dev_tt, so the sweeps' verdicts are ignored here.
trim-target: packages netlists layout
	-signoff sim $(CONFIG) sparam --corner tt
	python3 -m rovfbb.trim_target $(TT_SPARAM)
	-signoff sim $(DIFF_CONFIG) sparam --corner tt
	python3 -m rovfbb.trim_target --diff $(DIFF_TT_SPARAM)

# The differential variant's spirals with their halves coupled by 0 to 0.7, and a
# kick on VDD at ff_cold with the balun's tap floating.
coupling: packages netlists
	signoff sim $(DIFF_CONFIG) coupling --corner tt

kick: packages netlists
	signoff sim $(DIFF_CONFIG) kick --corner ff_cold

test: packages netlists
	python3 -m pytest tests/cases -q

signoff: netlists layout
	signoff run $(CONFIG)

# Two-tone transients on the extracted layout beside the model. One corner at a
# time, so the bench's own two ngspice runs are all that load the machine.
two-tone: packages netlists layout
	signoff sim -j 1 benches/two_tone.toml two_tone --corner tt,ss_hot,ff_cold --out build/signoff/two_tone
	signoff sim -j 1 $(CONFIG) model --corner tt,ss_hot,ff_cold --out build/signoff/two_tone_model
	python3 -m rovfbb.two_tone --compare build/signoff/two_tone/spec/two_tone build/signoff/two_tone_model/spec/model \
		--corners tt,ss_hot,ff_cold --table doc/generated/two_tone.rst

# Three model sets over the nine corners, about two minutes at two cores.
error-budget: packages netlists layout
	python3 tools/error_budget.py run
	python3 tools/error_budget.py table

# The figures below read the folders of the last full `signoff run`.
plots: packages
	python3 tools/plots.py

touchstone: packages
	python3 tools/touchstone.py

doc-tables: packages
	python3 tools/doc_tables.py

clean:
	rm -rf build

results:
	python3 tools/results_table.py
