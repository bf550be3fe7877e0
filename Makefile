# sokol-ifpass: make runs the filter at typical, make test runs every check

CONFIG := signoff/ifpass.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tran trim thd noise model ota_stab ota_op buf_stab startup

.PHONY: all typical test signoff test-tcl test-trim test-thd test-model netlists corners clean

all: typical

# every bench at tt without mismatch, then signoff's results table
# A missed row does not stop it, because make test is the judge and the table shows the miss.
typical: netlists layout
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0 --out build/typical \
	    || echo "make: some rows at tt are missed or not measured, see the table"
	@cat build/typical/spec/table.md

# the capacitor bank is typed out by its script; the committed netlist must be what it writes
netlists:
	tclsh ip/gen_capbank.tcl
	git diff --exit-code -- ip/ifp_capbank.sp

test: netlists layout signoff test-tcl

# every configuration in signoff/ runs whole, and each verdict counts
# The commit is written beside each run folder, so that the records and plots made from it can name it.
signoff:
	mkdir -p build/signoff
	status=0; for config in $(CONFIGS); do \
	    git describe --always --dirty > build/signoff/$$(basename $$config .toml).commit; \
	    signoff run $$config || status=1; \
	done; exit $$status

test-tcl:
	tclsh tests/all.tcl

test-trim:
	tclsh tests/all.tcl trim

test-thd:
	tclsh tests/all.tcl thd

test-model:
	tclsh tests/all.tcl model model_fit

# longer sweeps, outside CI; results go to runs/
corners: netlists layout
	signoff sim $(CONFIG) $(TYPICAL) --out build/corners
	mkdir -p runs
	cp build/corners/spec/table.md runs/corners.md

# the crossed corners that the lock does not hold, judged by the locked limits
# A missed row does not stop it, because the record keeps failures; a run without a table does.
# JOBS=2 limits the cores.
.PHONY: crossings
crossings: netlists layout
	python3 crossings/check_rows.py
	mkdir -p build runs
	commit="$$(git describe --always --dirty)"; \
	command="signoff sim crossings/ifpass_crossings.toml tran trim thd ota_stab ota_op lead buf_stab startup --samples 0 $(if $(JOBS),-j $(JOBS) )--out build/crossings"; \
	$$command > build/crossings.txt 2>&1; status=$$?; \
	cat build/crossings.txt; \
	test -s build/crossings/spec/table.md || { echo "make: the crossings run wrote no table"; exit 1; }; \
	{ printf '# Crossed corners\n\nMade by `make crossings` at commit %s, which ran\n\n```\n%s\n```\n\nIt exited with %s.\n\n' \
	    "$$commit" "$$command" "$$status"; \
	  cat build/crossings/spec/table.md; \
	  printf '\n## Figures a corner\n\n```\n'; grep -v '^row ' build/crossings.txt; printf '```\n'; } > runs/crossings.md

# the drawn section in build/layout; stdin is /dev/null so that Magic stops after an error in the script
.PHONY: layout layout-plot
layout:
	rm -f build/layout/ifp_section.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ifp_section.tcl < /dev/null
	test -s build/layout/ifp_section.gds

# the picture of the drawn section that doc/ commits, captioned with the commit it was drawn from
layout-plot: layout
	$(PYTHON_EXE) doc/plot_layout.py build/layout/ifp_section.gds doc/ifp_section.png

# records too long for CI, from the model with the parameters of the last signoff run
.PHONY: records datasheet
records:
	tclsh models/records.tcl build/signoff/ifpass runs

# the datasheet's plots from the last signoff run and the records
datasheet: records layout-plot
	tclsh doc/plot_datasheet.tcl build/signoff/ifpass runs doc

clean:
	rm -rf build
