# Olkeep: `make` builds and grades the library, `make test` runs the tests.
# Both create the venv on first use (pyenv's Python 3.12, klayout-pex needs it).
SHELL := /bin/bash
PY312 ?= $(shell ls -d $(HOME)/.pyenv/versions/3.12*/bin/python 2>/dev/null | head -1)
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv test lab1 stubs bench-gen sweep clean
all: venv
	$(PY) -m olkeep all

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	@test -n "$(PY312)" || { echo "pyenv Python 3.12 not found"; exit 1; }
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv
	$(VENV)/bin/uv pip install -q --python $(PY) --compile-bytecode -r requirements.txt
	touch $@

test: venv
	@time $(PY) -m pytest -q -n $(JOBS) --durations=15 tests

clean:
	rm -rf build
