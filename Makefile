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

.PHONY: main setup test loop ring preset model noise rtl rtl-tables sensor-fit sensor-check sensor-window behavioural blocks sizing crossings preset-seeds mismatch static-offset signoff plots clean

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

plots: $(STAMP)
	$(PYTHON) doc/plots.py

signoff: $(STAMP)
	signoff run $(CONFIG)

clean:
	rm -rf build
