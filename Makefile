# ------------------------------------------------------------------------------
# Makefile   Build, test and sign-off of haulfront
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup signoff test tcltest pending crossings clean

all: setup signoff

setup:
	scripts/setup.sh

# every configuration, whole
signoff: setup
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

clean:
	rm -rf build
