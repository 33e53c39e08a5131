# betweenrails-sizer: `make` runs the main job (every block built from
# source and signed off), `make test` the tests and the same sign-off.
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
export OMP_NUM_THREADS := 1
export LC_ALL := C.UTF-8
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BLOCKS := pair drv rr_opamp
# The sign-off runs of make and make test
RUNS := $(BLOCKS)
# Blocks with a layout
LAID := pair drv rr_opamp

.PHONY: all tools test unit charz bench-charz schematics layouts signoff $(RUNS:%=signoff-%) \
        check-prediction pair-size pair-sweep pair-reference drv-size drv-reference rr_opamp-size rr_opamp-tail rr_opamp-gmvar-plot rr_opamp-guardcheck rr_opamp-parasitics rr_opamp-rows mc500 rr_opamp-picture rr_opamp-mismatch rr_opamp-sensitivity crossings pending clean

all: tools
	@tclsh bin/run main $(RUNS)

# The tools both commands use; one line names any that is missing.
tools:
	@sh bin/check-tools

# Tables of nfet_01v8 and pfet_01v8 at five corners and three temperatures
# (build/charz, never committed); a job is remade when charz.tcl, spice.tcl
# or the kit's sky130.lib.spice is newer than its stamp, or when a table it
# wrote is missing or has another size. The model files that the library
# includes are not watched.
charz:
	tclsh bin/brs charz

# Figures of the characteriser and the table reader, to doc/benchmarks.md.
bench-charz: charz
	tclsh doc/runs/bench_charz.tcl

# Generated views, always remade from their sources.
schematics:
	@for b in $(BLOCKS); do tclsh bin/brs schematic blocks/$$b || exit 1; done

layouts: $(LAID:%=build/gds/%.gds)

build/gds/%.gds: FORCE
	@mkdir -p build/gds build/magic/$*
	$(MAGIC) blocks/$*/layout.tcl </dev/null > build/magic/$*/layout.log 2>&1 \
	  || { tail -20 build/magic/$*/layout.log; exit 1; }
	@test -s $@ || { echo "no $@ written; see build/magic/$*/layout.log"; exit 1; }
FORCE:

# The sign-off command is the project's; only SIGNOFF PASS is signed off.
signoff: $(RUNS:%=signoff-%)
signoff-pair signoff-drv signoff-rr_opamp: signoff-%: charz schematics build/gds/%.gds
	signoff run signoff/$*.toml

# Every device of every block against its op, at its sizing condition and
# through the tables at its simulated voltages. It reads build/charz but
# does not depend on it, so a copy of the project never remakes the tables.
check-prediction:
	tclsh bin/brs predict $(BLOCKS:%=blocks/%)

# Block pair: the engine sizes it (rewrites sizes.tcl and both views), the
# Wf sweep is the second simulation of its choice, and the datasheet holds
# the seed's reference points, the corner sweeps and the sign-off figures
# beside the schematic's.
pair-size: charz
	tclsh blocks/pair/size.tcl
	tclsh bin/brs schematic blocks/pair
pair-sweep:
	tclsh blocks/pair/choose_w.tcl
pair-reference: signoff-pair
	signoff sim signoff/pair.toml steer --corner tt --schematic --samples 0
	tclsh blocks/pair/reference.tcl

# Block drv: the engine sizes both halves from the tables and refines each
# on its simulated current; the datasheet holds the seed's three examples
# re-measured beside the tool's sizes and the sign-off figures.
drv-size: charz
	tclsh blocks/drv/size.tcl
	tclsh bin/brs schematic blocks/drv
drv-reference: signoff-drv
	signoff sim signoff/drv.toml drive --corner tt --schematic --samples 0
	signoff sim signoff/drv.toml gatearea --corner tt --schematic
	tclsh blocks/drv/reference.tcl

# Block rr_opamp: the engine sizes every device from its intent in
# size.tcl and the currents in currents.tcl (rewrites sizes.tcl and the
# schematic).
rr_opamp-size: charz
	tclsh blocks/rr_opamp/size.tcl
	tclsh bin/brs schematic blocks/rr_opamp

JOBS ?= $(shell getconf _NPROCESSORS_ONLN)

