# alpfold: benches, measurements and sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

JOBS ?= 3

.PHONY: stage test setup measure-tests signoff pending levels steady clean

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

# long runs outside CI, JOBS simulations at a time
levels: setup
	$(PYTHON) benches/levels.py --jobs $(JOBS)

steady: setup
	$(PYTHON) benches/steady.py --jobs $(JOBS)

clean:
	rm -rf build
