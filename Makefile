CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
CORNER ?= tt

.PHONY: check unit signoff pending lane bench codes plots clean

# CI
check: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending (open rows and parts)"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

# WHILE DESIGNING
lane:
	signoff sim signoff/reef.toml lane --corner $(CORNER)

bench:
	signoff sim signoff/reef.toml $(BENCH) --corner $(CORNER)

codes:
	$(PYTHON) tools/find_codes.py

plots:
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_eye.py

clean:
	rm -rf build
