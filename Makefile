# Amtail make targets

PYTHON ?= python3
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk

.PHONY: setup flow test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"

flow: setup
	$(PYTHON) -m amtail run --profile ci --jobs $(JOBS)

# Run the sign-off beside the tests, because the tests keep one core busy and on two cores the two in
# turn take CI past its 60 minutes. Its output is printed whole after the tests.
test: flow
	@signoff run signoff/amtail.toml > build/signoff.out 2>&1 & signoff=$$!; \
	echo "$(PYTHON) -m pytest -v -s -p no:cacheprovider --durations=25"; \
	$(PYTHON) -m pytest -v -s -p no:cacheprovider --durations=25; tests=$$?; \
	wait $$signoff; verdict=$$?; \
	echo "signoff run signoff/amtail.toml"; cat build/signoff.out; \
	test $$tests -eq 0 && test $$verdict -eq 0
