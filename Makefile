# kagami-quad
CONFIG := signoff/kagami_quad.toml
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)
BENCHES := rx s11 lo startup latch cmfb p1db

.PHONY: test pytest signoff pending convergence $(BENCHES)

# run one bench at one corner, without mismatch samples
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 -j $(JOBS)

# integration study at tt: gear and the trapezoidal rule, halving the step from 20 ps
convergence:
	signoff sim signoff/dev_convergence.toml convergence --corner tt --samples 0 -j 2 --at trap=0,1

# measurement tests, then the whole sign-off of every configuration
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
