# kagami-quad
CONFIG := signoff/kagami_quad.toml
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)
BENCHES := rx s11 lo startup latch cmfb off p1db model
PYTHON_EXE ?= python3

.PHONY: test pytest signoff pending datasheet convergence lock-loss if5 s11-sweep plots layout layout-png $(BENCHES) model-predict \
	search-error rx-if1 p1db-cause startup-settle powerup

# run one bench at one corner, without mismatch samples
$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 -j $(JOBS)

# integration study at tt: gear and the trapezoidal rule, halving the step from 20 ps
convergence:
	signoff sim signoff/dev_convergence.toml convergence --corner tt --samples 0 -j 2 --at trap=0,1

# quadrature lock at tt from -20 to -15 dBm in separate runs, by the loose lock that bench p1db no longer uses
lock-loss: layout
	signoff sim signoff/dev_lock_loss.toml lock_loss --corner tt --samples 0 -j 1 --out build/lock-loss

# bench rx with a 5 MHz IF at every corner, against the pair's IF regeneration
if5: layout
	signoff sim $(CONFIG) rx --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --at fif=5e6 --out build/if5

# bench s11 at tt with the tone sets spread over 2.3 to 2.6 GHz, for the datasheet
# The commit is taken before the run, because signoff empties the folder first. The s11 row
# judges every tone against the in-band limit, so the out-of-band tones of sets 1 to 4 make
# signoff sim report a miss and exit 1. The plot reads each run's figures instead.
s11-sweep: layout
	@commit=$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes'); \
	signoff sim $(CONFIG) s11 --corner tt --samples 0 -j $(JOBS) --at toneset=0,1,2,3,4 --out build/s11_sweep; \
	status=$$?; echo "$$commit" > build/s11_sweep/commit.txt; exit $$status

# datasheet plots from the sign-off run and the s11 sweep, with the 5 MHz points once make if5 has run
plots:
	python3 -m kagami.plots build/signoff/kagami_quad --s11 build/s11_sweep $(if $(wildcard build/if5/spec),--if5 build/if5)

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

# Run the tests beside the sign-off, so that their two minutes on one core do not delay its
# runs; each target's output is printed whole when it ends.
test:
	$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff

pytest:
	python3 -m pytest -q tests

# Run every configuration at once, so that the drawn core's short runs fill the cores that the
# receiver's last long runs leave idle; each log is printed whole when all have ended.
signoff: layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/signoff_$$name.log"; \
	  signoff run $$config > build/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/signoff_$$name.log; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# model predictions on changed designs, each on its own copy, then bench rx on each copy at the model's code
model-predict:
	python3 -m study.model_predict

# the model's oscillator block held 400 ns at every corner and read as the model reads it when cut shorter
.PHONY: model-settle
MODEL_SETTLE_OUT ?= build/model-settle
model-settle: layout
	signoff sim signoff/dev_model.toml oscillator_settle --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(MODEL_SETTLE_OUT)

# size of M1's RF current modulation and of the oscillator block's IF common mode at tt
.PHONY: model-terms
MODEL_TERMS_OUT ?= build/model-terms
model-terms: layout
	signoff sim signoff/dev_model.toml model_terms --corner tt --samples 0 -j 1 --out $(MODEL_TERMS_OUT)

# bank code search against the searched code held 400 ns from power-up, at every corner
# The commit is taken before the run, because signoff empties the folder first.
search-error: layout
	@commit=$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes'); \
	signoff sim signoff/dev_search_error.toml search_error --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/search-error; \
	status=$$?; echo "$$commit" > build/search-error/commit.txt; \
	for corner in tt ss_cold ff_hot; do echo "search_error at $$corner, commit $$commit:"; cat build/search-error/spec/search_error/$$corner/post.log; done; \
	exit $$status

# bench model at tt, then bench rx at a 1 MHz IF at the model's code, with both gains and codes
rx-if1: layout
	python3 -m study.rx_if1

# LO shift under a -30 dBm tone at tt: tone off, 10, 20 and 40 MHz above the LO and 20 MHz below it
# The commit is taken before the run, because signoff empties the folder first.
P1DB_CAUSE_OUT ?= build/p1db-cause
p1db-cause: layout
	@commit=$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes'); \
	signoff sim signoff/dev_p1db_cause.toml p1db_cause --corner tt --samples 0 -j 2 --at offset=0,10e6,20e6,40e6,-20e6 \
	  --out $(P1DB_CAUSE_OUT); \
	status=$$?; echo "$$commit" > $(P1DB_CAUSE_OUT)/commit.txt; echo "p1db_cause at tt, commit $$commit:"; \
	python3 -m study.p1db_cause summary $(P1DB_CAUSE_OUT) || status=1; \
	exit $$status

# start-up records of 400 ns at ss_cold with the mismatch draw, each read on 5 ns cuts
STARTUP_SETTLE_OUT ?= build/startup-settle
startup-settle: layout
	@commit=$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes'); \
	signoff sim signoff/kagami_quad.toml startup --corner ss_cold --samples 20 -j $(JOBS) \
	  --at first_a=400e-9 --at last_a=400e-9 --out $(STARTUP_SETTLE_OUT); \
	status=$$?; echo "startup-settle, commit $$commit:"; \
	python3 -m study.startup_settle $(STARTUP_SETTLE_OUT)/spec/startup || status=1; \
	exit $$status

# power-up from 0 V with en low at ss_cold: when the gate hold has settled, and the first start from en then
# The commit is taken before the run, because signoff empties the folder first.
POWERUP_OUT ?= build/powerup
powerup: layout
	@commit=$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes'); \
	signoff sim signoff/dev_powerup.toml powerup --corner ss_cold --samples 0 -j 1 --out $(POWERUP_OUT); \
	status=$$?; echo "$$commit" > $(POWERUP_OUT)/commit.txt; echo "powerup at ss_cold, commit $$commit:"; \
	cat $(POWERUP_OUT)/spec/powerup/ss_cold/post.log; \
	exit $$status
