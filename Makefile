# ---------------------------------------------------------------------------
# Makefile - extraction, characterisation, merge and checks
# ---------------------------------------------------------------------------
CELLS    ?= sky130_fd_sc_hd__a21oi_2
CORNERS  ?= tt_025C_1v80
KINDS    ?= rc plain
# CELLS_rc or CELLS_plain, where given, stand for CELLS in that kind only
cells_of = $(or $(CELLS_$(1)),$(CELLS))

# The CI sample: a21oi_2 in both kinds, dfrtp_4 from its Magic RC netlist
# with the setup and hold tables of its falling data edge (README 4.1)
CI_CELLS_rc    := sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__dfrtp_4
CI_CELLS_plain := sky130_fd_sc_hd__a21oi_2
CI_CONSTRAINT_TABLES := setup_rising/fall_constraint,hold_rising/fall_constraint
# nproc alone also follows OMP_NUM_THREADS and OMP_THREAD_LIMIT, and a fault's
# build under signoff ran with -j1 and took 7 minutes that way
JOBS     ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
FRESH    ?=
LAUNCH   ?=

ALL_CELLS   := $(shell grep -v '^\s*\(#\|$$\)' cells.list)
CMAKE_BUILD := build/cmake
CELLTIMING  := $(CMAKE_BUILD)/celltiming
SPEC        := spec/defaults.toml

.PHONY: all binary fault-binary netlists lib check paths unit signoff histograms styles sample pending sessions budget test clean
.DELETE_ON_ERROR:
# Netlists come through a chain of pattern rules; make must not delete them
.SECONDARY:

all: lib

# Build, through a compiler cache kept in the build folder. Paths under the
# checkout enter its keys relative to the checkout, so a copy of the project
# finds the objects of every file it has not changed.
export CCACHE_DIR     := $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)
CONFIGURE := -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache
# ccache keys hold the locale variables, and signoff's Python gives the
# commands it runs LC_CTYPE=C.UTF-8 where no locale is set, so every build
# compiles in one locale
COMPILE := env -u LC_ALL -u LC_CTYPE -u LC_MESSAGES LANG=C cmake --build
binary:
	cmake -S . -B $(CMAKE_BUILD) $(CONFIGURE)
	$(COMPILE) $(CMAKE_BUILD) -j$(JOBS)

# Binary of a [[fault]] copy: signoff copies the project with its build
# folder, whose CMake cache points back at this tree, so a fault configures a
# folder of its own by relative paths and builds the celltiming target alone.
# The copied compiler cache leaves only the patched files to compile.
fault-binary:
	cmake -S . -B build/fault $(CONFIGURE)
	$(COMPILE) build/fault --target celltiming -j$(JOBS)

# Extraction: one cell a run, one netlist a file, from the kit of [kit]
EXTRACT := CELLTIMING=$(CELLTIMING) extract/extract.sh
build/netlists/%.rc.spice: extract/extract_rc.tcl extract/extract.sh | binary
	$(EXTRACT) $* rc $(SPEC)

build/netlists/%.c.spice: extract/extract_rc.tcl extract/extract.sh | binary
	$(EXTRACT) $* c $(SPEC)

build/netlists/%.rc_all.spice: extract/extract_rc.tcl extract/extract.sh | binary
	$(EXTRACT) $* rc_all $(SPEC)

build/netlists/%.netlist.json: build/netlists/%.rc.spice $(SPEC) | binary
	$(CELLTIMING) netlist -c $* $(SPEC)

netlists: $(foreach cell,$(ALL_CELLS),build/netlists/$(cell).netlist.json)

# Characterisation: one unit a cell, corner and kind
define unit
build/lib/$(3)/$(2)/$(1).lib: build/netlists/$(1).netlist.json spec/cells/$(1).toml $(SPEC) corners.toml | binary
	$(LAUNCH) $(CELLTIMING) -c $(1) --corner $(2) --kind $(3) -j $(JOBS) $(FRESH) \
	  $(if $(CONSTRAINT_TABLES),--constraint-tables $(CONSTRAINT_TABLES)) $(SPEC) spec/cells/$(1).toml
endef
$(foreach kind,$(KINDS),$(foreach cell,$(call cells_of,$(kind)),$(foreach corner,$(CORNERS),\
  $(eval $(call unit,$(cell),$(corner),$(kind))))))

