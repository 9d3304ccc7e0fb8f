# Lasvo build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

TCLSH := tclsh
CELLS := vgs_pair clock_gen beta_bias

# Run a target and print its wall time, also when it fails. The time line
# goes to stdout so that a log taken with a plain pipe keeps it.
timed = TIMEFORMAT='time $(1): %1R s'; { time $(MAKE) --no-print-directory $(1) 2>&3; } 3>&2 2>&1

.PHONY: all characterise fit solve netlist layout render test signoff pending rebuild check clean

all: characterise fit solve netlist layout

characterise:
	$(TCLSH) bin/lasvo characterise

fit:
	$(TCLSH) bin/lasvo fit

solve:
	$(TCLSH) bin/lasvo solve

# vgs_pair and beta_bias are generated from their templates, clock_gen is
# written by hand
netlist:
	$(TCLSH) bin/lasvo netlist vgs_pair
	$(TCLSH) bin/lasvo netlist beta_bias
	@test -s netlist/clock_gen.spice || { echo "netlist: netlist/clock_gen.spice is missing" >&2; exit 1; }

layout:
	@for cell in $(CELLS); do \
		$(TCLSH) bin/lasvo layout $$cell || exit 1; \
		test -s build/gds/$$cell.gds || { echo "layout: build/gds/$$cell.gds was not written" >&2; exit 1; }; \
	done

render:
	@for cell in $(CELLS); do $(TCLSH) bin/lasvo render $$cell || exit 1; done

test:
	$(TCLSH) tests/all.tcl

# signoff prints each group only when it ends, so name the run folder that
# it last wrote every 10 s while it works
signoff:
	@echo "signoff: running signoff run signoff/sc_vref.toml"
	@signoff run signoff/sc_vref.toml & run=$$!; \
	( while sleep 10 && kill -0 $$run 2>/dev/null; do \
		latest=$$(ls -td build/signoff/sc_vref/*/ build/signoff/sc_vref/spec/*/*/ 2>/dev/null | head -1); \
		echo "signoff: still running after $$SECONDS s, last wrote $${latest#build/signoff/sc_vref/}"; \
	done ) & ticker=$$!; \
	status=0; wait $$run || status=$$?; \
	kill $$ticker 2>/dev/null || true; wait $$ticker 2>/dev/null || true; \
	exit $$status

pending:
	@test -f signoff/pending || { echo "pending: signoff/pending is missing" >&2; exit 1; }
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Remove generated output first so that nothing stale survives
rebuild:
	rm -rf build/char build/fit build/gds build/netlist
	$(MAKE) --no-print-directory all

check:
	@echo "check: step 1 of 4, test (3 to follow)"
	@$(call timed,test)
	@echo "check: step 2 of 4, rebuild (2 to follow)"
	@$(call timed,rebuild)
	@echo "check: step 3 of 4, signoff (1 to follow)"
	@$(call timed,signoff)
	@echo "check: step 4 of 4, pending"
	@$(call timed,pending)

clean:
	rm -rf build
