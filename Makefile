# front end: sign-off, characterisation and production trim

SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCHEMATICS := $(foreach cell,bias fbbias core preamp pzc shaper,cells/$(cell).spice)
# the blocks that stay schematics, beside the extracted core
AROUND_CORE := $(foreach cell,bias fbbias shaper,cells/$(cell).spice)
TRIM_CORNER ?= -process tt -vdd 3.3 -temp 27 -res typ -cap typ -leakage 1e-9

.PHONY: all build check signoff tests characterise trim random-train rate-scan trim-resolution oppoint leakage gain-toggle overload mismatch crossings layout extract layout-png datasheet clean

all: build

# the leaf cells in one netlist for runs outside the sign-off tool, as it gives them, and the model
build: build/netlist.spice build/model/afe.osdi

build/model/afe.osdi: model/afe.va
	mkdir -p build/model
	openvaf model/afe.va -o $@

build/netlist.spice: $(SCHEMATICS)
	mkdir -p build
	for file in $(SCHEMATICS); do echo ".include \"$(CURDIR)/$$file\""; done > $@

# the same with the extracted core, for the trim runs
build/netlist_extracted.spice: $(AROUND_CORE) extract
	for file in $(AROUND_CORE) build/layout/core.spice; do echo ".include \"$(CURDIR)/$$file\""; done > $@

check: build signoff tests
	@echo "pending rows:"
	@cat signoff/pending

# the core is drawn and extracted first, because its configuration and the front end judge its layout.
# Each successful run leaves build/signoff/NAME.run with the commit, the state of the tree before the
# run, the date and the command, which the datasheet names; a failed run leaves none.
signoff: extract build/model/afe.osdi
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/signoff/$$name.run; \
		commit=$$(git rev-parse HEAD) || exit 1; \
		if [ -z "$$(git status --porcelain)" ]; then clean=yes; else clean=no; fi; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
		printf 'commit = %s\nclean = %s\ndate = %s\ncommand = %s\n' $$commit $$clean \
			"$$(date -u +%Y-%m-%dT%H:%M:%SZ)" "$(SIGNOFF) run $$config" > build/signoff/$$name.run; \
	done

tests:
	tclsh tests/all.tcl

# every bench at the typical corner
characterise: extract
	$(SIGNOFF) sim signoff/afe.toml pulse noise power linearity loop startup trim --corner typical

# detector leakage beyond the 20 nA that the fast corner carries
leakage: extract
	$(SIGNOFF) sim signoff/afe.toml pulse --corner fast --at leakage=5e-8,1e-7 --out build/signoff/leakage

# false charge and settling of a gain change at idle and after a full-scale pulse, at every corner,
# then on mismatch samples at typical, outside CI; each run leaves spec/table.md and spec/values.csv.
# Both runs are made even when the first reports a missed row, and the target then fails.
GAIN_TOGGLE_OUT ?= build/signoff/gain_toggle
gain-toggle: extract
	status=0; \
	$(SIGNOFF) sim runs/gain_toggle.toml gain_toggle gain_toggle_pulse --corner typical,slow,fast --samples 0 -j 2 \
		--out $(GAIN_TOGGLE_OUT)/corners || status=1; \
	$(SIGNOFF) sim runs/gain_toggle.toml gain_toggle -j 2 --out $(GAIN_TOGGLE_OUT)/mismatch || status=1; \
	exit $$status

# recovery from ten times full scale in each gain at every corner, with the codes that the trim picks
# there, outside CI
overload: extract
	$(SIGNOFF) sim runs/overload.toml overload --corner typical,slow,fast -j 2 --out build/signoff/overload

# trim, undershoot and gains on 100 mismatch samples at typical, outside CI; four runs at once
mismatch: extract
	$(SIGNOFF) sim runs/mismatch.toml trim_mismatch --corner typical --samples 100 -j 4 --out build/signoff/mismatch

