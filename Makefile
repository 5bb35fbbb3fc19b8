# Amtail make targets

PYTHON ?= python3
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk

.PHONY: setup flow test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"

flow: setup
	$(PYTHON) -m amtail run --profile ci --jobs $(JOBS)

test: flow
	$(PYTHON) -m pytest -v -s -p no:cacheprovider --durations=25
	signoff run signoff/amtail.toml
