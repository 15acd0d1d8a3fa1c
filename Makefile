export PDK := ihp-sg13g2
export TMPDIR := /tmp

CORNER ?= typ_1p20V_25C
CELLS := sg13g2_a221oi_1 sg13g2_mux2_2 sg13g2_xor2_1 sg13g2_nand3b_1 sg13g2_ebufn_2 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1
SAMPLE_CELLS := $(CELLS)
TIDEMARK := bin/tidemark
STEP := bin/step
JOBS ?= 1
CORNERS := $(shell PDK=$(PDK) $(TIDEMARK) corners)
CELL_TARGETS := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),cell/$(corner)/$(cell)))
LIB_TARGETS := $(addprefix lib/,$(CORNERS))

.PHONY: main netlist function arcs tables library grids reports test unit map paths signoff histograms plots pending bench ageing clean
AGED_TARGETS := $(addprefix aged/,$(CORNERS))
.PHONY: all signoff-full signoff-all $(CELL_TARGETS) $(LIB_TARGETS) $(AGED_TARGETS)

# MAIN JOB ON THE DEFAULT CORNER
# Fresh library, steps 4 and 5, and step 6 at each of YEARS: one fit, then
# each aged library with its held-out check and derate report.
main: library ageing
	$(TIDEMARK) fit --corner $(CORNER) $(foreach year,$(YEARS),--years $(year)) $(CELLS)
	$(foreach year,$(YEARS),$(TIDEMARK) library --corner $(CORNER) --years $(year) $(CELLS) &&) true
	$(TIDEMARK) paths --corner $(CORNER) $(CELLS)
	$(foreach year,$(YEARS),$(TIDEMARK) paths --corner $(CORNER) --years $(year) $(CELLS) &&) true

netlist:
	$(TIDEMARK) netlist --corner $(CORNER) $(CELLS)

function: netlist
	$(TIDEMARK) function --corner $(CORNER) $(CELLS)

arcs: function
	$(TIDEMARK) arcs --kit --corner $(CORNER) $(CELLS)

tables: arcs
	$(TIDEMARK) tables --corner $(CORNER) $(SAMPLE_CELLS)

library: tables
	$(TIDEMARK) library --corner $(CORNER) $(SAMPLE_CELLS)

# FULL BUILD, ONE TARGET PER CORNER AND CELL
# make's -j gives the parallelism, so each cell runs JOBS ngspice processes.
# The cell targets are listed cell by cell, so that make -j starts
# sg13g2_a221oi_1, by far the longest, at every corner first.
all: $(CELL_TARGETS) $(LIB_TARGETS) $(AGED_TARGETS) signoff-all

$(CELL_TARGETS): cell/%:
	TIDEMARK_JOBS=$(JOBS) $(TIDEMARK) netlist --corner $(*D) $(*F)
	TIDEMARK_JOBS=$(JOBS) $(TIDEMARK) function --corner $(*D) $(*F)
	TIDEMARK_JOBS=$(JOBS) $(TIDEMARK) arcs --kit --corner $(*D) $(*F)
	TIDEMARK_JOBS=$(JOBS) $(TIDEMARK) tables --corner $(*D) $(*F)

$(LIB_TARGETS): lib/%: $(addprefix cell/%/,$(CELLS))
	$(TIDEMARK) library --corner $* $(CELLS)

# Steps 4 to 6 at one corner, after its fresh library: the stress map, aged
# netlists and their Vth check at each of YEARS, one fit, and each aged
# library. The fit shares the machine as the tables do, JOBS at a time.
$(AGED_TARGETS): aged/%: lib/%
	TIDEMARK_JOBS=$(JOBS) $(TIDEMARK) stress --corner $* $(CELLS)
	TIDEMARK_JOBS=$(JOBS) $(TIDEMARK) age --corner $* $(foreach year,$(YEARS),--years $(year)) $(CELLS)
	$(foreach year,$(YEARS),TIDEMARK_JOBS=$(JOBS) $(TIDEMARK) vth --corner $* --years $(year) $(CELLS) &&) true
	TIDEMARK_JOBS=$(JOBS) $(TIDEMARK) fit --corner $* $(foreach year,$(YEARS),--years $(year)) $(CELLS)
	$(foreach year,$(YEARS),TIDEMARK_JOBS=$(JOBS) $(TIDEMARK) library --corner $* --years $(year) $(CELLS) &&) true
	$(TIDEMARK) paths --corner $* $(CELLS)
	$(foreach year,$(YEARS),$(TIDEMARK) paths --corner $* --years $(year) $(CELLS) &&) true