# crossings of the supply, temperature and passive ranges, outside CI
crossings: extract
	$(SIGNOFF) sim runs/crossings.toml pulse loop startup linearity headroom buffers -j 6 --out build/signoff/crossings \
		--corner fast_low_supply,slow_fast_passives,fast_slow_passives

trim: build/netlist_extracted.spice
	tclsh scripts/trim.tcl trim -kit ihp-sg13g2 $(TRIM_CORNER) -netlist build/netlist_extracted.spice -dir build/trim

# rate at which each amplitude reaches a change of 2%, outside CI; two runs at once
rate-scan: build/netlist_extracted.spice
	tclsh scripts/trim.tcl ratescan -kit ihp-sg13g2 $(TRIM_CORNER) -netlist build/netlist_extracted.spice -dir build/rate_scan -jobs 2

# seeded random-arrival train of 2 pC at the mean rate of 500 kHz on the model, whose parameters
# come from the extracted core's blocks at the corner, outside CI
random-train: build/netlist_extracted.spice build/model/afe.osdi
	mkdir -p build/random_train
	tclsh scripts/model.tcl train -kit ihp-sg13g2 $(TRIM_CORNER) -netlist build/netlist_extracted.spice -osdi build/model/afe.osdi \
		-dir build/random_train -count 5000 -seed 1 > build/random_train/random_train.log
	cat build/random_train/random_train.log

# tail per pzc code in candidate windows against the simulator's scatter, outside CI; the log and
# build/trim_resolution/resolution.run are what make datasheet reads with TRIM_RESOLUTION=build/trim_resolution
trim-resolution: build/netlist_extracted.spice
	@rm -f build/trim_resolution/resolution.run; mkdir -p build/trim_resolution; \
	commit=$$(git rev-parse HEAD) || exit 1; \
	if [ -z "$$(git status --porcelain)" ]; then clean=yes; else clean=no; fi; \
	command="tclsh scripts/trim.tcl resolution -kit ihp-sg13g2 $(TRIM_CORNER) -netlist build/netlist_extracted.spice -dir build/trim_resolution -jobs 2"; \
	echo "$$command"; \
	$$command > build/trim_resolution/resolution.log || exit 1; \
	cat build/trim_resolution/resolution.log; \
	printf 'commit = %s\nclean = %s\ndate = %s\ncommand = %s\n' $$commit $$clean \
		"$$(date -u +%Y-%m-%dT%H:%M:%SZ)" "$$command" > build/trim_resolution/resolution.run

# written aside first, so that a failed run leaves the committed table as it was
oppoint: build
	tclsh scripts/oppoint.tcl -netlist build/netlist.spice -dir build/oppoint > build/oppoint.rst
	mv build/oppoint.rst doc/oppoint.rst

# drawn core, built before every sign-off run
# magic runs in a fresh folder, because load reads a stale .mag from disk. its input is /dev/null so
# that it exits even when the script leaves it waiting for commands
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		$(CURDIR)/layout/core.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON_EXE) layout/resistor_marks.py build/layout/core.gds

# the sign-off tool's extraction, read from a copy of the core's configuration without its extracted
# key, and the merged netlist that both configurations simulate
extract: layout
	sed '/^extracted = /d' signoff/core.toml > build/layout/extract.toml
	$(SIGNOFF) extract build/layout/extract.toml core
	mv build/extracted/core.spice build/layout/core.magic.spice
	tclsh scripts/merge_extraction.tcl build/layout/core.magic.spice build/layout/core.spice

layout-png:
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds doc/core_layout.png

# tables and plots of doc/datasheet.rst from a sign-off run's folder, such as a CI clone's build/signoff
RUN ?= build/signoff
TRIM_RESOLUTION ?=
datasheet:
	command -v gnuplot > /dev/null || apt-get install -y --no-install-recommends gnuplot-nox \
		|| { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	tclsh scripts/datasheet.tcl -run $(RUN) $(if $(TRIM_RESOLUTION),-resolution $(TRIM_RESOLUTION)) -doc doc

clean:
	rm -rf build
