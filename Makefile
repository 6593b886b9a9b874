CONFIG := signoff/chanfilter.toml
SIM := signoff sim $(CONFIG)
BENCHES := tone wakeup code0 tune ac noise iip3 opamp_ac opamp_tran bias r2r pd power
CODE ?=
BW ?= 10
PYTHON ?= $(or $(PYTHON_EXE),python3)
OPAMP_GDS := build/layout/opamp.gds
BIAS_GDS := build/layout/bias.gds
LADDERS := r2r_1136 r2r_2087 r2r_2500 r2r_2995
GDS := $(OPAMP_GDS) $(BIAS_GDS) $(LADDERS:%=build/layout/%.gds)

.PHONY: typ corners tune check test layout layout_png extract model datasheet crossings

# Every target that simulates needs the drawn op-amp core and ladders, which the filter
# benches take from their GDS, so a fresh clone draws them first.
typ: $(GDS)
ifeq ($(CODE),)
	$(SIM) tone --corner tt
	$(SIM) wakeup --corner tt
	$(SIM) tune --corner tt --at map=1
else
	$(SIM) ac --corner tt --samples 0 --at code=$(CODE)
endif

corners: $(GDS)
	for bench in $(BENCHES); do $(SIM) $$bench || exit 1; done
	$(SIM) offset --corner tt --samples 16

tune: $(GDS)
	$(SIM) tune --at bw=$(BW)

check: $(GDS)
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run -j 8 $$config || exit 1; done
	$(MAKE) test

test:
	python3 -m pytest -q tests

# Two runs at once, each in its own folder. A missed row still leaves its figures, so
# the exit status of signoff sim is not used, and the generator fails on any run
# that left no figures or no rows.
crossings: $(GDS)
	rm -rf build/crossings
	python3 doc/crossings.py --list | while read corner bench; do mkdir -p build/crossings/$$corner; echo $$corner $$bench; done | \
	  xargs -P 2 -n 2 sh -c 'signoff sim -j 1 --samples 0 benches/crossings.toml $$1 --corner $$0 --out build/crossings/$$0/$$1 > build/crossings/$$0/$$1.log 2>&1; true'
	python3 doc/crossings.py build/crossings doc/crossings.md

layout:
	$(PYTHON) layout/opamp.py $(OPAMP_GDS)
	$(PYTHON) layout/bias.py $(BIAS_GDS)
	for cell in $(LADDERS); do $(PYTHON) layout/r2r.py $$cell build/layout/$$cell.gds || exit 1; done

$(OPAMP_GDS): layout/opamp.py circuits/opamp.spice
	$(PYTHON) layout/opamp.py $@

$(BIAS_GDS): layout/bias.py layout/opamp.py circuits/bias.spice
	$(PYTHON) layout/bias.py $@

build/layout/r2r_%.gds: layout/r2r.py layout/opamp.py circuits/r2r.spice
	$(PYTHON) layout/r2r.py r2r_$* $@

layout_png: layout
	klayout -zz -r layout/render.py -rd gds=$(OPAMP_GDS) -rd png=doc/opamp_layout.png
	klayout -zz -r layout/render.py -rd gds=build/layout/r2r_2500.gds -rd png=doc/r2r_layout.png
	klayout -zz -r layout/render.py -rd gds=$(BIAS_GDS) -rd png=doc/bias_layout.png

extract: layout
	signoff extract signoff/opamp.toml opamp
	signoff extract signoff/bias.toml bias
	signoff extract signoff/r2r.toml $(LADDERS)

datasheet:
	python3 doc/datasheet.py build/signoff/chanfilter doc

# ss, tt and ff name the slow, typical and fast corners of the configuration; any other
# corner is taken by its own name. The report is printed even when the row is missed.
CORNER ?= tt
MODEL_CORNER := $(or $(if $(filter ss,$(CORNER)),ss_cold),$(if $(filter ff,$(CORNER)),ff_hot),$(CORNER))
model: $(GDS)
	rm -rf build/model/$(MODEL_CORNER)
	$(SIM) model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER); status=$$?; \
	  python3 -m model.report build/model/$(MODEL_CORNER)/spec/model/$(MODEL_CORNER)/model.json && exit $$status
