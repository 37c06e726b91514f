PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff corners

sim:
	signoff sim signoff/eurythm.toml clock --corner tt

corners:
	signoff sim signoff/eurythm.toml clock --corner tt,ss_cold,ss_hot,ff_cold -j 4

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff
