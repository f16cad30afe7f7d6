PYTHON ?= python3
VENV ?= build/venv
BIN = $(VENV)/bin
# the package is run as a module from the project's root, so a copy of the
# project (sign-off's fault runs) runs its own code and not the installed tree
OVLET = $(BIN)/python -m ovlet.cli
JOBS ?= $(shell nproc)
SAMPLE = build/sample
FLOP = sg13g2_dfrbp_2
CELLS = sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dfrbpq_1 sg13g2_sdfrbp_1 sg13g2_dllr_1 sg13g2_lgcp_1

CORNERS = tt ss ff sf fs

# fixed sample: one cell rebuilt at each corner, with its clock arc, one
# constraint table and the capacitance, leakage and pin energy that every run
# makes; sized so that CI stays under 45 minutes on two cores
SAMPLE_tt = sg13g2_dfrbp_2
SAMPLE_ss = sg13g2_dlhq_1
SAMPLE_ff = sg13g2_lgcp_1
SAMPLE_sf = sg13g2_dfrbpq_1
SAMPLE_fs = sg13g2_dllr_1
SAMPLE_sg13g2_dfrbp_2 = --arc 'CLK->Q' --arc setup_rising:D
SAMPLE_sg13g2_dlhq_1 = --arc 'GATE->Q' --arc hold_falling:D
SAMPLE_sg13g2_dfrbpq_1 = --arc 'CLK->Q' --arc recovery_rising:RESET_B
SAMPLE_sg13g2_dllr_1 = --arc 'GATE_N->Q' --arc setup_rising:D
SAMPLE_sg13g2_lgcp_1 = --arc 'CLK->GCLK' --arc setup_rising:GATE
# the clock arc of each sampled cell, checked at its unseen points
UNSEEN_sg13g2_dfrbp_2 = --arc 'CLK->Q'
UNSEEN_sg13g2_dlhq_1 = --arc 'GATE->Q'
UNSEEN_sg13g2_dfrbpq_1 = --arc 'CLK->Q'
UNSEEN_sg13g2_dllr_1 = --arc 'GATE_N->Q'
UNSEEN_sg13g2_lgcp_1 = --arc 'CLK->GCLK'

# delay arcs of every cell, played back at tt into the two receivers
PLAYBACK_sg13g2_dfrbp_2 = --arc 'CLK->Q' --arc 'CLK->Q_N' --arc 'RESET_B->Q'
PLAYBACK_sg13g2_dlhq_1 = --arc 'GATE->Q' --arc 'D->Q'
PLAYBACK_sg13g2_dfrbpq_1 = --arc 'CLK->Q' --arc 'RESET_B->Q'
PLAYBACK_sg13g2_sdfrbp_1 = --arc 'CLK->Q'
PLAYBACK_sg13g2_dllr_1 = --arc 'GATE_N->Q' --arc 'GATE_N->Q_N' --arc 'D->Q'
PLAYBACK_sg13g2_lgcp_1 = --arc 'CLK->GCLK'

export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: demo test venv unit sample unseen coupled-net signoff pending clean characterize unseen-all constraints-all fault-q-driver wire-report crossover-report \
	coupled-net-report check-miller check-opensta playback fault-ecsm-swap check-playback-flop recordings \
	recordings-rebuild cuts update constraint-index

demo: venv
	$(OVLET)

test: venv unit sample unseen recordings-rebuild coupled-net playback signoff pending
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
define sample_cell
@echo "== sample $(2) $(1) $$(date +%T)"
OVLET_CACHE=$(SAMPLE)/cache $(OVLET) characterize --cell $(1) $(SAMPLE_$(1)) --corner $(2) --jobs $(JOBS) \
	--index-from . --out $(SAMPLE) --report $(SAMPLE)/$(2)-$(1).md

endef

sample:
	@echo "== sample $$(date +%T)"
	rm -rf $(SAMPLE)
	$(foreach corner,$(CORNERS),$(foreach cell,$(SAMPLE_$(corner)),$(call sample_cell,$(cell),$(corner))))

