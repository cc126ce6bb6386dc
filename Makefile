PYTHON ?= python3
CONFIG := signoff/tokl1fe.toml

.PHONY: setup test conversion signoff clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --editable ".[test]"

test: setup
	$(PYTHON) -m pytest -q

conversion: setup
	signoff sim $(CONFIG) conversion --corner tt

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
