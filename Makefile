PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff corners

sim:
	signoff sim signoff/eurythm.toml clock --corner tt

corners:
	for corner in tt ss_cold ss_hot ff_cold; do \
		signoff sim signoff/eurythm.toml clock --corner $$corner || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff
