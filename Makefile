SIGNOFF ?= signoff
CONFIG := signoff/taypix.toml
CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_hot ff_low_hot ff_low_cold ss_passives_low ff_passives_high
CROSSING_BENCHES := sequence noise stability leakage preamp_block comparator_block test_buffer_block hit_logic_block
export TMPDIR ?= /tmp

.PHONY: all sequence test unit signoff noise-schematic pending hit_logic check-generated thresholds review trim-ends mode-change crossings gds plots clean

all: check-generated

# MAIN JOB
sequence:
	$(SIGNOFF) sim $(CONFIG) sequence --corner tt

# TESTS
test: check-generated unit signoff noise-schematic pending

unit:
	python3 -m unittest discover -s tests -t .

signoff: gds
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do $(SIGNOFF) run $$config || exit 1; done

# ENC is a row on the extracted CSA; the schematic's figure is printed beside it.
noise-schematic:
	$(SIGNOFF) sim $(CONFIG) noise --schematic --out build/noise_schematic

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# GENERATED FILES
hit_logic:
	python3 scripts/hit_logic_spice.py

# The committed netlist must be what the RTL maps to today.
check-generated:
	python3 scripts/hit_logic_spice.py --out build/hit_logic/hit_logic.spice
	diff -u circuits/hit_logic.spice build/hit_logic/hit_logic.spice

thresholds:
	python3 scripts/tune_thresholds.py $(CORNERS)

gds:
	python3 layout/csa.py build/gds/csa.gds

# DATASHEET PLOTS
# Needs matplotlib (python3 -m pip install matplotlib). The PNGs in doc/ are committed.
plots: gds
	python3 scripts/plots.py
	klayout -zz -r layout/csa_png.py -rd gds=build/gds/csa.gds -rd png=doc/csa_layout.png

# RUNS OUTSIDE CI
review: trim-ends mode-change crossings

trim-ends:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) trim_ends --corner $$corner || exit 1; done

mode-change:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) mode_change --corner $$corner || exit 1; done

# Each crossing has its own corner in review/crossings.toml and its own tuned VTH.
crossings:
	for corner in ss_cold $(CROSSINGS); do $(SIGNOFF) sim review/crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner || exit 1; done

clean:
	rm -rf build
