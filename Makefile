CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all rtl test check clean

# the whole circuit calibrating and filtering at tt
all: rtl
	signoff sim signoff/ganta.toml system --corner tt --samples 0

rtl:
	$(MAKE) -C rtl

test:
	python3 -m pytest -q tests

check: rtl test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

clean:
	rm -rf build
