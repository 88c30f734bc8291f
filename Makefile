# edgeaccess: `make build` writes the default macro's Liberty at tt, `make test` runs the tests.
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
MACRO ?= sky130_sram_1kbyte_1rw1r_32x256_8
CORNER ?= tt_025C_1v80

.PHONY: all build test sample refit keys fresh fullread checkpoints signoff clean

all: build

$(BIN)/edgeaccess: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

build: $(BIN)/edgeaccess
	$(BIN)/python -m edgeaccess build --macro $(MACRO) --corner $(CORNER)

test: $(BIN)/edgeaccess
	$(BIN)/python -m pytest -q

sample: $(BIN)/edgeaccess
	$(BIN)/python -m edgeaccess sample --macro $(MACRO) --corner $(CORNER) $(foreach name,$(DROP),--drop $(name))

refit: $(BIN)/edgeaccess
	$(BIN)/python -m edgeaccess refit --macro $(MACRO) --corner $(CORNER)

keys: $(BIN)/edgeaccess
	$(BIN)/python -m edgeaccess keys --macro $(MACRO) --corner $(CORNER)

fresh: $(BIN)/edgeaccess
	$(BIN)/python -m edgeaccess fresh --macro $(MACRO) --corner $(CORNER)

fullread: $(BIN)/edgeaccess
	$(BIN)/python -m edgeaccess fullread --macro $(MACRO) --corner $(CORNER)

# the benches' check points at a corner whose benches CI does not simulate, recorded through signoff's own
# header, with one run cache for every bench so that their shared grid point is simulated once
CHECKPOINT_BENCHES ?= readpath laws sense stage capacitance period
CHECKPOINT_CONFIG ?= signoff/corners.toml
checkpoints: $(BIN)/edgeaccess
	status=0; for bench in $(CHECKPOINT_BENCHES); do \
		EDGEACCESS_CHECKPOINTS=record EDGEACCESS_CACHE=$(CURDIR)/build/cache signoff sim $(CHECKPOINT_CONFIG) $$bench --corner $(CORNER) || status=1; \
	done; exit $$status

signoff: build
	signoff run signoff/edgeaccess.toml

clean:
	rm -rf build
