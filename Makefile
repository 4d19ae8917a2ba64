PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
TECH_LEF := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
NGSPICE_KIT := $(KIT)/libs.tech/ngspice
MODELS := $(NGSPICE_KIT)/.spiceinit $(NGSPICE_KIT)/models/cornerMOShv.lib \
    $(wildcard $(NGSPICE_KIT)/models/sg13g2_moshv_*.lib $(NGSPICE_KIT)/models/sg13g2_svaricaphv_*.lib \
        $(NGSPICE_KIT)/osdi/*.osdi)
LAYOUT := $(wildcard layout/*.tcl) layout/check_gds.py tech/hv_site.lef

# cell list of signoff/hv.toml
CELLS := $(shell tclsh layout/cells.tcl signoff/hv.toml)
ifeq ($(strip $(CELLS)),)
$(error no cell list read from signoff/hv.toml)
endif

# raw study cells of signoff/adders.toml, which lists hv_tap beside them
RAW_CELLS := $(filter-out $(CELLS),$(shell tclsh layout/cells.tcl signoff/adders.toml))
ifeq ($(strip $(RAW_CELLS)),)
$(error no raw cell read from signoff/adders.toml)
endif

LIBS := build/lib/hv_tt_3p30V_25C.lib build/lib/hv_ss_3p00V_125C.lib
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHAR := $(wildcard char/*.tcl) layout/cells.tcl
BLOCK_DB := build/block/hv_block.odb build/block/hv_block.def build/block/flow_report.txt

# corner of a Liberty, from its own file name
lib_corner = $(word 2,$(subst _, ,$(notdir $(1))))

.PHONY: all lef template check signoff test extract lib verilog views committed-views block study char-reference search
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(CELLS:%=build/gds/%.gds) $(RAW_CELLS:%=build/gds/%.gds)

# GDS, .mag and LEF come from one Magic session, because the mask hints do not
# survive a saved .mag. The old views are removed first, so that a session
# that writes nothing cannot leave them standing.
$(CELLS:%=build/gds/%.gds) $(RAW_CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/$$*/$$*.tcl $(LAYOUT) $(MAGICRC)
	@mkdir -p build/log
	@rm -f $@ build/lef/$*.lef build/mag/$*.mag
	HV_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
	    > build/log/$*.magic.log 2>&1 || { grep -A8 '^hv:' build/log/$*.magic.log; rm -f build/lef/$*.lef; exit 1; }
	@{ test -s $@ || { echo "hv: $*: Magic wrote no $@"; false; }; } && \
	    $(PYTHON_EXE) layout/check_gds.py $@ build/lef/$*.lef tech/hv_site.lef $* || { rm -f build/lef/$*.lef; exit 1; }

# The kit's files are never made; make -B runs these recipes on files that exist.
$(MAGICRC):
	@test -f $@ || { echo "hv: no ihp-sg13g2 technology at $@; PDK_ROOT must hold ihp-sg13g2"; exit 1; }

$(TECH_LEF) $(NGSPICE_KIT)/.spiceinit $(NGSPICE_KIT)/models/cornerMOShv.lib:
	@test -f $@ || { echo "hv: no $@; PDK_ROOT must hold ihp-sg13g2"; exit 1; }

# CHARACTERISATION
# The characteriser reads only signoff's own extraction, which the arcs check
# simulates again.
$(EXTRACTED) &: $(CELLS:%=build/gds/%.gds) signoff/hv.toml
	@mkdir -p build/extracted
	@rm -f $(EXTRACTED)
	signoff extract signoff/hv.toml --out build/extracted/log > build/extracted/log.txt 2>&1 || { tail -20 build/extracted/log.txt; exit 1; }
	@for cell in $(CELLS); do \
	    grep -q "^\.subckt $$cell " build/extracted/$$cell.spice 2>/dev/null || { echo "hv: signoff extract wrote no subcircuit $$cell"; exit 1; }; \
	done

$(LIBS): $(EXTRACTED) $(CHAR) $(MODELS)
	@rm -f $@
	tclsh char/char.tcl $(call lib_corner,$@) --lib $@
	@tclsh char/check_lib.tcl $(call lib_corner,$@) $@ || { rm -f $@; exit 1; }

# 1 ps REFERENCE
# Outside CI: every table of the library at a 1 ps step, compared entry by
# entry with the Liberty of the per-point step. A failed comparison is left
# as its .part file.
REFERENCE := build/char_reference
REFERENCE_TEXTS := $(LIBS:build/lib/%.lib=$(REFERENCE)/%.txt)

$(REFERENCE_TEXTS): $(REFERENCE)/%.txt: build/lib/%.lib $(EXTRACTED) $(CHAR) $(MODELS)
	@mkdir -p $(REFERENCE)
	@rm -f $@ $@.part $(REFERENCE)/$*.lib
	tclsh char/char.tcl $(call lib_corner,$@) --step 1 --lib $(REFERENCE)/$*.lib --out $(REFERENCE)/$(call lib_corner,$@)
	@tclsh char/check_lib.tcl $(call lib_corner,$@) $(REFERENCE)/$*.lib || { rm -f $(REFERENCE)/$*.lib; exit 1; }
	@status=0; tclsh char/compare.tcl $< $(REFERENCE)/$*.lib > $@.part || status=1; cat $@.part; \
	    test $$status -eq 0 && grep -q '^# ' $@.part && mv $@.part $@

char-reference: $(REFERENCE_TEXTS)

$(VERILOG) &: build/lib/hv_tt_3p30V_25C.lib $(CHAR) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	@rm -f $(VERILOG)
	tclsh char/verilog.tcl build/lib/hv_tt_3p30V_25C.lib build/verilog
	@for cell in $(CELLS); do \
	    grep -q "^module $$cell\b" build/verilog/$$cell.v 2>/dev/null || { echo "hv: no module $$cell in build/verilog/$$cell.v"; exit 1; }; \
	done

# BLOCK
$(BLOCK_DB) &: block/hv_block.v block/flow.tcl $(CELLS:%=lef/%.lef) tech/hv_site.lef $(TECH_LEF) lib/hv_tt_3p30V_25C.lib signoff/hv.toml layout/cells.tcl
	@mkdir -p build/block
	@rm -f $(BLOCK_DB) build/block/route_drc.rpt build/block/flow_time.txt
	/usr/bin/time -f "%e %U %S" -o build/block/flow_time.txt openroad -no_init -exit block/flow.tcl > build/block/flow.log 2>&1 \
	    || { grep -E '^hv:|ERROR|Error' build/block/flow.log | tail -5; rm -f $(BLOCK_DB); exit 1; }
	@{ grep -q '^DESIGN hv_block ;' build/block/hv_block.def && grep -q '^END DESIGN' build/block/hv_block.def; } 2>/dev/null \
	    || { echo "hv: block: build/block/hv_block.def is not a whole DEF of hv_block"; rm -f $(BLOCK_DB); exit 1; }
	@{ test -s build/block/hv_block.odb && grep -q '^router_violations 0$$' build/block/flow_report.txt; } 2>/dev/null \
	    || { echo "hv: block: no database, or no clean route in build/block/flow_report.txt"; rm -f $(BLOCK_DB); exit 1; }

build/block/hv_block.gds: build/block/hv_block.def block/merge.py $(CELLS:%=build/gds/%.gds) $(TECH_LEF)
	$(PYTHON_EXE) block/merge.py $< $@ --map $(KIT)/libs.tech/klayout/tech/sg13g2.map \
	    --lef $(TECH_LEF) tech/hv_site.lef $(CELLS:%=lef/%.lef) --gds $(CELLS:%=build/gds/%.gds)

build/block/hv_block.png: build/block/hv_block.gds block/picture.py
	$(PYTHON_EXE) block/picture.py $< $@ $(KIT)/libs.tech/klayout/tech/sg13g2.lyp

block: build/block/hv_block.gds build/block/hv_block.png

# STUDY
# Every study deck is a [[bench]] of signoff, so that CI runs it once, in
# signoff run, and make check writes the report from that run's folders.
# make study runs each cell and corner through signoff sim, one folder each
# so that runs side by side never share one, and writes the same report from
# those. signoff run --only spec is never used here, because it would run
# every sample and empty build/signoff/hv, the folder of the last whole run.
STUDY_RUNS := $(if $(wildcard study/study.tcl),$(shell tclsh study/study.tcl --runs))
STUDY_SOURCES := $(wildcard study/*.tcl) tests/cases/study/sequence.txt $(CHAR) $(wildcard signoff/*.toml)
# the files that study/run.tcl sources (study::bench_sources)
BENCH_SOURCES := $(addprefix study/,run.tcl bench.tcl measure.tcl mismatch.tcl) $(addprefix char/,measure.tcl library.tcl deck.tcl pool.tcl)
STUDY_SIMS := $(STUDY_RUNS:%=build/study/sim/%.log)
RAW_STUDY_RUNS := $(if $(wildcard study/study.tcl),$(shell tclsh study/study.tcl --raw-runs))
RAW_STUDY_SIMS := $(RAW_STUDY_RUNS:%=build/study/sim/%.log)

# cell and corner of a run's name, as hv_aoi21_1_tt
run_corner = $(lastword $(subst _, ,$(1)))
run_cell = $(patsubst %_$(call run_corner,$(1)),%,$(1))

# report of the run folder $(1); the old report goes first
study_report = { rm -f build/study/report.txt; mkdir -p build/study; \
    tclsh study/report.tcl $(1) --raw $(2) --out build/study/report.txt \
    && grep -q '^generated by study/report.tcl from ' build/study/report.txt && grep -q '^MISSES$$' build/study/report.txt \
    && grep -q '^MONTE CARLO$$' build/study/report.txt && grep -q '^RAW CELLS$$' build/study/report.txt \
    || { echo "hv: study: no whole report from $(1)"; rm -f build/study/report.txt; false; }; }

$(STUDY_SIMS): build/study/sim/%.log: $(EXTRACTED) $(STUDY_SOURCES) $(MODELS) $(CELLS:%=build/gds/%.gds) \
        $(CELLS:%=lef/%.lef) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
	@rm -rf build/study/sim/$* $@ $@.part build/study/report.txt
	@mkdir -p build/study/sim
	signoff sim signoff/hv.toml study_$(call run_cell,$*) --corner $(call run_corner,$*) --out build/study/sim/$* > $@.part 2>&1 \
	    || { tail -20 $@.part; rm -f $@.part; exit 1; }
	@test -s build/study/sim/$*/spec/study_$(call run_cell,$*)/$(call run_corner,$*)/study.csv \
	    || { echo "hv: study: signoff sim wrote no study.csv for $*"; rm -f $@.part; exit 1; }
	@mv $@.part $@

# the raw cells' runs, through signoff/adders.toml
$(RAW_STUDY_SIMS): build/study/sim/%.log: $(EXTRACTED) $(STUDY_SOURCES) $(MODELS) $(RAW_CELLS:%=build/gds/%.gds) \
        $(RAW_CELLS:%=lef/%.lef) $(foreach cell,$(RAW_CELLS),cells/$(cell)/$(cell).spice)
	@rm -rf build/study/sim/$* $@ $@.part build/study/report.txt
	@mkdir -p build/study/sim
	signoff sim signoff/adders.toml study_$(call run_cell,$*) --corner $(call run_corner,$*) --out build/study/sim/$* > $@.part 2>&1 \
	    || { tail -20 $@.part; rm -f $@.part; exit 1; }
	@test -s build/study/sim/$*/spec/study_$(call run_cell,$*)/$(call run_corner,$*)/study.csv \
	    || { echo "hv: study: signoff sim wrote no study.csv for $*"; rm -f $@.part; exit 1; }
	@mv $@.part $@

study: $(STUDY_SIMS) $(RAW_STUDY_SIMS)
	@test -n "$(STUDY_RUNS)" && test -n "$(RAW_STUDY_RUNS)" || { echo "hv: study: no runs read from study/study.tcl"; exit 1; }
	@$(call study_report,build/study/sim,build/study/sim)

# SEARCHES
# Outside CI: the multiplexer adder's network search and its ordered search
# for the restored core, with real devices at tt, ss and ff. Their printouts
# under study/search/ are committed; CI runs only their tests. A printout is
# written under another name first, so that a failed search leaves the
# committed one in place.
SEARCH_JOBS ?= 5

.PHONY: search
search: $(EXTRACTED) $(MODELS)
	tclsh study/search/network.tcl --jobs $(SEARCH_JOBS) --out build/search/mux_network.txt
	@grep -q '^# generated by study/search/network.tcl ' build/search/mux_network.txt && grep -q '^pick: ' build/search/mux_network.txt \
	    || { echo "hv: search: build/search/mux_network.txt is no whole printout"; exit 1; }
	tclsh study/search/core.tcl --jobs $(SEARCH_JOBS) --out build/search/mux_core.txt
	@grep -q '^# generated by study/search/core.tcl ' build/search/mux_core.txt && grep -q '^PICK$$' build/search/mux_core.txt \
	    || { echo "hv: search: build/search/mux_core.txt is no whole printout"; exit 1; }
	cp build/search/mux_network.txt build/search/mux_core.txt study/search/

# MONTE CARLO STEP AND PERIOD
# Outside CI: study/mc/choose.tcl runs the nominal study at ss and the Monte
# Carlo candidates at tt through signoff sim, and writes
# study/mc/choice_CELL.txt, which is committed. A stamp written before each
# run shows that the choice file is this run's, because a failed run leaves
# the committed one in place.
MC_CHOOSE_CELLS := hv_fa_mirror_1 hv_aoi21_1
MC_CHOOSE_JOBS ?= 3

.PHONY: mc-choose
mc-choose: $(EXTRACTED) $(MODELS)
	@mkdir -p build/mc_choose
	@for cell in $(MC_CHOOSE_CELLS); do \
	    touch build/mc_choose/$$cell.start; \
	    tclsh study/mc/choose.tcl $$cell --jobs $(MC_CHOOSE_JOBS) || exit 1; \
	    choice=study/mc/choice_$$cell.txt; \
	    { test $$choice -nt build/mc_choose/$$cell.start && grep -q '^# generated by study/mc/choose.tcl ' $$choice \
	        && grep -q '^pick [0-9]*p$$' $$choice && grep -q '^period [0-9.]* ns, ' $$choice; } \
	        || { echo "hv: mc-choose: $$choice is not a whole choice of this run"; exit 1; }; \
	done

# MONTE CARLO, FULL
# Outside CI: 500 samples of each cell on the 56 transitions at each corner
# of signoff/mc_full.toml, one part a cell and corner. Each part runs in a
# folder of its own, so that parts can run side by side (make -j) or on
# other machines (make mc-full-list), and writes its summary under study/mc/,
# which is committed. Parts always run when named.
MC_FULL_CELLS := hv_fa_mirror_1 hv_aoi21_1
MC_FULL_CORNERS := tt ss ff sf fs
MC_FULL_SAMPLES := 500
MC_FULL_PARTS := $(foreach cell,$(MC_FULL_CELLS),$(foreach corner,$(MC_FULL_CORNERS),$(cell)_$(corner)))
MACHINE = $(shell nproc) cores, $(shell sed -n 's/^model name[[:space:]]*: *//p' /proc/cpuinfo | head -1)
RUN = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- || echo ' with changes')

.PHONY: mc-full mc-full-list $(MC_FULL_PARTS:%=mc-full-%)

# the samples of a part, with the commit and machine that ran them
$(MC_FULL_PARTS:%=build/mc_full/%.done): build/mc_full/%.done: $(EXTRACTED) $(BENCH_SOURCES) tests/cases/study/sequence.txt \
        $(wildcard signoff/*.toml) $(MODELS) $(CELLS:%=build/gds/%.gds)
	@rm -rf build/mc_full/$* $@ build/mc_full/$*.log build/mc_full/$*.time build/mc_full/$*.run
	@mkdir -p build/mc_full
	@echo "$(RUN)" > build/mc_full/$*.run.part && echo "$(MACHINE)" >> build/mc_full/$*.run.part
	/usr/bin/time -f "%e %U %S" -o build/mc_full/$*.time signoff sim signoff/mc_full.toml mcfull_$(call run_cell,$*) \
	    --corner $(call run_corner,$*) --samples $(MC_FULL_SAMPLES) --out build/mc_full/$* > build/mc_full/$*.log 2>&1 \
	    || { tail -20 build/mc_full/$*.log; exit 1; }
	@test $$(ls -d build/mc_full/$*/spec/mcfull_$(call run_cell,$*)/$(call run_corner,$*)_sample_* | wc -l) -eq $(MC_FULL_SAMPLES) \
	    || { echo "hv: mc-full: build/mc_full/$* lacks some of its $(MC_FULL_SAMPLES) sample folders"; exit 1; }
	@mv build/mc_full/$*.run.part build/mc_full/$*.run && touch $@

# the summary of a part, committed; the old one goes first
$(MC_FULL_PARTS:%=mc-full-%): mc-full-%: build/mc_full/%.done
	@rm -f study/mc/full_$*.txt
	tclsh study/mc/summary.tcl build/mc_full/$* mcfull_$(call run_cell,$*) $(call run_cell,$*) $(call run_corner,$*) \
	    --run "$$(sed -n 1p build/mc_full/$*.run)" --machine "$$(sed -n 2p build/mc_full/$*.run)" \
	    --time build/mc_full/$*.time --out study/mc/full_$*.txt
	@grep -q '^samples' study/mc/full_$*.txt || { echo "hv: mc-full: no whole summary study/mc/full_$*.txt"; rm -f study/mc/full_$*.txt; exit 1; }

mc-full: $(MC_FULL_PARTS:%=mc-full-%)

mc-full-list:
	@$(foreach part,$(MC_FULL_PARTS),echo "make mc-full-$(part)";)

extract: $(EXTRACTED)
lib: $(LIBS)
verilog: $(VERILOG)
views: all lib verilog

# committed LEF
lef: all
	cp $(CELLS:%=build/lef/%.lef) $(RAW_CELLS:%=build/lef/%.lef) lef/

# committed Liberty and Verilog
committed-views: lib verilog
	@mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

template: all
	tclsh study/template/template_study.tcl

signoff: views block
	signoff run signoff/hv.toml
	signoff run signoff/adders.toml

test: views template block
	tclsh tests/all.tcl

check: views template block
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/hv.toml || status=1; \
	signoff run signoff/adders.toml || status=1; \
	{ $(call study_report,build/signoff/hv,build/signoff/adders) && sed -n '/^RAW CELLS$$/,$$p' build/study/report.txt; } || status=1; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status