# The corner report is written whatever the verdicts, which it states.
signoff-full: $(LIB_TARGETS)
	@test -n "$(CORNERS)" || { echo "make: bin/tidemark corners gave no corner"; exit 1; }
	@status=0; signoff run signoff/tide-mark-full.toml || status=1; \
	$(TIDEMARK) corners --report || status=1; exit $$status

signoff-all: $(LIB_TARGETS) $(AGED_TARGETS)
	@test -n "$(CORNERS)" || { echo "make: bin/tidemark corners gave no corner"; exit 1; }
	@status=0; signoff run signoff/tide-mark-full.toml || status=1; \
	signoff run signoff/tide-mark-full-aged.toml || status=1; \
	$(TIDEMARK) corners --report || status=1; exit $$status

# STEPS 4 AND 5 ON THE DEFAULT CORNER
ageing: function
	$(TIDEMARK) stress --corner $(CORNER) $(CELLS)
	$(TIDEMARK) age --corner $(CORNER) $(foreach year,$(YEARS),--years $(year)) $(CELLS)
	$(foreach year,$(YEARS),$(TIDEMARK) vth --corner $(CORNER) --years $(year) $(CELLS) &&) true

# GRID REFINEMENT, OUTSIDE CI
grids: arcs
	$(TIDEMARK) grids --corner $(CORNER) $(SAMPLE_CELLS)

# COMMITTED STEP 1 AND 2 REPORTS
reports:
	{ echo "Step 1 at $(CORNER), made by 'make reports' at commit $$(git rev-parse --short HEAD)."; echo; \
	  $(TIDEMARK) netlist --corner $(CORNER) $(CELLS) && $(TIDEMARK) function --corner $(CORNER) $(CELLS); } \
	  > reports/step1_$(CORNER).txt
	{ echo "Step 2 arcs and the kit agreement check at $(CORNER), made by 'make reports' at commit $$(git rev-parse --short HEAD)."; echo; \
	  $(TIDEMARK) arcs --kit --corner $(CORNER) $(CELLS); } > reports/arcs_$(CORNER).txt

# EVERY TEST
# The CI sample comes from config/corners.tcl, one line per corner with its
# configuration and cells. The tests under tests/built read the build and
# run after the fits. Signoff runs even when an earlier step failed, so
# its verdict is always printed; the target fails if any step failed. The
# build folder is emptied first, so signoff never judges a library or netlist
# of an earlier run.
CI_SAMPLE = PDK=$(PDK) $(TIDEMARK) corners --ci
CI_CORNERS := $(shell $(CI_SAMPLE) | cut -d' ' -f2)
CI_CONFIGS := $(shell $(CI_SAMPLE) | cut -d' ' -f1 | uniq)
ci_cells = $(shell $(CI_SAMPLE) | awk '$$2 == "$(1)" { $$1 = ""; $$2 = ""; print }')
ci_steps = $(foreach step,netlist function arcs tables library,\
	$(STEP) $(step)-$(1) $(TIDEMARK) $(step) $(if $(filter arcs,$(step)),--kit) --corner $(1) $(2) || status=1;)

# Steps 4 and 5 at the two typical corners: the stress map, aged netlists at
# each age, and the constant-current check of every applied shift.
AGE_CORNERS := typ_1p20V_25C typ_1p20V_125C
YEARS := 1 10
ci_ageing = $(STEP) stress-$(1) $(TIDEMARK) stress --corner $(1) $(2) || status=1; \
	$(STEP) age-$(1) $(TIDEMARK) age --corner $(1) $(foreach year,$(YEARS),--years $(year)) $(2) || status=1; \
	$(foreach year,$(YEARS),$(STEP) vth-$(1)-$(year)y $(TIDEMARK) vth --corner $(1) --years $(year) $(2) || status=1;)

# Step 6 on each corner of an aged entry of the CI sample: one fit for its
# ages, then the aged library of each age with its held-out check.
CI_AGED = PDK=$(PDK) $(TIDEMARK) corners --aged
AGED_CORNERS := $(shell $(CI_AGED) | cut -d' ' -f2)
AGED_CONFIGS := $(shell $(CI_AGED) | cut -d' ' -f1 | uniq)
aged_years = $(subst $(comma), ,$(shell $(CI_AGED) | awk '$$2 == "$(1)" { print $$3 }'))
aged_cells = $(shell $(CI_AGED) | awk '$$2 == "$(1)" { $$1 = ""; $$2 = ""; $$3 = ""; print }')
comma := ,
ci_fit = $(STEP) fit-$(1) $(TIDEMARK) fit --corner $(1) $(foreach year,$(2),--years $(year)) $(3) || status=1; \
	$(foreach year,$(2),$(STEP) library-$(1)-$(year)y $(TIDEMARK) library --corner $(1) --years $(year) $(3) || status=1;)

