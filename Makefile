PYTHON ?= python3
VENV := .venv
HDL21_VENV := .venv-hdl21
BUILD := build
DESCRIPTION := designs/cdc.toml
KAWCAP := $(VENV)/bin/kawcap

.PHONY: demo test venvs build signoff clean

demo: venvs
	$(KAWCAP) build $(DESCRIPTION) --kit sky130 --out $(BUILD)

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

build: demo

signoff: build
	signoff run signoff/vco_quantizer_sky130.toml

clean:
	rm -rf $(BUILD)
