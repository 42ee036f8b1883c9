PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
ENCODER := build/encoder
JOBS ?= $(shell nproc)
PACKAGES := build/python-packages.stamp

.PHONY: all python-packages encoder layout plot-layout stimulus test conversion integration flow plot-flow signoff \
  crossings crossings-nominal yield300 model-records clock-duty clock-duty-report plots datasheet clean

all: encoder layout

# the Python packages of requirements.txt, into the python3 on the PATH, once
python-packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

encoder: $(ENCODER)/encoder.spice $(ENCODER)/encoder.vvp

$(ENCODER)/encoder.json: rtl/encoder.sv
	mkdir -p $(ENCODER)
	yosys -q -l $(ENCODER)/yosys.log -p "read_slang rtl/encoder.sv; synth -top encoder -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  stat -liberty $(LIBERTY); write_json $@; write_verilog -noattr $(ENCODER)/encoder_mapped.v"

# the same netlist for Icarus, run by d_cosim in the long whole-circuit decks
$(ENCODER)/encoder.vvp: $(ENCODER)/encoder.json bench/encoder_cosim.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s encoder_cosim -o $@ bench/encoder_cosim.sv \
	  $(ENCODER)/encoder_mapped.v $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

$(ENCODER)/encoder.spice: $(ENCODER)/encoder.json flow/write_spice.py
	$(PYTHON) flow/write_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice encoder $@

# the drawn core, build/gds/slice.gds and adjuster.gds
layout: $(PACKAGES)
	$(PYTHON) layout/core.py

plot-layout: layout
	$${PYTHON_EXE:-python3} layout/plot.py doc/core.png slice adjuster

stimulus:
	$(PYTHON) -m measure.stimulus
	$(PYTHON) -m measure.lock_sweep

# the tests, with the implant check of the drawn core (tests/test_implants.py)
test: $(PACKAGES) encoder layout
	$(PYTHON) -m pytest -q tests

# one conversion of the 64-sample sine at the typical corner, with its figures
conversion: encoder layout
	signoff sim signoff/jarf.toml sine --corner tt

# eight conversions in plain ngspice with the kit's library, as an integrator runs the IP
# The extracted slice and adjuster come from signoff's extraction, which rewrites build/signoff/core.
CORE_NETLISTS := build/signoff/core/netlists/slice.spice build/signoff/core/netlists/adjuster.spice

$(CORE_NETLISTS) &: | layout
	signoff run signoff/core.toml --only pex

integration: encoder $(CORE_NETLISTS)
	mkdir -p build/integration
	ngspice -b bench/integration.sp > build/integration/ngspice.log 2>&1 || { tail -20 build/integration/ngspice.log; exit 1; }
	$(PYTHON) -m measure.integration build/integration/integration.txt --vdd 1.8

# the encoder routed on sky130hd and timed at the slow and fast corners, in build/flow
flow:
	flow/encoder_flow.sh

# the routed encoder from the flow's own picture, shrunk for doc/
plot-flow:
	convert build/flow/orfs/reports/sky130hd/encoder/base/final_routing.webp.png \
	  -resize 560x -colors 64 doc/encoder_routed.png

# outside CI: each block's shortest bench at the crossings of the ranges, into doc/crossings.rst
crossings: encoder layout
	$(PYTHON) -m measure.crossings

# outside CI: the thresholds bench with 300 mismatch samples at tt and 1.62 V, on the schematic
yield300: encoder
	signoff sim signoff/jarf.toml thresholds --corner tt --samples 300 --schematic -j $(JOBS) --out build/yield300

# outside CI: long model records at every corner, SNDR against the DUTY code at ss_cold, and the
# model against the whole circuit at ss_cold, into doc/model_records.rst
# signoff sim exits non-zero on a missed row, and the report records misses too, so make goes on.
model-records: encoder layout
	-signoff sim signoff/jarf.toml model -j $(JOBS) --out build/records/model
	-signoff sim signoff/jarf.toml duty --corner ss_cold --out build/records/duty
	-signoff sim signoff/jarf.toml agreement --corner ss_cold --out build/records/agreement
	$(PYTHON) -m model.records --jobs $(JOBS) --commit $$(git rev-parse --short HEAD)

# the datasheet's plots, from a sign-off run (jarf/ and core/) and a make model-records run
SIGNOFF_RUN ?= build/signoff
SIGNOFF_RUN_NAME ?= $(SIGNOFF_RUN)
RECORDS_RUN ?= build/records
RECORDS_RUN_NAME ?= $(RECORDS_RUN)

plots: $(PACKAGES)
	$(PYTHON) doc/plots.py --signoff $(SIGNOFF_RUN) --signoff-name "$(SIGNOFF_RUN_NAME)" \
	  --records $(RECORDS_RUN) --records-name "$(RECORDS_RUN_NAME)"

# outside CI: the whole-circuit ramp at ss_cold and ff_hot with CLK high 45% and 55% of the
# period, four runs side by side, into doc/clock_duty.rst
# The commit is taken when make starts, since the runs take half an hour. signoff sim exits
# non-zero on a missed row, and the report records misses, so the loop ignores its status.
CLOCK_DUTY := build/clock_duty
CLOCK_DUTY_RUNS := ss_cold:0.45 ss_cold:0.55 ff_hot:0.45 ff_hot:0.55
COMMIT := $(shell git rev-parse --short HEAD)

clock-duty: encoder layout
	rm -rf $(CLOCK_DUTY)
	mkdir -p $(CLOCK_DUTY)
	for run in $(CLOCK_DUTY_RUNS); do \
	  corner=$${run%:*}; share=$${run#*:}; \
	  nice signoff sim signoff/jarf.toml ramp --corner $$corner --at clk_high=$$share \
	    --out $(CLOCK_DUTY)/$${corner}_$$share > $(CLOCK_DUTY)/$${corner}_$$share.log 2>&1 & \
	done; wait
	$(MAKE) clock-duty-report COMMIT=$(COMMIT)

clock-duty-report:
	$(PYTHON) -m measure.clock_duty --runs $(CLOCK_DUTY) --commit $(COMMIT) --out doc/clock_duty.rst

# outside CI: the nominal thresholds at the crossings, for the datasheet's offset and gain error
CROSSINGS := ss_hot,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high

crossings-nominal: encoder layout
	-signoff sim bench/crossings.toml nominal --corner $(CROSSINGS) -j $(JOBS) --out build/crossings_nominal

# the datasheet's tables (doc/results.rst) and plots, from a whole sign-off run made on RUN_COMMIT
datasheet: plots
	$(PYTHON) doc/results.py --jarf $(SIGNOFF_RUN)/jarf --core $(SIGNOFF_RUN)/core \
	  --crossings build/crossings_nominal --commit $(RUN_COMMIT)

signoff: encoder layout
	signoff run signoff/jarf.toml
	signoff run signoff/core.toml

clean:
	rm -rf build
