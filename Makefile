SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test deps unit signoff pending clean

sim: deps
	$(SIGNOFF) sim signoff/vco.toml tune --corner tt

test: deps unit signoff pending

deps:
	@command -v tclsh >/dev/null || (apt-get update && apt-get install -y tcl)
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }

unit:
	tclsh tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
