# ------------------------------------------------------------------------------
# Makefile   Build, test and sign-off of haulfront
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup layout density model signoff test tcltest pending crossings padsweep twotone stress pictures datasheet clean

all: setup signoff

setup:
	scripts/setup.sh

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
BLOCKS  := $(basename $(notdir $(wildcard layout/*.tcl)))
MACRO   := hf_lna
LEAVES  := $(filter-out $(MACRO),$(BLOCKS))

layout: $(BLOCKS:%=build/gds/%.gds) build/lef/$(MACRO).lef

# Magic keeps running after an error in a script, so the GDS is removed first
# and its absence, or an error line in the log, fails the rule.
build/gds/%.gds: layout/%.tcl $(wildcard layout/include/*.tcl)
	@mkdir -p build/gds build/layout
	@rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || true
	@if [ ! -s $@ ] || grep -q '^layout error' build/layout/$*.log; then \
	    grep -i 'error' build/layout/$*.log >&2; \
	    echo "layout: $* failed, see build/layout/$*.log" >&2; exit 1; \
	fi

# The macro reads the blocks' GDS and writes its LEF in the same run. A
# failed run leaves neither file behind.
build/gds/$(MACRO).gds: layout/$(MACRO).tcl $(LEAVES:%=build/gds/%.gds) $(wildcard layout/include/*.tcl)
	@mkdir -p build/gds build/lef build/layout
	@rm -f $@ build/lef/$(MACRO).lef
	$(MAGIC) $< </dev/null >build/layout/$(MACRO).log 2>&1 || true
	@if [ ! -s $@ ] || [ ! -s build/lef/$(MACRO).lef ] || grep -q '^layout error' build/layout/$(MACRO).log; then \
	    grep -i 'error' build/layout/$(MACRO).log >&2; \
	    rm -f $@ build/lef/$(MACRO).lef; \
	    echo "layout: $(MACRO) failed, see build/layout/$(MACRO).log" >&2; exit 1; \
	fi

build/lef/$(MACRO).lef: build/gds/$(MACRO).gds
	@if [ ! -s $@ ]; then \
	    rm -f $<; echo "layout: no $@, run make layout again" >&2; exit 1; \
	fi

# Current density of every supply path that the layout logs print, the
# macro's straps and vias included, cuts counted from the GDS, against the
# kit's average limits
PYTHON := $(or $(PYTHON_EXE),python3)

density: layout
	@status=0; for block in $(BLOCKS); do \
	    echo "$$block:"; $(PYTHON) scripts/density.py $$block 2>&1 || status=1; \
	done > build/density.txt; cat build/density.txt; exit $$status

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

model: build/hf_lna.osdi

build/hf_lna.osdi: model/hf_lna.va
	@mkdir -p build
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# every configuration, whole
signoff: setup layout density model
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

tcltest: setup
	tclsh tests/all.tcl

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: tcltest pending signoff

# outside CI, results in build/crossings.txt
crossings: setup
	scripts/crossings.sh

# outside CI, S11 and NF against a pad capacitance, results in build/padsweep.txt
padsweep: setup layout
	scripts/padsweep.sh

# outside CI, linearity at every corner, results in build/twotone.txt
twotone: setup layout
	scripts/twotone.sh

# outside CI, operating point with the drawn diffusion lengths
stress: setup layout
	tclsh scripts/stress.tcl > build/stress.txt && cat build/stress.txt

# layout pictures for the documents, committed with their generator
pictures: layout
	$(PYTHON) scripts/layout_png.py

# datasheet plots from the last sign-off run, committed with their generator
datasheet: setup
	tclsh scripts/datasheet.tcl $(DATASHEET_FLAGS)

clean:
	rm -rf build
