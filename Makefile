PYTHON ?= python3
VENV ?= build/venv
BIN = $(VENV)/bin
JOBS ?= $(shell nproc)
SAMPLE = build/sample
CELLS = --cell sg13g2_dfrbp_2 --cell sg13g2_dlhq_1

export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: demo test venv unit sample signoff pending clean characterize

demo: venv
	$(BIN)/ovlet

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
# the committed files by [[rebuilt]]
sample:
	@echo "== sample $$(date +%T)"
	rm -rf $(SAMPLE)
	OVLET_CACHE=$(SAMPLE)/cache $(BIN)/ovlet characterize $(CELLS) --corner tt --jobs $(JOBS) \
		--index-from . --out $(SAMPLE) --report $(SAMPLE)/report.md

signoff:
	@echo "== signoff $$(date +%T)"
	signoff run signoff/ovlet.toml | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

pending:
	@echo "== pending $$(date +%T)"
	@echo "signoff/pending:"
	@cat signoff/pending
	$(BIN)/ovlet check pending signoff/pending

clean:
	rm -rf build

# offline run that makes the committed ecsm/ and lib/ files
characterize: venv
	$(BIN)/ovlet characterize $(CELLS) --corner tt --jobs $(JOBS) --out . \
		--report reports/characterization.md
