CONFIG := signoff/chanfilter.toml
SIM := signoff sim $(CONFIG)
BENCHES := tone wakeup tune ac noise iip3 opamp_ac bias r2r pd power
CODE ?=
BW ?= 10

.PHONY: typ corners tune check test layout extract model datasheet crossings

typ:
ifeq ($(CODE),)
	$(SIM) tone --corner tt
	$(SIM) wakeup --corner tt
	$(SIM) tune --corner tt --at map=1
else
	$(SIM) ac --corner tt --at code=$(CODE)
endif

corners:
	for bench in $(BENCHES); do $(SIM) $$bench || exit 1; done
	$(SIM) offset --corner tt --samples 16

tune:
	$(SIM) tune --at bw=$(BW)

check:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done
	$(MAKE) test

test:
	python3 -m pytest -q tests

# Parts not built yet. Each stands in signoff/pending.
layout extract model datasheet crossings:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 2
