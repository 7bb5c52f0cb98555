PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SAMPLES := 100
JOBS := 3
MONTECARLO_BENCHES := rf pretrim p1db stability
# The wake-up bench is the heaviest, so it takes fewer samples.
WAKEUP_SAMPLES := 10

.PHONY: all venv run test check clean layout extract uncoupled layout-png montecarlo touchstone datasheet drive-sweep variants

all: check

venv: $(PYTHON) build/venv/bin/soatune-trim

$(PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest "setuptools>=70.1"

# The trim procedure installs as the command soatune-trim, built by the
# venv's setuptools (70.1 and later build wheels without the wheel package).
build/venv/bin/soatune-trim: pyproject.toml | $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-build-isolation --no-deps -e .

# KLayout's Python draws the layout pictures. A clean environment may not
# set PYTHON_EXE, so python3 is tried as well.
KLAYOUT_PYTHON = $(firstword $(foreach candidate,$(PYTHON_EXE) python3,$(shell $(candidate) -c "import klayout.db, klayout.lay" >/dev/null 2>&1 && echo $(candidate))))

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
# Magic keeps running after an error in the script, so each GDS is removed
# first and its absence reported.
BLOCKS := lna_core sf_buffer

layout:
	mkdir -p build/layout
	@for block in $(BLOCKS); do \
		rm -f build/layout/$$block.gds; \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
			layout/$$block.tcl < /dev/null > build/layout/$$block.log 2>&1; \
		test -s build/layout/$$block.gds || { tail -20 build/layout/$$block.log; exit 1; }; \
	done

# Magic extracts each finger on its own. The merged copy joins them back into
# mult=N m=N instances, which keeps the mismatch statistics and runs the
# transient benches about ten times faster.
extract: layout
	signoff extract signoff/lna_core.toml lna_core
	python3 scripts/merge_fingers.py build/extracted/lna_core.spice build/extracted/lna_core_merged.spice
	signoff extract signoff/sf_buffer.toml -D follower_netlist= sf_buffer
	python3 scripts/merge_fingers.py build/extracted/sf_buffer.spice build/extracted/sf_buffer_merged.spice

# CORE WITHOUT THE MIM PLATE COUPLINGS
# Not part of check. Magic counts metal4 over metal3 under each MIM, which the
# kit's MIM model already holds, so the trim range and the rf rows are run
# again on a copy without those couplings. The design is centred between the
# two runs.
CORNERS := tt ss_hot ss_cold ff_cold ss_hot_lowres

uncoupled: venv extract
	python3 scripts/uncouple_mim.py build/extracted/lna_core_merged.spice build/extracted/lna_core_uncoupled.spice
	@status=0; \
	for corner in $(CORNERS); do \
		signoff sim signoff/soatune.toml pretrim rf --corner $$corner --samples 0 -j 1 \
			-D core=lna_core_uncoupled --out build/uncoupled/$$corner || status=1; \
	done; \
	exit $$status

# BOARD VARIANTS
# Not part of check. The rf bench on boards that no row holds: the source
# coil 20% off either way and the bond wires 50% longer, each with both
# detuned gate coils (doc/crossings.rst).
VARIANT_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_hot_lowres

variants: venv extract
	signoff sim signoff/soatune.toml rf --corner $(VARIANT_CORNERS) --samples 0 -j $(JOBS) \
		--at lg=40.45n,53.96n --at ls=4.96n,7.44n --out build/variants/source_coil
	signoff sim signoff/soatune.toml rf --corner $(VARIANT_CORNERS) --samples 0 -j $(JOBS) \
		--at lg=40.45n,53.96n --at lbond=1.8n --out build/variants/bond_wire

# MISMATCH AT TYPICAL
# Not part of check. The benches run one after another on JOBS cores each.
# signoff sim exits 1 when a run fails or a sample misses, and the summary
# records both, so only a worse status stops the loop. The wake-up rows have
# no samples, so --samples gives the wakeup bench a row of its own.
montecarlo: venv extract
	@mkdir -p build/montecarlo
	@for run in $(addsuffix :$(SAMPLES),$(MONTECARLO_BENCHES)) wakeup:$(WAKEUP_SAMPLES); do \
		bench=$${run%:*}; samples=$${run#*:}; \
		start=$$(date +%s); \
		signoff sim signoff/soatune.toml $$bench --corner tt --samples $$samples -j $(JOBS) \
			--out build/montecarlo/$$bench > build/montecarlo/$$bench.txt 2>&1; \
		status=$$?; \
		cat build/montecarlo/$$bench.txt; \
		echo "montecarlo: $$bench took $$(( $$(date +%s) - start )) s, exit status $$status"; \
		[ $$status -le 1 ] || exit $$status; \
	done
	$(PYTHON) scripts/montecarlo.py --samples $(SAMPLES) --samples-of wakeup=$(WAKEUP_SAMPLES) --jobs $(JOBS)

# TOUCHSTONE FILES
# Not part of check. One run a corner writes Sdd of all 32 codes, which are
# gathered into build/touchstone/CORNER/codeNN.s2p.
touchstone: venv extract
	signoff sim signoff/soatune.toml touchstone --samples 0 -j $(JOBS) --out build/touchstone/runs
	@for run in build/touchstone/runs/spec/touchstone/*/; do \
		corner=$$(basename $$run); \
		rm -rf build/touchstone/$$corner; \
		mkdir -p build/touchstone/$$corner; \
		cp $$run/code*.s2p build/touchstone/$$corner/ || exit 1; \
		count=$$(ls build/touchstone/$$corner/*.s2p | wc -l); \
		[ $$count -eq 32 ] || { echo "touchstone: $$corner has $$count files, expected 32"; exit 1; }; \
		echo "touchstone: $$count files in build/touchstone/$$corner"; \
	done

layout-png: layout
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make: no Python with the klayout module (tried PYTHON_EXE and python3); set PYTHON_EXE to KLayout's Python" >&2; exit 1; }
	$(KLAYOUT_PYTHON) scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py --gds build/layout/sf_buffer.gds --cell sf_buffer --out doc/sf_buffer_layout.png

# DATASHEET PLOTS AND TABLES
# The model bench at every corner gives the S11 curves, the minima of both
# model and transistors, and the model's noise against temperature. The
# drift bench gives the transistors' noise at -40, 27 and 85 C with the code
# picked at 27 C, on the nominal and both detuned boards. The touchstone
# bench gives Sdd at 433.92 MHz at each corner's picked code, and the pins
# bench runs at each corner with that code. The enable bench sweeps en and
# times the power-down at every corner, and the power bench runs at tt over
# the supply range.
datasheet: venv extract
	signoff sim signoff/soatune.toml model --samples 0 -j $(JOBS) --out build/datasheet/model
	signoff sim signoff/soatune.toml drift --samples 0 -j $(JOBS) --at temp=-40,27,85 --out build/datasheet/drift
	$(PYTHON) scripts/datasheet_plots.py build/datasheet/model/spec/model build/datasheet/drift/spec/drift
	signoff sim signoff/soatune.toml touchstone --samples 0 -j $(JOBS) --out build/datasheet/touchstone
	$(PYTHON) scripts/touchstone_table.py build/datasheet/touchstone/spec/touchstone > build/datasheet/touchstone.txt
	cat build/datasheet/touchstone.txt
	@for corner in $(CORNERS); do \
		code=$$(sed -n "s/^$$corner: code=\([0-9]*\),.*/\1/p" build/datasheet/touchstone.txt); \
		test -n "$$code" || { echo "datasheet: no picked code at $$corner"; exit 1; }; \
		signoff sim signoff/soatune.toml pins --corner $$corner --at code=$$code --samples 0 -j 1 \
			--out build/datasheet/pins/$$corner || exit 1; \
	done
	signoff sim signoff/soatune.toml enable --samples 0 -j $(JOBS) --out build/datasheet/enable
	signoff sim signoff/soatune.toml power --corner tt --at vdd=1.71,1.8,1.89 --samples 0 -j $(JOBS) \
		--out build/datasheet/power
	$(MAKE) layout-png

# SUPPLY AND COMMON MODE UNDER DRIVE
# The p1db bench at tt writes the supply current, the power and the output
# common mode of every power step, from -40 dBm to past the 1 dB point.
drive-sweep: venv extract
	signoff sim signoff/soatune.toml p1db --corner tt --samples 0 -j 1 --out build/drive_sweep
	mkdir -p build/datasheet
	cp build/drive_sweep/spec/p1db/tt/drive_sweep.csv build/datasheet/drive_sweep_tt.csv
	$(PYTHON) scripts/drive_plot.py build/datasheet/drive_sweep_tt.csv

clean:
	rm -rf build
