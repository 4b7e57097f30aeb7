PYTHON ?= python3
VENV := .venv
HDL21_VENV := .venv-hdl21
BUILD := build
DESCRIPTION := designs/cdc.toml
KITS := sky130 sg13g2
KAWCAP := $(VENV)/bin/kawcap
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

.PHONY: demo test venvs tables size build passes model verify signoff clean

demo: passes model

test: venvs
	$(VENV)/bin/python -m pytest -q

venvs: $(VENV)/.installed $(HDL21_VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

$(HDL21_VENV)/.installed:
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install -q --disable-pip-version-check \
		hdl21==7.0.0 sky130-hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

# Device tables are cached per corner and rebuilt when a model, limit or source changes.
# JOBS counts the processors this job may run on. nproc alone follows OMP_NUM_THREADS, which CI sets to 1.
tables: venvs
	for kit in $(KITS); do $(VENV)/bin/python -m kawcap.devices --kit $$kit --out $(BUILD) --jobs $(JOBS) || exit 1; done

size: tables
	for kit in $(KITS); do $(KAWCAP) size $(DESCRIPTION) --kit $$kit --build $(BUILD) || exit 1; done

build: size
	for kit in $(KITS); do $(KAWCAP) build $(BUILD)/$$kit/sizing.json --out $(BUILD) || exit 1; done

# Where a kit's ring core is drawn, the sizing is run again on the wiring that signoff extract reads
# from it, until the wiring settles (three passes at most).
passes: build
	for kit in $(KITS); do $(KAWCAP) passes $(DESCRIPTION) --kit $$kit --build $(BUILD) || exit 1; done

model: passes
	for kit in $(KITS); do $(KAWCAP) model $(BUILD)/$$kit/sizing.json --out $(BUILD) || exit 1; done

# The extracted ring core exists on SKY130 only; signoff sim runs the ring and shifter benches on it,
# unless SIGNOFF_RUNS names the spec folder of a finished signoff run.
SIGNOFF_RUNS ?=
verify: passes
	for kit in $(KITS); do $(KAWCAP) verify --kit $$kit --build $(BUILD) --jobs $(JOBS) || exit 1; done
	$(KAWCAP) verify --kit sky130 --build $(BUILD) --extracted $(if $(SIGNOFF_RUNS),--runs $(SIGNOFF_RUNS))

signoff: passes
	signoff run signoff/vco_quantizer_sky130.toml

clean:
	rm -rf $(BUILD)
