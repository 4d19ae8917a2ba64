PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(wildcard layout/*.tcl) layout/check_gds.py tech/hv_site.lef

# the cell list is kept once, in signoff/hv.toml
CELLS := $(shell tclsh layout/cells.tcl signoff/hv.toml)
ifeq ($(strip $(CELLS)),)
$(error no cell list read from signoff/hv.toml)
endif

.PHONY: all lef template check signoff test
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(CELLS:%=build/gds/%.gds)

# GDS, .mag and LEF come from one Magic session, because the mask hints do not
# survive a saved .mag. The old views are removed first, so that a session
# that writes nothing cannot leave them standing.
$(CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/$$*/$$*.tcl $(LAYOUT) $(MAGICRC)
	@mkdir -p build/log
	@rm -f $@ build/lef/$*.lef build/mag/$*.mag
	HV_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
	    > build/log/$*.magic.log 2>&1 || { grep -A8 '^hv:' build/log/$*.magic.log; rm -f build/lef/$*.lef; exit 1; }
	@{ test -s $@ || { echo "hv: $*: Magic wrote no $@"; false; }; } && \
	    $(PYTHON_EXE) layout/check_gds.py $@ build/lef/$*.lef tech/hv_site.lef $* || { rm -f build/lef/$*.lef; exit 1; }

$(MAGICRC):
	@echo "hv: no ihp-sg13g2 technology at $@; PDK_ROOT must hold ihp-sg13g2"; exit 1

# refresh the committed LEF after a layout change
lef: all
	cp $(CELLS:%=build/lef/%.lef) lef/

template: all
	tclsh study/template/template_study.tcl

signoff: all
	signoff run signoff/hv.toml

test: all template
	tclsh tests/all.tcl

check: all template
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/hv.toml || status=1; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status
