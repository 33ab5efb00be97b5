# ---------------------------------------------------------------------------
# Makefile      MENTA build, benches and checks
# ---------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
MODE    ?= precise
TEMP    ?= 27
CHOP    ?= 0
TRIM    ?= 0

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup etf law sizing gds core-gds views loop known-answer leak offset \
        model conv chop-costs datasheet datasheet-offsets crossed flow test pytest signoff clean

all: setup etf loop

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Generated views
# ---------------------------------------------------------------------------
etf: build/etf/menta_etf.spice

build/etf/menta_etf.spice: menta/etf.py | setup
	$(PY) -m menta.etf $@

# Temperature law package, committed
law: setup
	$(PY) -m menta.law rtl/menta_law_pkg.sv

sizing: setup
	$(PY) -m menta.sizing tables
	$(PY) -m menta.sizing write ip/menta_gm.spice ip/menta_bias.spice
	$(MAKE) gds
	@status=0; for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/menta.toml gm_op --corner $$corner --samples 0 || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------
CORE := menta_gm menta_chopper menta_cint

gds: $(patsubst %,build/gds/%.gds,$(CORE))

build/gds/%.gds: layout/%.py layout/sky130.py ip/%.spice | setup
	@mkdir -p build/gds
	$(PY) layout/$*.py $@

core-gds: gds
	$(SIGNOFF) run signoff/menta_core.toml --only drc,lvs,pex

views: gds
	$(PY) layout/views.py $(CORE)

# ---------------------------------------------------------------------------
# Benches at one corner
# ---------------------------------------------------------------------------
loop: etf gds
	@echo "loop: whole readout on transistors at $(CORNER), 144 strobe periods, about 20 minutes of one core per run"
	$(SIGNOFF) sim signoff/menta.toml loop --corner $(CORNER) --samples 0

known-answer: etf gds
	@echo "known-answer: whole readout on transistors at $(CORNER), 75 degree sinusoid, about 20 minutes of one core"
	$(SIGNOFF) sim signoff/menta.toml known_answer --corner $(CORNER) --samples 0

leak: setup gds
	$(SIGNOFF) sim signoff/menta.toml leak --corner $(CORNER) --samples 0

offset: setup gds
	$(SIGNOFF) sim signoff/menta.toml comparator_offset --corner tt --samples 30

model: etf gds
	@echo "model: block benches and the real-number model at $(CORNER), about 3 minutes on two cores"
	$(SIGNOFF) sim signoff/menta.toml model --corner $(CORNER) --samples 0

# ---------------------------------------------------------------------------
# Conversion by the model at one temperature
# ---------------------------------------------------------------------------
# Block parameters come from the corner nearest TEMP, the ETF from TEMP.
# CHOP=1 reads the chopped conversion, and TRIM adds 1/64 K steps (-512 to 511)
# to the temperature.
# make exports TEMP given on its command line, and Icarus would take it for
# its temporary folder, so it is removed from the command's environment.
conv: etf gds
	env -u TEMP $(PY) -m menta.conv --mode $(MODE) --temp $(TEMP) --chop $(CHOP) --trim $(TRIM)

# Chopped readings for every DROP, with the EMF after a toggle and switched at once
chop-costs: etf gds
	@echo "chop-costs: model bench at $(CORNER) with every DROP from 0 to 4"
	$(SIGNOFF) sim signoff/menta.toml model --corner $(CORNER) --samples 0 --at costs=1

# Model over -40 to 125 C and the datasheet plots, outside CI
datasheet: etf gds
	@echo "datasheet: model bench at eight temperatures from -40 to 125 C, two at a time"
	$(PY) -m menta.datasheet sweep

# Offset share against offset at ss_hot, chopped and unchopped, outside CI
datasheet-offsets: etf gds
	@echo "datasheet-offsets: model bench at ss_hot, then the model for each offset"
	$(PY) -m menta.datasheet offsets

# ---------------------------------------------------------------------------
# Crossed corners, outside CI
# ---------------------------------------------------------------------------
CROSSED := ff_cold_hv,ff_hot_lv,ss_cold_hv,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high

crossed: etf gds
	@echo "crossed: ten block benches at eleven crossed corners, four at a time"
	$(SIGNOFF) sim benches/crossed.toml startup gm_op bias_op boost cmfb kickback comparator_op refsel \
	  chopper_charge chopper_switch --corner $(CROSSED) --samples 0 -j 4 --out build/crossed

# ---------------------------------------------------------------------------
# menta_logic through the stock sky130_fd_sc_hd flow
# ---------------------------------------------------------------------------
flow: setup
	@echo "flow: menta_logic through the stock sky130_fd_sc_hd flow on two cores, about 16 minutes"
	$(PY) -m menta.flow_bench build/flow

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
# pytest and signoff side by side, so that pytest adds no time to CI
test: setup etf gds
	@$(MAKE) --no-print-directory -j2 pytest signoff

pytest: setup etf
	$(PY) -m pytest -q tests

signoff: setup etf gds
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || status=1; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

clean:
	rm -rf build/signoff build/etf build/sizing build/gds build/crossed
