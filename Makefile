PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := hv_inv_1 hv_tiehi hv_tielo hv_tap hv_fill_1 hv_fill_2
LAYOUT := $(wildcard layout/*.tcl)

.PHONY: all lef template check signoff test
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(CELLS:%=build/gds/%.gds)

# GDS, .mag and LEF come from one Magic session, because the mask hints do not
# survive a saved .mag
build/gds/%.gds: cells/$$*/$$*.tcl $(LAYOUT)
	@mkdir -p build/log
	HV_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
	    > build/log/$*.magic.log 2>&1 || { grep -A8 '^hv:' build/log/$*.magic.log; exit 1; }
	@test -s build/lef/$*.lef

# refresh the committed LEF after a layout change
lef: all
	cp $(CELLS:%=build/lef/%.lef) lef/

template: all
	tclsh tech/template_study.tcl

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
