SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
TCLSH ?= tclsh
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_CORNERS := ss_cold ff_hot_lowsupply ss_cold_highsupply ff_passives_high ss_passives_low
CROSSING_BENCHES := gain loop cmloop startup
FRAME_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DEMO := build/demo
PLOTS := build/plots
SIM := $(SIGNOFF) sim --samples 0

.PHONY: test demo crossings frame plots draw layout clean

test: layout
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(TCLSH) tests/test_measure.tcl
	$(TCLSH) tests/test_model.tcl
	$(TCLSH) tests/test_model_measure.tcl
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=$$?; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

demo:
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || \
		{ echo "make demo: PDK_ROOT=$(PDK_ROOT) has no sky130A/libs.tech/combined; set PDK_ROOT to the SKY130 kit's folder" >&2; exit 1; }
	@mkdir -p $(DEMO)
	@printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( $$sourcepath %s )\n' \
		"$(PDK_ROOT)/sky130A/libs.tech/combined" > $(DEMO)/.spiceinit
	@cd $(DEMO) && SPICE_USERINIT_DIR=$(CURDIR)/$(DEMO) ngspice -b $(CURDIR)/demo/demo.spice > demo.log 2>&1 \
		|| { tail -20 demo.log; exit 1; }
	@grep -E '^(pixel|[0-9]) ' $(DEMO)/demo.log
	@$(PYTHON) demo/plot_cycle.py $(DEMO)/cycle.txt $(DEMO)/cycle.png
	@echo "waveforms plotted in $(DEMO)/cycle.png"

# Shortest bench of each block at the range crossings, outside CI. A missed row is printed, not fatal.
crossings:
	@mkdir -p build
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		$(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 | grep -E '^row' || echo "row $$bench: no result at $$corner"; \
	done; done | tee build/crossings.log

# Full-frame linearity record on the model at each corner's parameters, outside CI.
frame: layout
	@mkdir -p build/frame
	@$(SIGNOFF) sim signoff/wrac.toml model --out build/frame/model --samples 0 -j 5 > build/frame/model.log 2>&1 \
		|| { tail -20 build/frame/model.log; exit 1; }
	@$(TCLSH) model/frame.tcl build/frame/model build/frame $(FRAME_CORNERS) | tee build/frame/frame.md

# Datasheet plots from named runs, outside CI
plots: layout
	@mkdir -p $(PLOTS)
	$(SIM) signoff/wrac.toml settle --corner ss_hot --out $(PLOTS)/settle_ss_hot -j 1
	$(SIM) signoff/wrac.toml loop --corner tt --out $(PLOTS)/loop_tt -j 1
	$(SIM) doc/plots/plots.toml noise_density --corner tt --at temp=85 --out $(PLOTS)/noise_tt_85 -j 1
	$(SIM) signoff/wrac.toml cmsweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out $(PLOTS)/cmsweep -j 2
	$(PYTHON) doc/plots/datasheet_plots.py settle $(PLOTS)/settle_ss_hot ss_hot doc/settle_ss_hot.png
	$(PYTHON) doc/plots/datasheet_plots.py loop $(PLOTS)/loop_tt tt doc/loop_tt.png
	$(PYTHON) doc/plots/datasheet_plots.py noise $(PLOTS)/noise_tt_85 tt_temp_85.0 doc/noise_density_hot.png
	$(PYTHON) doc/plots/datasheet_plots.py cmsweep $(PLOTS)/cmsweep doc/output_cm_sweep.png

# Every drawn block, with its generated subcells, into build/layout
draw:
	@mkdir -p build/layout
	@for script in layout/*.tcl; do \
		cell=$$(basename $$script .tcl); rm -f build/layout/$$cell.mag; \
		(cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
			../../$$script < /dev/null > $$cell.log 2>&1); \
		test -s build/layout/$$cell.mag || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done

# The channel simulates Magic's extraction with each device's parallel fingers merged, which
# runs four times faster than one device a finger and keeps every extracted capacitor.
layout: draw
	@mkdir -p build/merged
	@for script in layout/*.tcl; do \
		cell=$$(basename $$script .tcl); \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell > build/layout/$$cell.extract.log 2>&1 \
			|| { cat build/layout/$$cell.extract.log; exit 1; }; \
		$(PYTHON) layout/merge_parallel.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

clean:
	rm -rf build
