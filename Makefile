PYTHON ?= python3
CONFIG := signoff/tokl1fe.toml

.PHONY: setup test gds extracted layout-png conversion signoff crossings clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --editable ".[test]"

test: setup
	$(PYTHON) -m pytest -q

gds:
	$(PYTHON) layout/draw.py build/gds

# extracted netlists of the drawn blocks for tokl1fe.toml, parallel fingers merged; Magic's
# netlist comes through the block's own configuration, which names no extracted file
extracted: gds
	signoff extract signoff/ptat_bias.toml ptat_bias
	$(PYTHON) -m tokl1fe.reduce build/extracted/ptat_bias.spice build/reduced/ptat_bias.spice

layout-png: gds
	$(PYTHON) layout/render.py build/gds/ptat_bias.gds doc/layout_ptat_bias.png

conversion: setup extracted
	signoff sim $(CONFIG) conversion --corner tt

signoff: setup extracted
	signoff run $(CONFIG)

# each block's short benches at the crossings of the ranges, outside CI; a missed row is
# written into the table rather than stopping the target
CROSSING_CORNERS := slow_cold,slow_hot_low,fast_hot_low,fast_cold_high,slow_cold_fast_passives,fast_hot_slow_passives
CROSSING_BENCHES := lna_noise input_match stability bias_loop startup headroom mixer_alone
JOBS ?= 8

crossings: setup
	mkdir -p build
	-signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(JOBS) --out build/crossings > build/crossings.log 2>&1
	tail -n 40 build/crossings.log
	$(PYTHON) -m tokl1fe.crossings build/crossings/spec/values.csv \
		--commit "$$(git describe --always --dirty)" --output doc/crossings.rst

clean:
	rm -rf build
