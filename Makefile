PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/khuta.toml

.PHONY: all convert check test signoff lock clean

all: rtl

include mk/logic.mk
include mk/layout.mk

# MAIN JOB
convert: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# TESTS
test:
	$(PYTHON) -m pytest -q tests

check: rtl test logic-test logic-reset
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
