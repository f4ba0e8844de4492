# ==========================================================================================
# Makefile  set-up, benches, sweeps and sign-off of ammratioring
# ==========================================================================================
PYTHON  ?= python3
CORNER  ?= tt
TEMP    ?=
N       ?= 24
CONFIG  := signoff/ammratioring.toml
STAMP   := build/.requirements

temp_flag := $(if $(TEMP),--temp $(TEMP),)

# TEMP names the temperature here, but iverilog and other tools read it as their scratch folder
unexport TEMP

.PHONY: main setup test loop ring preset model noise rtl rtl-tables sensor-fit sensor-check sensor-window behavioural blocks sizing crossings preset-seeds mismatch static-offset signoff plots datasheet clean

# ------------------------------------------------------------------------------------------
# Set-up and the two everyday commands
# ------------------------------------------------------------------------------------------
$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt
	touch $@

setup: $(STAMP)

main: $(STAMP)
	$(PYTHON) bench/loop.py --corner $(CORNER) --n $(N)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------------------
# Sign-off benches, one corner at a time
# ------------------------------------------------------------------------------------------
loop: $(STAMP)
	$(PYTHON) bench/loop.py --corner $(CORNER) $(temp_flag) --n $(N)

ring: $(STAMP)
	$(PYTHON) bench/ring.py --corner $(CORNER) $(temp_flag)

preset: $(STAMP)
	$(PYTHON) bench/preset.py --corner $(CORNER) $(temp_flag)

model: $(STAMP)
	$(PYTHON) bench/model.py --corner $(CORNER) $(temp_flag)

noise: $(STAMP)
	$(PYTHON) bench/noise.py --corner $(CORNER) $(temp_flag)

rtl: $(STAMP)
	$(PYTHON) bench/rtl.py

# ------------------------------------------------------------------------------------------
# OpenROAD flow of the logic
# ------------------------------------------------------------------------------------------
.PHONY: flow

flow: $(STAMP)
	$(PYTHON) bench/flow.py

# ------------------------------------------------------------------------------------------
# Generators and longer runs (results recorded in doc/)
# ------------------------------------------------------------------------------------------
sensor-fit: $(STAMP)
	$(PYTHON) bench/mapper_fit.py fit

sensor-check: $(STAMP)
	$(PYTHON) bench/mapper_fit.py check

sensor-window: $(STAMP)
	$(PYTHON) bench/sensor.py --corner $(CORNER) $(temp_flag) --simulated-window

rtl-tables: $(STAMP)
	$(PYTHON) -m model.rtl_tables

behavioural: $(STAMP)
	$(PYTHON) -m model.behavioural

blocks: $(STAMP)
	for cell in cp lpf ldo pfd buf win div2 pdiv sdiv8 enable lsh pump_offset; do \
	  $(PYTHON) bench/blocks/$$cell.py --corner $(CORNER) $(temp_flag) || exit 1; done

sizing: $(STAMP)
	$(PYTHON) bench/sizing.py

crossings: $(STAMP)
	$(PYTHON) bench/crossings.py

preset-seeds: $(STAMP)
	$(PYTHON) bench/preset.py --corner $(CORNER) $(temp_flag) --seeds sweep --no-supply

mismatch: $(STAMP)
	$(PYTHON) bench/mismatch.py --corner $(CORNER) $(temp_flag)

static-offset: $(STAMP)
	$(PYTHON) bench/blocks/static_offset.py --table

.PHONY: lpf-table
lpf-table: $(STAMP)
	$(PYTHON) bench/blocks/lpf.py --table

plots: $(STAMP)
	$(PYTHON) doc/plots.py

# ------------------------------------------------------------------------------------------
# Chosen band and lock time at the nine points (doc/lock_band.rst)
# ------------------------------------------------------------------------------------------
JOBS    ?= 2
FROM    ?=

.PHONY: lock-band
lock-band: $(STAMP)
	$(PYTHON) bench/lock_band.py --jobs $(JOBS) $(if $(FROM),--from-signoff $(FROM),)

# ------------------------------------------------------------------------------------------
# Datasheet and README results from a whole sign-off run
# ------------------------------------------------------------------------------------------
VALUES ?= build/signoff/ammratioring/spec/values.csv
LABEL  ?= a local signoff run of commit $(shell git rev-parse --short HEAD), schematic

datasheet: $(STAMP)
	$(PYTHON) doc/datasheet.py --values $(VALUES) --label "$(LABEL)"

signoff: $(STAMP)
	signoff run $(CONFIG)

clean:
	rm -rf build

# ------------------------------------------------------------------------------------------
# Every row at the doubled wire load
# ------------------------------------------------------------------------------------------
.PHONY: wire-doubled

BASE          ?= doc/results/values.csv
BASE_LABEL    ?= $(or $(shell cat $(dir $(BASE))run.txt 2>/dev/null),$(BASE)), 0.15 fF
DOUBLED_LABEL ?= signoff run --only spec at $(shell git describe --always --dirty 2>/dev/null || echo an unknown commit), 0.30 fF
WIRE_OUT      := build/wire_doubled
SIGNOFF_OUT   := $(WIRE_OUT)/signoff

# A missed row gives signoff's exit code 1 and is part of the result, so only other codes
# stop here. The reasons file is read from the logs of one run, and the generator fails on a
# reason for a point that is not missed. Every run header must carry the doubled file, or -D did not reach that run.
wire-doubled: $(STAMP)
	mkdir -p $(WIRE_OUT)
	signoff run $(CONFIG) -D wire=wire_doubled --only spec --out $(SIGNOFF_OUT) $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS),) || test $$? -eq 1
	cp $(SIGNOFF_OUT)/spec/values.csv $(SIGNOFF_OUT)/spec/table.md $(SIGNOFF_OUT)/report.json $(WIRE_OUT)/
	cp $(WIRE_OUT)/values.csv doc/results/wire_doubled_values.csv
	headers=$$(find $(SIGNOFF_OUT)/spec -name 'header*.spice'); \
	test -n "$$headers" || { echo "no run headers in $(SIGNOFF_OUT)/spec"; exit 1; }; \
	stale=$$(grep -L 'netlist/wire_doubled\.sp' $$headers); \
	test -z "$$stale" || { echo "run headers without the doubled wire load: $$stale"; exit 1; }
	$(PYTHON) bench/wire_load.py --base $(BASE) --base-label "$(BASE_LABEL)" \
	  --doubled doc/results/wire_doubled_values.csv --doubled-label "$(DOUBLED_LABEL)" \
	  $(if $(wildcard doc/wire_load_reasons.txt),--reasons doc/wire_load_reasons.txt,)