# Step 6 for sg13g2_ebufn_2 at typ_1p20V_25C, where the corner table leaves
# it out and its tables go to the left-out libraries, with the other cells
# of designs/chain_ebufn.v and those that abc needs to map designs/small.v:
# tests/built/threestate_aged.test reads its left-out aged libraries, and
# the path step times both chains on them at each age.
THREESTATE_CORNER := typ_1p20V_25C
THREESTATE_CELLS := sg13g2_ebufn_2 sg13g2_inv_1 sg13g2_buf_8 sg13g2_nand2_1

# Whole paths on every library of the CI sample, fresh and aged, and on the
# aged libraries of THREESTATE_CORNER
ci_paths = $(foreach corner,$(CI_CORNERS),$(STEP) paths-$(corner) $(TIDEMARK) paths --corner $(corner) $(call ci_cells,$(corner)) || status=1;) \
	$(foreach corner,$(AGED_CORNERS),$(foreach year,$(call aged_years,$(corner)),\
	$(STEP) paths-$(corner)-$(year)y $(TIDEMARK) paths --corner $(corner) --years $(year) $(call aged_cells,$(corner)) || status=1;)) \
	$(foreach year,$(YEARS),$(STEP) paths-$(THREESTATE_CORNER)-$(year)y $(TIDEMARK) paths --corner $(THREESTATE_CORNER) \
	--years $(year) $(THREESTATE_CELLS) || status=1;)

test:
	rm -rf build
	@status=0; \
	test -n "$(CI_CORNERS)" || { echo "make: bin/tidemark corners --ci gave no corner"; status=1; }; \
	test -n "$(AGED_CORNERS)" || { echo "make: bin/tidemark corners --aged gave no corner"; status=1; }; \
	$(STEP) unit tclsh tests/all.tcl || status=1; \
	$(foreach corner,$(CI_CORNERS),$(call ci_steps,$(corner),$(call ci_cells,$(corner)))) \
	$(foreach corner,$(AGE_CORNERS),$(call ci_ageing,$(corner),$(call ci_cells,$(corner)))) \
	$(foreach corner,$(AGED_CORNERS),$(call ci_fit,$(corner),$(call aged_years,$(corner)),$(call aged_cells,$(corner)))) \
	$(call ci_fit,$(THREESTATE_CORNER),$(YEARS),$(THREESTATE_CELLS)) \
	$(STEP) built tclsh tests/all.tcl -testdir tests/built || status=1; \
	$(STEP) map $(TIDEMARK) map --corner $(CORNER) designs/small.v || status=1; \
	$(foreach config,$(CI_CONFIGS) $(AGED_CONFIGS),$(STEP) signoff-$(config) signoff run signoff/$(config).toml || status=1;) \
	$(ci_paths) \
	$(STEP) histograms $(TIDEMARK) histograms --corner $(CORNER) || status=1; \
	$(STEP) plots $(TIDEMARK) plots --corner $(CORNER) || status=1; \
	$(STEP) pending $(TIDEMARK) pending signoff/pending || status=1; \
	exit $$status

unit:
	tclsh tests/all.tcl

# WHOLE PATHS ON EVERY LIBRARY OF THE LAST BUILD
# A library name is its corner, with _Yy for an aged one.
paths:
	@status=0; for library in build/lib/*.lib; do \
	  name=$$(basename $$library .lib); variant=$$(echo $$name | sed -n 's/.*_\([0-9p]*y\)$$/\1/p'); \
	  corner=$${name%_$$variant}; test -n "$$variant" || { variant=fresh; corner=$$name; }; \
	  $(TIDEMARK) paths --corner $$corner --variant $$variant || status=1; \
	done; exit $$status

# Maps designs/small.v onto the library of the last library run
map:
	$(TIDEMARK) map --corner $(CORNER) designs/small.v

signoff:
	signoff run signoff/tide-mark.toml

histograms:
	$(TIDEMARK) histograms --corner $(CORNER)

# One PNG per arc class under build/plots, drawn with gnuplot
plots:
	$(TIDEMARK) plots --corner $(CORNER)

pending:
	$(TIDEMARK) pending signoff/pending

# THROUGHPUT OF THE TABLES STEP, OUTSIDE CI
# A benchmark, not a test: reports/bench.txt names the commit it ran at.
bench:
	@mkdir -p build
	bin/bench > build/bench.txt
	{ echo "Made by 'make bench' at commit $$(git rev-parse --short HEAD) on $$(nproc) cores."; echo; cat build/bench.txt; } > reports/bench.txt
	cat reports/bench.txt

clean:
	rm -rf build