# committed tables of the sample's clock arcs against direct runs at points
# that no characterisation simulated, from an empty cache
define unseen_cell
$(OVLET) check unseen signoff/pending --cell $(1) $(UNSEEN_$(1)) --corner $(2) --jobs $(JOBS) \
	--cache build/unseen/cache --run-root build/unseen --csv build/unseen/$(2)-$(1).csv

endef

unseen:
	@echo "== unseen $$(date +%T)"
	rm -rf build/unseen
	$(foreach corner,$(CORNERS),$(foreach cell,$(SAMPLE_$(corner)),$(call unseen_cell,$(cell),$(corner))))

# the coupled-net comparison matrix against direct runs, from an empty cache;
# refused cases must stand on the pending list under their key
COUPLED = $(OVLET) check coupled-net signoff/pending --jobs $(JOBS)

coupled-net:
	@echo "== coupled-net $$(date +%T)"
	rm -rf build/coupled
	$(COUPLED) --cache build/coupled/cache --run-root build/coupled --report build/coupled/coupled-net.md

# one arc's stage recordings rebuilt from an empty cache and held to the committed ones
recordings-rebuild:
	@echo "== recordings-rebuild $$(date +%T)"
	rm -rf build/record
	$(OVLET) record --cell $(FLOP) --arc 'CLK->Q' --corner tt --compare --jobs $(JOBS) \
		--cache build/record/cache --run-root build/record

# ECSM playback of the sample's delay arcs at tt, from an empty cache
define playback_cell
$(OVLET) playback --cell $(1) $(PLAYBACK_$(1)) --corner tt --jobs $(JOBS) \
	--cache build/playback/cache --run-root build/playback --csv build/playback/$(1).csv

endef

playback:
	@echo "== playback $$(date +%T)"
	rm -rf build/playback
	$(foreach cell,$(CELLS),$(call playback_cell,$(cell)))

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

# offline run that makes the committed ecsm/ and lib/ files of one corner
# (CORNER=ss), and the sample views that the CI rebuild is held to
CORNER ?= tt
define sample_views
$(OVLET) liberty --cell $(1) --corner $(2) $(SAMPLE_$(1)) --lib-dir lib/sample

endef

characterize: venv
	$(OVLET) characterize $(foreach cell,$(CELLS),--cell $(cell)) --corner $(CORNER) --jobs $(JOBS) --out . \
		--report reports/characterization-$(CORNER).md
	$(foreach cell,$(SAMPLE_$(CORNER)),$(call sample_views,$(cell),$(CORNER)))

# offline run that grows the constraint index of every cell's committed model
# at one corner (CORNER=ss) where interpolation misses, and writes its report
# and the corner's sample view again
constraint-index: venv
	$(OVLET) characterize $(foreach cell,$(CELLS),--cell $(cell)) --corner $(CORNER) --update constraints \
		--jobs $(JOBS) --out . --report reports/constraint-index-$(CORNER).md
	$(foreach cell,$(SAMPLE_$(CORNER)),$(call sample_views,$(cell),$(CORNER)))

# offline run that makes some parts of one cell's committed models again at
# every corner (CELL=sg13g2_sdfrbp_1 PARTS='energy:D energy:SCD') and keeps
# the rest of each file, then writes the cell's sample view again
update: venv
	$(OVLET) characterize --cell $(CELL) $(foreach corner,$(CORNERS),--corner $(corner)) \
		$(foreach part,$(PARTS),--update $(part)) --jobs $(JOBS) --out .
	$(foreach corner,$(CORNERS),$(if $(filter $(CELL),$(SAMPLE_$(corner))),$(call sample_views,$(CELL),$(corner))))

