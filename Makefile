# ZINWA build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := sparam noise supply stability wells startup function

.PHONY: all characterise test test-benches signoff pending records clean

all: characterise

# Run the typical-corner characterisation
characterise:
	@for bench in $(TYPICAL); do \
	    signoff sim signoff/zinwa.toml $$bench --corner tt --samples 0 | head -n 1 || exit 1; \
	done

# Run the measurement tests, then the sign-off, then print what is open
test: test-benches signoff pending

test-benches:
	tclsh tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

# Renew the records under runs/, which take too long for every landing
records:
	tclsh scripts/record.tcl runs/forced_wells.md "Forced-well current sweeps" \
	    wellsweep@ss_cold wellsweep@ff_cold
	tclsh scripts/record.tcl runs/two_tone.md "Two-tone intercept on the transistors" \
	    twotone@tt
	tclsh scripts/record.tcl runs/fast_hot_high_supply.md "Fast process, 85 C and 1.98 V" \
	    wells@ff_hot@vdd=1.98 startup@ff_hot@vdd=1.98 sparam@ff_hot@vdd=1.98

clean:
	rm -rf build spec