# rr_opamp's input pairs, each in its guard ring, on the built layout
rr_opamp-guardcheck: build/gds/rr_opamp.gds
	tclsh layout/guardcheck.tcl rr_opamp build/gds/rr_opamp.gds

# rr_opamp's rows on the schematic alone beside the last sign-off's
# extracted run, into the design note's table and blocks/rr_opamp/datasheet.md
# (outside CI; run make signoff-rr_opamp first).
# signoff fails a schematic run for its want of a layout, so the run passes
# here if it wrote its values.
rr_opamp-rows: charz schematics
	signoff run signoff/rr_opamp.toml -D layout=schematic --only spec \
	  || test -s build/signoff/rr_opamp-schematic/spec/values.csv
	tclsh doc/runs/rr_opamp_rows.tcl

# The offset row's 500-sample Monte Carlo on the extracted netlist at its
# worst point and at tt, 27 C, VCM 0.1 V (outside CI, about 3 minutes on 8
# cores). signoff sim exits 1 where the row misses, so each run passes only
# if it wrote its figure.
mc500: charz schematics build/gds/rr_opamp.gds
	signoff sim signoff/rr_opamp.toml offset --corner ss --samples 500 --at vcm=0.1 --at temp=-40 -j $(JOBS) --out build/runs/mc500_ss \
	  || grep -q '^offset_sigma,' build/runs/mc500_ss/spec/values.csv
	signoff sim signoff/rr_opamp.toml offset --corner tt --samples 500 --at vcm=0.1 --at temp=27 -j $(JOBS) --out build/runs/mc500_tt \
	  || grep -q '^offset_sigma,' build/runs/mc500_tt/spec/values.csv

# The nets of rr_opamp's extraction with the most capacitance and wire
# resistance, from the netlist its last sign-off left
rr_opamp-parasitics:
	tclsh bin/brs parasitics build/signoff/rr_opamp/netlists/rr_opamp.spice --top 8

# The picture of rr_opamp's layout in its design note, with its bands named
rr_opamp-picture: build/gds/rr_opamp.gds
	$$PYTHON_EXE layout/picture.py build/gds/rr_opamp.gds blocks/rr_opamp/layout.png

# rr_opamp's tail ratio in its window, from loop runs over the ratio (about
# 7 minutes on 8 cores), printed beside the ratio that currents.tcl sets.
rr_opamp-tail: charz
	tclsh blocks/rr_opamp/tail.tcl --jobs=$(JOBS)

# The gmvar bench at all 15 points, then its ugf over the common mode beside
# the macromodel's, to blocks/rr_opamp/gmvar.png.
rr_opamp-gmvar-plot: charz schematics
	signoff sim signoff/rr_opamp.toml gmvar --corner tt,ss,ff,sf,fs --schematic --samples 0 -j $(JOBS)
	tclsh blocks/rr_opamp/gmvar_plot.tcl

# rr_opamp's offset budget: the sigma of each matched group from the kit's
# mismatch models, referred to the input (SAMPLES=400 for the long form),
# and the sensitivity run that checks it against signoff's offset_sigma.
SAMPLES ?= 40
rr_opamp-mismatch: charz
	tclsh blocks/rr_opamp/mismatch.tcl --samples $(SAMPLES)
rr_opamp-sensitivity: charz
	tclsh blocks/rr_opamp/sensitivity.tcl --sigma mismatch

# Once, outside CI: each block's shortest benches through the variant
# B-crossings of its sign-off configuration (signoff/corners.crossings.toml);
# writes blocks/B/crossings.md, which the datasheets include.
crossings: schematics layouts
	tclsh doc/runs/crossings.tcl $(BLOCKS)

pending:
	@echo "signoff/pending (open items, each still run and printed):"
	@cat signoff/pending

unit: charz layouts
	tclsh tests/all.tcl

# Unit tests first (they compare committed generated files with fresh ones),
# then the sign-off of every block, the prediction check and the pending
# list. Each step runs whatever the one before gave, and the last line is
# the count, pass or fail.
test:
	@sh bin/check-tools || { echo "tests: 0 passed, 1 failed"; exit 1; }
	@tclsh bin/run test $(RUNS)

clean:
	rm -rf build
