PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv run test check clean layout extract layout-png

all: check

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest

# TRIM AND MEASURE AT TYPICAL
run: venv extract
	signoff sim signoff/soatune.toml rf --corner tt --samples 0
	signoff sim signoff/soatune.toml function --corner tt --samples 0

test: venv
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Each configuration runs whole. A row left open stands in signoff/pending,
# which is printed either way. The pair bench has no row, so signoff run
# skips it, and it runs here at tt for M1's gm, Cgs and Cgd. Those come from
# device probes, which exist on the schematic only.
check: test extract
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	signoff sim signoff/soatune.toml pair --corner tt --schematic || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# LAYOUT
# Magic keeps running after an error in the script, so the GDS is removed
# first and its absence reported.
layout:
	mkdir -p build/layout
	rm -f build/layout/lna_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/lna_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/lna_core.gds || { tail -20 build/layout/magic.log; exit 1; }

# Magic extracts each finger on its own. The merged copy joins them back into
# mult=N m=N instances, which keeps the mismatch statistics and runs the
# transient benches about ten times faster.
extract: layout
	signoff extract signoff/lna_core.toml lna_core
	python3 scripts/merge_fingers.py build/extracted/lna_core.spice build/extracted/lna_core_merged.spice

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

clean:
	rm -rf build
