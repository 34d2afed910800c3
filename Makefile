SIGNOFF ?= signoff
CONFIG := signoff/taypix.toml
CORNERS := tt ss_cold ff_hot
export TMPDIR ?= /tmp

.PHONY: all sequence test unit signoff pending hit_logic check-generated thresholds review trim-ends mode-change crossings clean

all: check-generated

# MAIN JOB
sequence:
	$(SIGNOFF) sim $(CONFIG) sequence --corner tt

# TESTS
test: check-generated unit signoff pending

unit:
	python3 -m unittest discover -s tests -t .

signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do $(SIGNOFF) run $$config || exit 1; done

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

# RUNS OUTSIDE CI
review: trim-ends mode-change crossings

trim-ends:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) trim_ends --corner $$corner || exit 1; done

mode-change:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) mode_change --corner $$corner || exit 1; done

crossings:
	$(SIGNOFF) sim $(CONFIG) sequence threshold stability --corner ss_cold --at temp=70
	$(SIGNOFF) sim $(CONFIG) sequence threshold stability --corner ff_hot --at vdd=1.71,temp=-20

clean:
	rm -rf build
