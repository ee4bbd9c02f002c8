# utmost-fin: `make run` for the main job, `make test` for every test and check
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)

.PHONY: setup run test sample clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]' --config-settings editable_mode=compat
	touch $@

setup: $(VENV)/.installed

run: setup
	$(BIN)/utmost-fin tables --corner TT --type nmos --l-span 0.8:1.4 --nfin 2,4 --jobs $(JOBS)
	$(BIN)/utmost-fin tables --corner TT --type pmos --l-span 0.8:1.4 --nfin 2,4 --jobs $(JOBS)
	$(BIN)/utmost-fin equiv tests/cases/neck_right.json --jobs $(JOBS)
	$(BIN)/utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --jobs $(JOBS)

sample: setup
	JOBS=$(JOBS) bash scripts/sample.sh

test: setup
	JOBS=$(JOBS) bash scripts/test.sh

clean:
	rm -rf build