# every unseen point of every table at every corner, the offline run of the gate
unseen-all: venv
	rm -rf build/unseen-all
	$(foreach corner,$(CORNERS),$(OVLET) check unseen signoff/pending --corner $(corner) --jobs $(JOBS) \
		--cache build/unseen-all/cache --run-root build/unseen-all --csv build/unseen-all/$(corner).csv
	)

# every constraint and pulse-width table of every cell and corner, searched
# at points off its written index
constraints-all: venv
	rm -rf build/constraints-all
	$(foreach corner,$(CORNERS),$(OVLET) check constraints signoff/pending --corner $(corner) --jobs $(JOBS) \
		--cache build/constraints-all/cache --run-root build/constraints-all --csv build/constraints-all/$(corner).csv
	)

# offline run that makes the committed stage recordings ecsm/<corner>/<cell>.stage.json
# of every delay arc, and their report
recordings: venv
	rm -rf build/recordings
	$(OVLET) record $(foreach corner,$(CORNERS),--corner $(corner)) --jobs $(JOBS) --spread \
		--cache build/recordings/cache --run-root build/recordings --report reports/stage-recordings.md

# offline study of the stage-mode cuts of every output; fails where the cell
# table's cut is not the one the study picks
cuts: venv
	rm -rf build/cuts
	$(OVLET) check cuts signoff/pending --jobs $(JOBS) --cache build/cuts/cache --run-root build/cuts \
		--report reports/cuts.md

# one core, so the report's CPU times are those of a single solve
wire-report: venv
	OMP_NUM_THREADS=1 $(OVLET) cap --report reports/wire-capacitance.md

# the offline crossover convergence study, on one core; it also writes the
# converged values that CI's coarse solve is held to
crossover-report: venv
	OMP_NUM_THREADS=1 taskset -c 0 $(OVLET) cap --crossover-report reports/crossover.md \
		--record tests/cases/crossover_converged.json

# build of the planted fault in sign-off's copy: CLK to Q of the flop again,
# from an empty cache
fault-q-driver:
	rm -rf build/fault
	OVLET_CACHE=build/fault/cache $(OVLET) characterize --cell $(FLOP) --arc 'CLK->Q' --corner tt \
		--jobs $(JOBS) --index-from . --out . --report build/fault/report.md

# the committed report of the comparison and of the playback of every delay
# arc at tt, each from an empty cache
coupled-net-report: venv
	rm -rf build/coupled-report build/playback-all
	$(COUPLED) --cache build/coupled-report/cache --run-root build/coupled-report --report reports/coupled-net.md
	$(OVLET) playback --corner tt --jobs $(JOBS) --cache build/playback-all/cache --run-root build/playback-all \
		--csv build/playback-all/tt.csv --report build/playback-all/playback.md
	cat build/playback-all/playback.md >> reports/coupled-net.md

# command of the planted Miller fault: the Miller mode on the coupling-dominated
# geometry, which fails on the patched copy
check-miller:
	rm -rf build/miller
	$(COUPLED) --kinds miller --geometry coupling --cache build/miller/cache --run-root build/miller

# command of the planted SPEF fault: OpenSTA reading the coupling geometry's
# SPEF files, whose quiet cases fail on the patched copy
check-opensta:
	rm -rf build/opensta
	$(COUPLED) --kinds opensta --geometry coupling --cache build/opensta/cache --run-root build/opensta

# build and command of the planted ECSM fault: the flop's CLK to Q tables
# written again from an empty cache, then played back
fault-ecsm-swap:
	rm -rf build/fault-ecsm
	OVLET_CACHE=build/fault-ecsm/cache $(OVLET) characterize --cell $(FLOP) --arc 'CLK->Q' --corner tt \
		--jobs $(JOBS) --index-from . --out . --report build/fault-ecsm/report.md

check-playback-flop:
	rm -rf build/playback-flop
	$(OVLET) playback --cell $(FLOP) --arc 'CLK->Q' --corner tt --jobs $(JOBS) \
		--cache build/playback-flop/cache --run-root build/playback-flop