# Merge per corner and kind, leaving out what the present rows of
# signoff/pending mark absent from the library that their configuration writes
define merged
build/lib/$(2)/$(1).lib: $(foreach cell,$(call cells_of,$(2)),build/lib/$(2)/$(1)/$(cell).lib) signoff/pending $(wildcard signoff/*.toml) | binary
	$(CELLTIMING) merge --kind $(2) --corner $(1) --db build/db/$(2)/$(1) --pending signoff/pending -o $$@ $$(filter %.lib,$$^)
endef
$(foreach corner,$(CORNERS),$(foreach kind,$(KINDS),$(eval $(call merged,$(corner),$(kind)))))

lib: $(foreach corner,$(CORNERS),$(foreach kind,$(KINDS),build/lib/$(kind)/$(corner).lib))

# Own checks
check: lib
	sta/check_read.sh $(wildcard $(foreach kind,$(KINDS),$(foreach corner,$(CORNERS),\
	  build/lib/$(kind)/$(corner).lib build/lib/$(kind)/$(corner)/*.lib)))

# Timed paths: OpenSTA on the merged library against ngspice on the chained
# netlists, per kind and corner. PATHS names the paths run; the CI sample's
# are those of its cells, and PATHS= runs every path of the control file.
# A path through a cell with no database of the kind and corner was not
# characterised there; the report names it as not run.
PATHS_FILE := tests/cases/paths/paths.toml
PATHS      ?= a21oi_chain4 a21oi_wire dfrtp_a21oi_dfrtp dfrtp_clear_a21oi_dfrtp
paths: lib
	status=0; \
	for kind in $(KINDS); do for corner in $(CORNERS); do \
	  $(CELLTIMING) paths --kind $$kind --corner $$corner --paths $(PATHS_FILE) --pending signoff/pending \
	    --db build/db/$$kind/$$corner -j $(JOBS) $(foreach path,$(PATHS),--path $(path)) $(SPEC) || status=1; \
	done; done; exit $$status

unit: binary
	cd $(CMAKE_BUILD) && ctest --output-on-failure -j$(JOBS)

# Sign-off: each configuration run whole, then each cell's own median
# against the kit from the reference CSV of that run; any failing fails.
# A batch run names its own configurations in SIGNOFF_CONFIGS.
SIGNOFF_CONFIGS ?= signoff/ci_rc.toml signoff/ci_plain.toml
signoff: | binary
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	  $(CELLTIMING) kit-median --config $$config $(SPEC) || status=1; \
	done; exit $$status

# Error histograms of the CI sample: against the kit's tables, from the
# reference CSVs of the signoff runs just made, and at the unseen points
HISTOGRAMS := build/reports/histograms
HISTOGRAM_CORNER := tt_025C_1v80
# Kinds whose sample holds a flop: the CI sample's plain kind holds none
CONSTRAINT_KINDS ?= rc
histograms:
	$(CELLTIMING) histogram --title "Error against the kit's tables at $(HISTOGRAM_CORNER), percent" \
	  --csv rc=build/signoff/ci_rc/models/reference.$(HISTOGRAM_CORNER).csv \
	  --csv plain=build/signoff/ci_plain/models/reference.$(HISTOGRAM_CORNER).csv \
	  -o $(HISTOGRAMS)/kit_$(HISTOGRAM_CORNER).txt --png $(HISTOGRAMS)/kit_$(HISTOGRAM_CORNER).png
	$(CELLTIMING) histogram --title "Error of the written tables at unseen points at $(HISTOGRAM_CORNER), share of the bound" \
	  --unseen rc=build/db/rc/$(HISTOGRAM_CORNER) --unseen plain=build/db/plain/$(HISTOGRAM_CORNER) \
	  -o $(HISTOGRAMS)/unseen_$(HISTOGRAM_CORNER).txt --png $(HISTOGRAMS)/unseen_$(HISTOGRAM_CORNER).png
	$(CELLTIMING) histogram --title "Error of the timed paths at $(HISTOGRAM_CORNER), percent of ngspice" \
	  --paths rc=build/reports/paths/rc/$(HISTOGRAM_CORNER)/paths.csv \
	  --paths plain=build/reports/paths/plain/$(HISTOGRAM_CORNER)/paths.csv \
	  -o $(HISTOGRAMS)/paths_$(HISTOGRAM_CORNER).txt --png $(HISTOGRAMS)/paths_$(HISTOGRAM_CORNER).png
	$(CELLTIMING) histogram --title "Error of the constraint tables at their judging pairs at $(HISTOGRAM_CORNER), ps" \
	  $(foreach kind,$(CONSTRAINT_KINDS),--constraint-direct $(kind)=build/db/$(kind)/$(HISTOGRAM_CORNER)) \
	  -o $(HISTOGRAMS)/constraint_direct_$(HISTOGRAM_CORNER).txt --png $(HISTOGRAMS)/constraint_direct_$(HISTOGRAM_CORNER).png
	$(CELLTIMING) histogram --title "Error of the constraint tables against the kit's at $(HISTOGRAM_CORNER), ps" \
	  $(foreach kind,$(CONSTRAINT_KINDS),--constraint-kit $(kind)=build/db/$(kind)/$(HISTOGRAM_CORNER)) \
	  -o $(HISTOGRAMS)/constraint_kit_$(HISTOGRAM_CORNER).txt --png $(HISTOGRAMS)/constraint_kit_$(HISTOGRAM_CORNER).png

# Kit medians of the other extraction styles, for reports/summary.md (not CI)
STYLE_CELL := sky130_fd_sc_hd__a21oi_2
styles: build/netlists/$(STYLE_CELL).c.spice build/netlists/$(STYLE_CELL).rc_all.spice
	$(MAKE) lib CELLS=$(STYLE_CELL) CORNERS=tt_025C_1v80 KINDS="c rc_all"
	# RC on every net is expected to miss the 10% median: its verdict is a figure of the report, not a gate
	for style in c rc_all; do signoff run signoff/style_$$style.toml --only reference || true; done

# The committed Liberty samples: one-cell libraries at one corner, each
# headed by its generator
SAMPLE_CELLS := sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__dfrtp_4
sample: $(foreach cell,$(SAMPLE_CELLS),build/lib/rc/tt_025C_1v80/$(cell).lib)
	mkdir -p liberty
	for cell in $(SAMPLE_CELLS); do \
	  cp build/lib/rc/tt_025C_1v80/$$cell.lib liberty/$$cell.rc.tt_025C_1v80.lib || exit 1; \
	done

# The list of unmet figures; an accuracy gate on it fails
pending: | binary
	$(CELLTIMING) pending signoff/pending

# ngspice work of the run folders: sessions, transients and session-minutes
sessions: | binary
	$(CELLTIMING) sessions --run build/run

# Session-minutes of each CI unit against the ceiling that the run's own
# minutes outside ngspice leave, from the step timings of make test
CI_STEPS := build/reports/ci_steps.txt
budget: | binary
	$(CELLTIMING) budget --steps $(CI_STEPS) --run build/run \
	  $(foreach config,$(SIGNOFF_CONFIGS),--signoff build/signoff/$(basename $(notdir $(config)))) \
	  -o build/reports/ci_budget.md

# Unit tests, the CI sample afresh, own checks, timed paths, the ngspice work
# spent, the pending list, sign-off, histograms, each step stamped with its
# wall time into the log and $(CI_STEPS), and the budget of the run
STEP := tools/ci_step.sh step $(CI_STEPS)
CI_SAMPLE := CELLS_rc="$(CI_CELLS_rc)" CELLS_plain="$(CI_CELLS_plain)" CONSTRAINT_TABLES="$(CI_CONSTRAINT_TABLES)"
test:
	rm -rf build/netlists build/extract build/db build/lib build/reports build/run build/cache
	tools/ci_step.sh begin $(CI_STEPS) $(JOBS)
	$(STEP) binary     $(MAKE) binary
	$(STEP) unit       $(MAKE) unit
	$(STEP) netlists   $(MAKE) netlists
	$(STEP) lib        $(MAKE) lib FRESH=--fresh $(CI_SAMPLE)
	$(STEP) check      $(MAKE) check $(CI_SAMPLE)
	$(STEP) paths      $(MAKE) paths $(CI_SAMPLE)
	$(STEP) sessions   $(MAKE) sessions
	$(STEP) pending    $(MAKE) pending
	$(STEP) signoff    $(MAKE) signoff
	$(STEP) histograms $(MAKE) histograms
	tools/ci_step.sh end $(CI_STEPS)
	$(MAKE) budget

clean:
	rm -rf build
