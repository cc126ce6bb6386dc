PYTHON ?= python3
CONFIG := signoff/tokl1fe.toml

.PHONY: setup test model gds extracted conversion iip3 iq_mismatch signoff crossings characteristics plots clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --editable ".[test]"

test: setup
	$(PYTHON) -m pytest -q

# the Verilog-A model, which every tokl1fe.toml run loads
model: build/tokl1fe.osdi

build/tokl1fe.osdi: model/tokl1fe.va
	mkdir -p build
	openvaf $< -o $@

# drawn cells, built from their scripts; every configuration reads them from build/gds
DRAWN := lna ptat_bias
GDS := $(DRAWN:%=build/gds/%.gds)

gds: $(GDS)

build/gds/%.gds: layout/draw.py layout/%.py
	$(PYTHON) layout/draw.py build/gds $*

# extracted netlists for tokl1fe.toml, with shorted dummies dropped and parallel fingers
# merged; Magic's netlist comes through each block's own configuration, which names no
# extracted file
extracted: gds
	for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml $$cell && \
		$(PYTHON) -m tokl1fe.reduce build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

doc/layout_%.png: build/gds/%.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $@

conversion: setup model extracted
	signoff sim $(CONFIG) conversion --corner tt

# two-tone intercept of the whole front end on transistors at every corner, at two tone levels so
# that the 3:1 slope shows; outside CI (six runs of about half an hour each)
iip3: setup model extracted
	signoff sim linearity/iip3.toml iip3 --corner tt,slow_cold,fast_hot --at tone_dbm=-40,-34 -j 3 --out build/iip3

# the conversion with mismatch at tt, eight samples, outside CI (each sample is a whole
# conversion run, about half an hour)
IQ_SAMPLES ?= 8
IQ_JOBS ?= 3
IQ_LABEL ?= make iq_mismatch on commit $(REVISION), extracted LNA and bias

iq_mismatch: setup model extracted
	signoff sim balance/iq_mismatch.toml iq_balance --corner tt --samples $(IQ_SAMPLES) -j $(IQ_JOBS) \
		--out build/iq_mismatch
	$(PYTHON) -m tokl1fe.iq_balance build/iq_mismatch/spec/iq_balance --label "$(IQ_LABEL)" \
		--output doc/iq_mismatch.inc

signoff: setup model extracted
	signoff run $(CONFIG)

# each block's short benches at the crossings of the ranges, outside CI; a missed row is
# written into the table rather than stopping the target
CROSSING_CORNERS := slow_cold,slow_hot_low,fast_hot_low,fast_cold_high,slow_cold_fast_passives,fast_hot_slow_passives
CROSSING_BENCHES := lna_noise input_match stability bias_loop startup headroom mixer_alone quadrature divider_sensitivity
JOBS ?= 8

crossings: setup model extracted
	mkdir -p build
	-signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(JOBS) --out build/crossings > build/crossings.log 2>&1
	tail -n 40 build/crossings.log
	$(PYTHON) -m tokl1fe.crossings build/crossings/spec/values.csv \
		--commit "$$(git describe --always --dirty)" --output doc/crossings.rst

# datasheet table from the signoff run in build/signoff and the crossings run, outside CI;
# give each run's label when it was not made from this commit, as in
# make characteristics SIGNOFF_RUN="CI run of commit abc1234, extracted LNA and bias"
REVISION = $(shell git describe --always --dirty)
SIGNOFF_RUN ?= signoff run of commit $(REVISION), extracted LNA and bias
CROSSINGS_RUN ?= crossings run of commit $(REVISION), schematic

characteristics:
	$(PYTHON) -m tokl1fe.datasheet --output doc/characteristics.inc \
		--config signoff/tokl1fe.toml --config signoff/lna.toml --config signoff/ptat_bias.toml \
		--run signoff/tokl1fe.toml build/signoff/tokl1fe/spec/values.csv "$(SIGNOFF_RUN)" \
		--run signoff/lna.toml build/signoff/lna/spec/values.csv "$(SIGNOFF_RUN)" \
		--run signoff/ptat_bias.toml build/signoff/ptat_bias/spec/values.csv "$(SIGNOFF_RUN)" \
		--run crossings/crossings.toml build/crossings/spec/values.csv "$(CROSSINGS_RUN)"

# the datasheet's curves from the sweeps of plots/plots.toml, and the pre-trim samples and
# fitted model of a signoff run, by default the one that `make signoff` leaves; outside CI
PLOT_CORNERS := tt,slow_cold,fast_hot
PLOT_BENCHES := input_match_sweep lna_noise_sweep lna_current_temperature
PLOT_JOBS ?= 2
PRETRIM_RUN ?= build/signoff/tokl1fe
MODEL_RUN ?= build/signoff/tokl1fe
MODEL_LABEL ?= signoff run of commit $(REVISION)

plots: setup model extracted
	$(PYTHON) -m pip install --no-cache-dir --quiet --editable ".[test,plots]"
	signoff sim plots/plots.toml $(PLOT_BENCHES) --corner $(PLOT_CORNERS) -j $(PLOT_JOBS) --out build/plots
	$(PYTHON) -m tokl1fe.plots build/plots $(PRETRIM_RUN) --commit "$$(git describe --always --dirty)" --output doc
	$(PYTHON) -m tokl1fe.model_curve $(MODEL_RUN) --label "$(MODEL_LABEL)" --output doc/plot_conversion_if.png

clean:
	rm -rf build
