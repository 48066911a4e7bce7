# Bielt: the designer's verbs. Each target does its own set-up.
#   make conv      the conversion at typical: conversion gain and supply current
#   make test      the measurements' known-answer tests (pytest)
#   make logic     the sequencer's self-checking bench and reset test (Icarus)
#   make blocks    the block benches outside the rows, at tt (build/blocks/)
#   make corners   the block benches at the corners and crossings
#   make signoff   the whole sign-off (signoff run), every configuration in signoff/
#   make clean
SHELL := /bin/bash
PY := build/py/bin/python
CORNER ?= tt

.PHONY: setup rtl conv test logic blocks corners signoff clean

setup: build/py/.done
build/py/.done: requirements.txt
	python3 -m venv build/py
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/sequencer.vvp
build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/sequencer.sv

conv: setup rtl
	signoff sim signoff/bielt.toml conv --corner $(CORNER) | tee build/conv-$(CORNER).log | grep -E '^(gain_db|idd_ma) ='

test: setup
	$(PY) -m pytest -q tests

logic:
	sh rtl/run_bench.sh

BLOCKS := rectifier_law rectifier_offset comparator attenuator conv_cell sequencer_cosim
blocks: setup rtl
	@for b in $(BLOCKS); do echo "== $$b ($(CORNER))"; \
	  tools/spicerun benches/blocks/$$b.sp --corner $(CORNER) -o build/blocks/$$b-$(CORNER) || exit 1; \
	  grep -E '^[a-z_0-9]+ += ' build/blocks/$$b-$(CORNER)/run.log; done

corners:
	@for c in tt ss_hot ss_cold ff_cold; do $(MAKE) --no-print-directory blocks CORNER=$$c || exit 1; done

signoff: setup rtl
	@for f in signoff/*.toml; do case $$f in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$f"; signoff run $$f || exit 1; done

clean:
	rm -rf build
