# sokol-ifpass: make runs the filter at typical, make test runs every check

CONFIG := signoff/ifpass.toml
TYPICAL := tran trim thd noise ota_stab buf_stab startup

.PHONY: all typical test signoff test-tcl test-trim test-thd netlists corners clean

all: typical

# every bench at tt without mismatch, then signoff's results table
# A missed row does not stop it, because make test is the judge and the table shows the miss.
typical: netlists
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0 --out build/typical \
	    || echo "make: some rows at tt are missed or not measured, see the table"
	@cat build/typical/spec/table.md

# the capacitor bank is typed out by its script; the committed netlist must be what it writes
netlists:
	tclsh ip/gen_capbank.tcl
	git diff --exit-code -- ip/ifp_capbank.sp

test: netlists signoff test-tcl

signoff:
	signoff run $(CONFIG)

test-tcl:
	tclsh tests/all.tcl

test-trim:
	tclsh tests/all.tcl trim

test-thd:
	tclsh tests/all.tcl thd

# longer sweeps, outside CI; results go to runs/
corners:
	signoff sim $(CONFIG) $(TYPICAL) --out build/corners
	mkdir -p runs
	cp build/corners/spec/table.md runs/corners.md

clean:
	rm -rf build
