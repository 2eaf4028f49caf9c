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
		start=$$(date +%s); \
		signoff run -j $(JOBS) $$config || exit 1; \
		echo "signoff run $$config took $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	done

clean:
	rm -rf build
