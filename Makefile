SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO := build/demo

.PHONY: test demo clean

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

demo:
	@mkdir -p $(DEMO)
	@printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( $$sourcepath %s )\n' \
		"$(PDK_ROOT)/sky130A/libs.tech/combined" > $(DEMO)/.spiceinit
	@cd $(DEMO) && SPICE_USERINIT_DIR=$(CURDIR)/$(DEMO) ngspice -b $(CURDIR)/demo/demo.spice > demo.log 2>&1 \
		|| { tail -20 demo.log; exit 1; }
	@grep -E '^(pixel|[0-9]) ' $(DEMO)/demo.log
	@$(PYTHON) demo/plot_cycle.py $(DEMO)/cycle.txt $(DEMO)/cycle.png
	@echo "waveforms plotted in $(DEMO)/cycle.png"

clean:
	rm -rf build
