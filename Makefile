# =============================================================================
# Makefile  Build, test and sign-off targets
# =============================================================================

PYTHON  := .venv/bin/python
CONFIG  := signoff/tickpulse.toml
BENCHES := gain flatness range s11 noise current stability tran startup startup_loaded

CROSSINGS        := crossings/tickpulse.toml
CROSSING_CORNERS := ff_hot_lowr ff_hot_highr ss_cold_highr tt_hot_low ss_hot_high
CROSSING_BENCHES := gain flatness range s11 noise stability startup startup_loaded
JOBS             ?= 4

.PHONY: all venv gmid layout extract picture test typical corners plots datasheet-table crossings power-sweep \
        touchstone tran-wave signoff \
        check clean

all: venv layout

venv: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# gm/ID table, committed beside its generator
gmid: venv
	$(PYTHON) tools/gmid.py

# drawn core from its netlist, with the kit's PCells
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.py layout/pcells.py tickpulse/netlist.py cells/lna_core.spice | .venv/.installed
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(PYTHON) layout/lna_core.py

# Own extraction of the drawn core, Magic's netlist with its fingers folded and
# the isolation wells that Magic cannot extract added
extract: build/layout/lna_core.extracted.spice

build/layout/lna_core.extracted.spice: build/layout/lna_core.gds layout/extract.py layout/extract.toml \
                                       tickpulse/netlist.py cells/lna_core.spice
	$(PYTHON) layout/extract.py

picture: doc/lna_core_layout.png

doc/lna_core_layout.png: build/layout/lna_core.gds layout/render.py
	klayout -zz -rd gds=$< -rd png=$@ -rd width=900 -r layout/render.py

test: venv
	$(PYTHON) -m pytest -q tests

# main job at typical: the whole LNA from a ramped supply with its pulse train
typical: venv
	signoff sim $(CONFIG) tran --corner tt --samples 0

# every bench at typical, while designing
corners: venv
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# Datasheet curves from their benches at every corner. A missed row still
# leaves its curves, and a failed run leaves none, so plots.py stops.
PLOT_BENCHES := flatness s11 noise gain model

plots: venv
	-for bench in $(PLOT_BENCHES); do signoff sim $(CONFIG) $$bench --samples 0; done
	$(PYTHON) tools/plots.py

# Electrical table of the last full sign-off run
datasheet-table: venv
	$(PYTHON) tools/datasheet_table.py --run "$$(git describe --always --dirty)"

# Crossings outside CI: every bench once at each crossing corner, and the
# highest code held at the slow hot corners. A missed row leaves its run, so
# the table is written whatever failed.
crossings: venv
	rm -rf build/crossings && mkdir -p build/crossings
	-( for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	       echo "$$bench $$corner"; done; done; \
	   echo "gain_code15 ss_hot"; echo "gain_code15 ss_hot_rc" ) | \
	   xargs -P $(JOBS) -L 1 sh -c 'signoff sim $(CROSSINGS) $$0 --corner $$1 --samples 0 \
	       --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1'
	$(PYTHON) tools/crossings.py

# Records outside CI: the input power sweep on transistors at tt, kept in
# doc/ beside the model's P1dB, and the Touchstone views of both ranges
RECORDS := records/tickpulse.toml

power-sweep: venv
	rm -rf build/power_sweep
	signoff sim $(RECORDS) power_sweep --corner tt --samples 0 --out build/power_sweep
	$(PYTHON) tools/power_sweep.py --run "$$(git describe --always --dirty)"

touchstone: venv
	rm -rf build/touchstone
	signoff sim $(RECORDS) touchstone --corner tt --samples 0 --out build/touchstone
	cp build/touchstone/spec/touchstone/tt/*.ts build/touchstone/
	ls build/touchstone/*.ts

# pulse-train waveform at one corner, for reading
WAVE_CORNER ?= tt

tran-wave: venv
	rm -rf build/tran_wave
	signoff sim $(RECORDS) tran_wave --corner $(WAVE_CORNER) --samples 0 --out build/tran_wave
	ls build/tran_wave/spec/tran_wave/$(WAVE_CORNER)/tran_wave.csv

# every configuration in signoff/, whole
signoff: venv extract
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
