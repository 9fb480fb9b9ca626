# Arete-Linear: `make` runs every bench at tt and prints the results, `make test` is what CI runs.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise sparam iip3 iip3_held p1db power pd turn_on startup dac function logic flow
DRAWN := active_core lna_match bias_ref
COSIM := build/rtl/trim_reg_cosim.vvp
MODEL := build/model/arete_lna.osdi

.PHONY: all requirements netlists layout model rules results test pytest signoff pending sizing levels \
	long probes mismatch crossings cosim logic flow datasheet map map-fault wide

all: results

# Every Python package the project imports, checked before anything runs.
requirements:
	@python3 tools/check_requirements.py requirements.txt

# trim_dac.sp is written from the segment counts that the layout reads too
netlists:
	python3 ip/trim_dac.py

# each drawn cell's GDS in build/gds and its LEF abstract in build/lef
layout: netlists
	python3 layout/core.py
	python3 layout/lna_match.py
	python3 layout/bias_ref.py

# the Verilog-A model of the iip3 benches, compiled with OpenVAF
model: $(MODEL)

$(MODEL): model/arete_lna.va
	@command -v openvaf > /dev/null || { echo "openvaf is not installed; the iip3 benches need it for model/arete_lna.va" >&2; exit 1; }
	@mkdir -p $(dir $@)
	openvaf model/arete_lna.va -o $@

rules: layout
	@for cell in $(DRAWN); do \
	  echo "--- $$cell"; python3 layout/rules.py build/gds/$$cell.gds --top $$cell || exit 1; \
	done

# the trim register as the function bench's d_cosim loads it
cosim: $(COSIM)

$(COSIM): rtl/trim_reg.sv rtl/trim_reg_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the trim register's testbenches and its stock flow
logic:
	signoff sim signoff/arete_linear.toml logic

flow:
	signoff sim signoff/arete_linear.toml flow

# every bench at the typical corner in one run, side by side, then the table of their rows
RESULTS := build/results
results: requirements layout model $(COSIM)
	signoff sim signoff/arete_linear.toml $(BENCHES) --corner tt -j $$(nproc) --out $(RESULTS)
	@echo; cat $(RESULTS)/spec/table.md

test: requirements pytest rules signoff

pytest: requirements
	python3 -m pytest -q tests

# The whole sign-off of each configuration. The configurations run side by side, because the
# long one leaves most cores idle while its last benches and its faults run. Each log is printed
# once all have ended, and the pending list whatever the verdict.
# signoff shares its slots evenly among arete_linear's four faults, and three of them end within
# 70 s while dac_msb_short's 100 runs go on (clean-clone run of commit 08721d4, where they had two
# slots and took 452 s), so four slots a core give that fault every core. The benches before the
# faults keep every core busy either way, and each ngspice holds about 50 MB.
SIGNOFF_JOBS ?= $(shell echo $$(( 4 * $$(nproc) )))
signoff: layout model $(COSIM)
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); \
	    signoff run -j $(SIGNOFF_JOBS) $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	    echo "$$config: $$(( $$(date +%s) - start )) s" >> build/logs/$$name.log ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "--- signoff/pending: what is not met or not built yet"; cat signoff/pending

sizing:
	$(MAKE) -C sizing

# The datasheet's plots from a recorded run, for example make datasheet RUN=build/signoff.
# NOISE_RUN can name another run for the noise sweeps, and LEVELS_RUN the run of make levels
# for the two-tone plot. The model's map comes from make map.
RUN ?= build/signoff
NOISE_RUN ?= $(RUN)
LEVELS_RUN ?= build/levels
datasheet:
	python3 doc/plots.py $(RUN) --noise $(NOISE_RUN) --levels $(LEVELS_RUN) --out doc

# Records outside CI: each leaves its figures under build/ and the docs name the run.
CROSSED := startup dac ac noise sparam function

# every code on long records at each corner, and the P1dB levels (doc/settling.rst)
long: layout model
	signoff sim design/long.toml map --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_trim,ff_trim -j 2 --out build/long/map
	signoff sim design/long.toml p1db_long --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/long/p1db

# noise shares, device currents and the first operating point, on the schematic at tt
probes: layout
	signoff sim design/probes.toml noise_shares currents opstart --corner tt --schematic -j 3 --out build/probes

# M1 against MB and QA against QB, 10 fixed seeds at tt
mismatch: layout
	signoff sim design/probes.toml ac noise currents --corner tt --schematic -j 3 --out build/mismatch

# the specification's corner crossings, each block's shortest bench once (doc/crossings.rst)
crossings: layout $(COSIM)
	signoff sim design/crossings.toml $(CROSSED) --corner ss_cold,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 3 --out build/crossings/main
	signoff sim design/crossings.toml $(CROSSED) --corner ff_hot --at vdd=1.08 -j 3 --out build/crossings/low
	python3 design/crossings.py build/crossings/main/spec/values.csv build/crossings/low/spec/values.csv

# the best code at tt at three levels, the pair off and the floor, for the two-tone plot
levels: layout model
	signoff sim design/levels.toml iip3 --corner tt -j 5 --out build/levels

# the model's map at every corner and the transistors at its pick (doc/model.rst)
MAP_COMMAND := signoff sim design/map.toml iip3 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/map
FAULT_COPY := build/fault/dac_msb_short
FAULT_VALUES := $(FAULT_COPY)/build/map/spec/values.csv
map: layout model
	$(MAP_COMMAND)
	python3 design/map.py build/map/spec/values.csv $(if $(wildcard $(FAULT_VALUES)),--fault $(FAULT_VALUES)) \
	  --rst doc/model_map.rst --png doc/model_map.png --commit $$(git rev-parse --short HEAD) --command "$(MAP_COMMAND)"

# the same bench at tt on a copy of HEAD with dac_msb_short applied, whose map 'make map' sets beside
map-fault:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git archive HEAD | tar -x -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/dac_msb_short.patch && $(MAKE) layout model && \
	  signoff sim design/map.toml iip3 --corner tt --out build/map

# Where the tanks resonate, a record outside CI: gain and S11 over 1.8 to 3.2 GHz on the extracted
# core at codes 0 and 15, each corner's peaks printed, plotted in doc/wide_sweep.png.
WIDE_COMMAND := signoff sim design/wide.toml wide --corner tt,ss_cold,ff_hot -j 2 --out build/wide
wide: layout
	$(WIDE_COMMAND)
	python3 design/wide.py plot build/wide/spec --png doc/wide_sweep.png \
	  --commit $$(git rev-parse --short HEAD) --command "$(WIDE_COMMAND)"
