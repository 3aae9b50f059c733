# kagami-quad
CONFIG := signoff/kagami_quad.toml
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)
BENCHES := rx s11 lo startup latch cmfb off p1db
PYTHON_EXE ?= python3

.PHONY: test pytest signoff pending datasheet convergence lock-loss if5 layout layout-png $(BENCHES)

# run one bench at one corner, without mismatch samples
$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 -j $(JOBS)

# integration study at tt: gear and the trapezoidal rule, halving the step from 20 ps
convergence:
	signoff sim signoff/dev_convergence.toml convergence --corner tt --samples 0 -j 2 --at trap=0,1

# quadrature lock at tt from -20 to -15 dBm, above the levels of bench p1db
lock-loss: layout
	signoff sim signoff/dev_lock_loss.toml lock_loss --corner tt --samples 0 -j 1 --out build/lock-loss

# bench rx with a 5 MHz IF at every corner, against the pair's IF regeneration
if5: layout
	signoff sim $(CONFIG) rx --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --at fif=5e6 --out build/if5

# draw the core from the kit's PCells
layout: build/gds/lmv_core.gds

# Give each build its own temporary folder, because the PDK's PCell library writes
# and removes fixed file names there and two builds at once (fault copies) collide.
build/gds/lmv_core.gds: layout/lmv_core.py
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/lmv_core.py $@

# picture of the drawn core for the documents
layout-png: layout
	klayout -zz -r layout/lmv_core_png.py

# results table of the datasheet from the last whole runs; give RUN_COMMIT when they were made on another commit
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet:
	mkdir -p build
	python3 -m kagami.datasheet_table --commit $(RUN_COMMIT) build/signoff/kagami_quad build/signoff/lmv_core > build/results.rst
	mv build/results.rst doc/results.rst

# measurement tests, then the whole sign-off of every configuration
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
