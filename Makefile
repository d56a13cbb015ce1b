# Olkeep: `make` builds and grades the library, `make test` runs the tests.
# Both create the venv on first use (pyenv's Python 3.12, klayout-pex needs it).
SHELL := /bin/bash
LABS := lab1 lab2 lab3 lab4 lab5 lab6
PY312 ?= $(shell ls -d $(HOME)/.pyenv/versions/3.12*/bin/python 2>/dev/null | head -1)
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all grade bench-grade venv test $(LABS) stubs bench-gen sweep bench-sim lab1-report clean unmet release
.PHONY: shared access pictures
.PHONY: views lef liberty liberty-check bench-char
.PHONY: block
all: venv
	$(VENV)/bin/olkeep all -j $(JOBS)
	$(PY) -m olkeep.views liberty -j 3 --check

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt Makefile
	@test -n "$(PY312)" || { echo "pyenv Python 3.12 not found"; exit 1; }
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv
	$(VENV)/bin/uv pip install -q --python $(PY) --compile-bytecode -r requirements.txt
	@# the console entry `olkeep` (grade, all): this checkout on the venv's path, a 3-line script
	$(PY) -c "import site; open(site.getsitepackages()[0] + '/olkeep.pth', 'w').write('$(CURDIR)\n')"
	@# the guard: cell builds run in spawned processes, which import the main script again
	printf '#!%s\nimport sys\nfrom olkeep.__main__ import main\nif __name__ == "__main__":\n    sys.exit(main())\n' "$(CURDIR)/$(PY)" > $(VENV)/bin/olkeep
	chmod +x $(VENV)/bin/olkeep
	touch $@

test: venv
	@time $(PY) -m pytest -q -n $(JOBS) --dist loadfile --durations=20 tests


$(LABS): venv
	$(PY) -m olkeep.build $@ -j $(JOBS)
	$(PY) -m olkeep.check $@

stubs: venv
	for l in lab1 lab2 lab3 lab4 lab5 lab6; do $(PY) -m olkeep.stub $$l || exit 1; done

bench-gen: venv
	$(PY) -m olkeep.place --report
	rm -rf build/cells && $(PY) -m olkeep.build lab1 -j 1

bench-sim: venv
	$(PY) -c "from olkeep.build import build_lab; build_lab('lab1')"
	@time $(PY) -m olkeep.bench.extracted --corner mos_tt --temp 27 -j $(JOBS)

sweep: venv
	$(PY) -c "from olkeep.build import build_lab; build_lab('lab1')"
	$(PY) -m olkeep.bench.extracted --report sweep -j $(JOBS)

lab1-report: venv
	$(PY) -c "from olkeep.build import build_lab; build_lab('lab1')"
	$(PY) -m olkeep.bench.extracted --report lab1 -j $(JOBS)

clean:
	rm -rf build

# grade one submission: make grade LAB=lab1 SUB=path/to/cell.gds|script.py [OUT=dir]
LAB ?= lab1
OUT ?= build/grade
grade: venv
	$(VENV)/bin/olkeep grade $(LAB) $(SUB) --out $(OUT)

# time to grade one lab1 submission on one core (target < 3 min)
bench-grade: venv
	@$(PY) -c "from olkeep.grade import _references; from olkeep.lab import load_lab; _references(load_lab('lab1'), {'olk_dom_and2_k'}, 1)"
	@rm -rf build/bench_grade; t=$$(date +%s); \
	taskset -c 0 $(PY) -m olkeep grade lab1 build/cells/olk_dom_and2_k.gds --out build/bench_grade -j 1 >/dev/null; \
	echo "grade one lab1 submission, one core: $$(( $$(date +%s) - t )) s (target < 180 s)"

# block-router access of every reference cell, kit cells alongside (reports/access.md);
# one picture per lab of its cells beside their kit neighbours (reports/pictures/<lab>.png)
access: venv
	$(PY) -m olkeep.access --report
pictures: venv
	$(PY) -m olkeep.pictures $(LABS)

# the one list of unmet figures: print it; check it both ways against what is measured
unmet: venv
	$(PY) -m olkeep.unmet --check

# tag a release: make release VERSION=0.1.0 (refused while UNMET.md holds a row)
release: venv
	@test -n "$(VERSION)" || { echo "usage: make release VERSION=x.y.z"; exit 2; }
	$(PY) -m olkeep.release $(VERSION)

# the reference documents (mission, seed paper, measured notes) copied into shared/ with an index
shared:
	tools/copy_shared.sh

# views of every reference cell that builds (olkeep/views): LEF, Liberty per kit corner
lef: venv
	$(PY) -m olkeep.views.lef

# Liberty at the kit's three corners from our ngspice runs (cached by extracted netlist + deck),
# then lib/olkeep.v from the typ Liberty
liberty: venv
	$(PY) -m olkeep.views liberty -j 3

views: lef liberty

# our characterizer on kit cells vs the kit's typ Liberty -> reports/liberty-vs-kit.md
liberty-check: venv
	$(PY) -m olkeep.views kit-check -j 3

# characterization wall time per corner, cache ignored (one ngspice session per core)
bench-char: venv
	$(PY) -m olkeep.views liberty -j $(JOBS) --force --check

# the comparator block through OpenROAD-flow-scripts ($$FLOW_HOME), then DRC and LVS of its GDS:
# the kit-only control design and the one with every lab cell that builds (build/block/)
BLOCK_VARIANTS ?= control olkeep
block: venv
	-$(PY) -m olkeep.build $(LABS) -j 3
	$(PY) -m olkeep.block --variant $(BLOCK_VARIANTS)
