PYTHON ?= python3
VENV ?= build/venv
BIN = $(VENV)/bin
# the package is run as a module from the project's root, so a copy of the
# project (sign-off's fault runs) runs its own code and not the installed tree
OVLET = $(BIN)/python -m ovlet.cli
JOBS ?= $(shell nproc)
SAMPLE = build/sample
FLOP = sg13g2_dfrbp_2
LATCH = sg13g2_dlhq_1
CELLS = --cell $(FLOP) --cell $(LATCH)

# tables of the fixed sample: every delay arc, one setup and one hold table
FLOP_SAMPLE = --arc 'CLK->Q' --arc 'CLK->Q_N' --arc 'RESET_B->Q' --arc 'RESET_B->Q_N' --arc setup_rising:D
LATCH_SAMPLE = --arc 'GATE->Q' --arc 'D->Q' --arc hold_falling:D

export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: demo test venv unit sample signoff pending clean characterize fault-q-driver

demo: venv
	$(OVLET)

test: venv unit sample signoff pending
	@echo "== done $$(date +%T)"

venv:
	@echo "== venv $$(date +%T)"
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'

unit:
	@echo "== unit $$(date +%T)"
	$(BIN)/pytest -q

# fixed sample, rebuilt from an empty cache on the committed index and held to
# the committed sample views in lib/sample by [[rebuilt]]
sample:
	@echo "== sample $$(date +%T)"
	rm -rf $(SAMPLE)
	OVLET_CACHE=$(SAMPLE)/cache $(OVLET) characterize --cell $(FLOP) $(FLOP_SAMPLE) --corner tt \
		--jobs $(JOBS) --index-from . --out $(SAMPLE) --report $(SAMPLE)/$(FLOP).md
	OVLET_CACHE=$(SAMPLE)/cache $(OVLET) characterize --cell $(LATCH) $(LATCH_SAMPLE) --corner tt \
		--jobs $(JOBS) --index-from . --out $(SAMPLE) --report $(SAMPLE)/$(LATCH).md

signoff:
	@echo "== signoff $$(date +%T)"
	signoff run signoff/ovlet.toml | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

pending:
	@echo "== pending $$(date +%T)"
	@echo "signoff/pending:"
	@cat signoff/pending
	$(OVLET) check pending signoff/pending

clean:
	rm -rf build

# offline run that makes the committed ecsm/ and lib/ files, and the sample
# views that the CI rebuild is held to
characterize: venv
	$(OVLET) characterize $(CELLS) --corner tt --jobs $(JOBS) --out . \
		--report reports/characterization.md
	$(OVLET) liberty --cell $(FLOP) --corner tt $(FLOP_SAMPLE) --lib-dir lib/sample
	$(OVLET) liberty --cell $(LATCH) --corner tt $(LATCH_SAMPLE) --lib-dir lib/sample

# build of the planted fault in sign-off's copy: CLK to Q of the flop again,
# from an empty cache
fault-q-driver:
	rm -rf build/fault
	OVLET_CACHE=build/fault/cache $(OVLET) characterize --cell $(FLOP) --arc 'CLK->Q' --corner tt \
		--jobs $(JOBS) --index-from . --out . --report build/fault/report.md
