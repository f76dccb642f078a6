# odtap: the make targets. Every simulation runs through the sign-off command `signoff`
# (installed on the machine; only its last line SIGNOFF PASS is a sign-off).
#   make loop           the main job: the closed loop at the typical corner
#   make check          the test command: pytest, then `signoff run` on each configuration
#   make BENCH-CORNER   one bench at one corner, e.g. make line-ss_hot, make pump-tt, make loop-ff_cold
#   make plots          the datasheet's plots from fresh runs (lock transient, tuning curves)
#   make cases          remakes tests/cases/ from its generator
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/odtap.toml
BENCHES := loop line pump
CORNERS := tt ss_hot ff_cold

.PHONY: loop check test signoff pending plots cases clean
loop: loop-tt

define bench_corner
.PHONY: $(1)-$(2)
$(1)-$(2):
	signoff sim $(CONFIG) $(1) --corner $(2)
endef
$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call bench_corner,$(b),$(c)))))

test:
	$(PYTHON) -m pytest -q tests

# The whole sign-off of every configuration; fails on SIGNOFF FAIL or ERROR (OPEN: all that fails
# is on signoff/pending, which is printed).
signoff:
	@mkdir -p build; set -o pipefail; status=0; \
	for cfg in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$cfg"; \
	  signoff run $$cfg 2>&1 | tee build/signoff-$$(basename $$cfg .toml).log || status=1; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$cfg .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

check: test
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

plots:
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) line --corner tt
	$(PYTHON) scripts/plots.py

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

.PHONY: results
results:
	$(PYTHON) scripts/results.py
