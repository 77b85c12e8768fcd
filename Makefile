# alpfold: benches, measurements and sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: stage test setup measure-tests signoff pending clean

# main bench at tt, figures printed
stage: setup
	signoff sim signoff/alpfold.toml stage_step --corner tt

test: setup measure-tests signoff pending

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
