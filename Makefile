# ZINWA build and test

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all characterise test test-measure signoff pending clean

all: characterise

# Run the typical-corner characterisation
characterise:
	signoff sim signoff/zinwa.toml sparam --corner tt
	signoff sim signoff/zinwa.toml function --corner tt

# Run the measurement tests, then the sign-off, then print what is open
test: test-measure signoff pending

test-measure:
	tclsh tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build spec
