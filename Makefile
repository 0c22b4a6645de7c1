# =============================================================================
# Makefile  Build, test and sign-off targets
# =============================================================================

PYTHON  := .venv/bin/python
CONFIG  := signoff/tickpulse.toml
BENCHES := gain flatness range s11 noise current stability tran startup startup_loaded

.PHONY: all venv gmid test typical corners signoff check clean

all: venv

venv: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# gm/ID table, committed beside its generator
gmid: venv
	$(PYTHON) tools/gmid.py

test: venv
	$(PYTHON) -m pytest -q tests

# main job at typical: the whole LNA from a ramped supply with its pulse train
typical: venv
	signoff sim $(CONFIG) tran --corner tt --samples 0

# every bench at typical, while designing
corners: venv
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

signoff: venv
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
