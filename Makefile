# Bielt: the designer's verbs. Each target does its own set-up.
#   make conv      the conversion at typical: conversion gain and supply current
#   make test      the measurements' known-answer tests (pytest)
#   make logic     the sequencer's self-checking bench and reset test (Icarus), both forms
#   make layout    draws the Gilbert core in Magic (build/layout/gilbert_core.gds)
#   make blocks    the block benches outside the rows, at tt (build/blocks/)
#   make corners   the block benches at the four corners
#   make crossings the blocks' shortest benches at the crossings (build/crossings/)
#   make records   the review's whole-IP runs outside CI (build/records/): bist with the
#                  LO stopped and with IBIAS absent, bist_low with the RF pins terminated,
#                  and bist from power-up (every node at 0 V, TEST_EN 1 us later)
#   make faults    the spot-defect campaign on the Gilbert core outside CI (build/faults/):
#                  shorts, 1 kohm bridges and opens, each run through bist at tt, and a DC test
#   make signoff   the whole sign-off (signoff run), every configuration in signoff/
#   make model     the behavioural model compiled by OpenVAF (build/model/bielt_mixer.osdi)
#   make model-sweep  the model's two-tone over input power at tt, outside CI
#                  (build/model-sweep/model_sweep_tt.csv)
#   make two-tone  the mixer path's two-tone over input power at tt beside the model's,
#                  outside CI (build/two-tone/two_tone_tt.csv)
#   make plots     the datasheet's plots (doc/*.png) from the run records
#   make iq        the I/Q pair converting at CORNER (signoff/bielt_iq.toml): each channel's
#                  gain, imbalance, quadrature, image rejection and supply current
#   make iq-blocks the pair's block benches (divider, buffer, bias, LO detector) at the four corners
#   make iq-duty   the iq bench with LO2 at 49.5% and 50.5% duty, at tt
#   make iq-crossings the iq bench and the pair's block benches at the crossings
#   make iq-records the pair's self-test outside CI (build/iq-records/): at the other
#                  corners, with the tone 10 dB lower, with LO2 absent, with IBIAS absent,
#                  from power-up, and with a bridge across one channel's Gm drains
#   make clean
SHELL := /bin/bash
PY := build/py/bin/python
CORNER ?= tt
J ?= 4
# the power-up record: TEST_EN 1 us after power-up, so its run is 0.94 us longer
POWER_UP_STOP := 3.0u
POWER_UP_FROM := 2.85u
# the pair's: TEST_EN at 1 us, the tone on at ~1.93 us, DONE at ~2.89 us
IQ_POWER_UP_STOP := 2.92u
IQ_POWER_UP_FROM := 1.90u

.PHONY: setup rtl conv test logic layout blocks corners crossings records faults signoff model model-sweep two-tone plots iq iq-blocks iq-duty iq-crossings iq-records clean

setup: build/py/.done
build/py/.done: requirements.txt
	python3 -m venv build/py
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the sequencer's two forms as Icarus images for the whole-IP decks (d_cosim):
# `sequencer` for bielt, `sequencer_iq` for bielt_iq
rtl: build/rtl/sequencer.vvp build/rtl/sequencer_iq.vvp
build/rtl/%.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s $* -o $@ rtl/sequencer.sv

# The figures come from what the run writes: the conv bench's post step (meas.conv) prints
# gain_db and idd_ma in the corner's post.log; a run that leaves either unread fails.
CONV_OUT = build/conv/$(CORNER)
conv: setup rtl layout
	rm -rf $(CONV_OUT) && mkdir -p $(dir $(CONV_OUT))
	signoff sim signoff/bielt.toml conv --corner $(CORNER) --out $(CONV_OUT) > $(CONV_OUT).log 2>&1 || { tail -20 $(CONV_OUT).log; exit 1; }
	@awk -F' = ' '$$1 == "gain_db" { g = $$2 } $$1 == "idd_ma" { i = $$2 } \
	  END { if (g == "" || i == "") { print "conv: no gain or supply current in the record of the run"; exit 1 } \
	        printf "conversion gain %.2f dB, supply current %.3f mA (%s, schematic blocks with the drawn core extracted; run in %s)\n", g, i, corner, out }' \
	  corner=$(CORNER) out=$(CONV_OUT) $(CONV_OUT)/spec/conv/$(CORNER)/post.log

test: setup
	$(PY) -m pytest -q tests

logic:
	sh rtl/run_bench.sh
	sh rtl/run_bench.sh iq

# The drawn Gilbert core: Magic draws it from the kit's device generators and writes
# build/layout/gilbert_core.gds (never committed); signoff checks and extracts it.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Its extraction for the rows (capacitance only) has each device's fingers joined
# (layout/merge_fingers.py): Magic writes one device a finger, 146 in all, and the
# whole-IP benches ran 1.56 times longer on them (conv at tt, 134 s against 86 s).
layout: build/layout/gilbert_core.gds build/layout/gilbert_core.pex.spice
build/layout/gilbert_core.gds: layout/gilbert_core.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gilbert_core.tcl < /dev/null
	test -s $@
build/layout/gilbert_core.pex.spice: build/layout/gilbert_core.gds layout/extract.tcl layout/merge_fingers.py src/gilbert_core.sp
	rm -f build/layout/gilbert_core.magic.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl < /dev/null > extract.log 2>&1
	test -s build/layout/gilbert_core.magic.spice
	python3 layout/merge_fingers.py build/layout/gilbert_core.magic.spice src/gilbert_core.sp $@

# Block benches: [[bench]] entries of signoff/bielt.toml with no row, run by signoff sim on
# the schematics (--schematic: conv_cell probes the core's devices by name, which the
# extracted core does not keep); figures on signoff sim's last lines, decks and logs in
# build/blocks/.
BLOCKS := rectifier_law rectifier_offset comparator attenuator port_load conv_cell if_buffer sequencer_cosim
blocks: setup rtl
	signoff sim signoff/bielt.toml $(BLOCKS) --schematic --corner $(CORNER) -j $(J) --out build/blocks/$(CORNER)

corners: setup rtl
	signoff sim signoff/bielt.toml $(BLOCKS) --schematic --corner tt,ss_hot,ss_cold,ff_cold -j $(J) --out build/blocks/corners

# The crossings (outside CI): each block's shortest bench at the points that the
# specification's ranges allow beyond the corner table: slow and cold at both supply
# ends, fast and hot at low supply, and passives against transistors (fast devices with
# high resistors and capacitors, slow devices with low ones) at both ends.
# benches/crossings.toml adds the two passive-skewed corners; each point is
# NAME:CORNER:VDD:TEMP. The block benches run on the schematics, then conv (the whole IP
# with the drawn core extracted) at the same point. Figures in build/crossings/NAME/ and
# build/crossings/NAME-conv/, recorded in docs/blocks.md.
XBLOCKS := conv_cell if_buffer attenuator rectifier_law comparator sequencer_cosim
CROSSINGS := slow_cold_lo:ss_cold:1.62:-40 slow_cold_hi:ss_cold:1.98:-40 \
  fast_hot_lo:ff_cold:1.62:125 ffrh_hot_lo:ff_rhigh:1.62:125 ffrh_cold_hi:ff_rhigh:1.98:-40 \
  ssrl_hot_lo:ss_rlow:1.62:125 ssrl_cold_hi:ss_rlow:1.98:-40
# Every point runs even when one bench fails there (a voided measure, a crash); the target
# then lists the failed runs and exits 1.
crossings: setup rtl layout
	@failed=""; for x in $(CROSSINGS); do IFS=: read n c v t <<< "$$x"; echo "== crossing $$n: $$c at $$v V, $$t C"; \
	  signoff sim benches/crossings.toml $(XBLOCKS) --schematic --corner $$c --at vdd=$$v --at temp=$$t -j $(J) \
	    --out build/crossings/$$n || failed="$$failed $$n(blocks)"; \
	  signoff sim benches/crossings.toml conv --corner $$c --at vdd=$$v --at temp=$$t \
	    --out build/crossings/$$n-conv || failed="$$failed $$n(conv)"; done; \
	if [ -n "$$failed" ]; then echo "crossings: runs that failed:$$failed"; exit 1; fi

# Each record is a bench of CI changed by one stated substitution (sed), written to
# build/records/ with a first line that says so, listed in a configuration there that
# includes signoff/bielt.toml, and run through signoff sim at $(CORNER); meas.signature
# reads its signature.
REC := build/records
RECORDS := bist_no_lo bist_no_ibias bist_low_rf_terminated bist_power_up
records: setup rtl layout
	mkdir -p $(REC)
	sed 's/^Vlop lops 0 PULSE.*/Vlop lops 0 0/; s/^Vlon lons 0 PULSE.*/Vlon lons 0 0/' benches/common/pins.sp > $(REC)/pins_no_lo.sp
	sed 's/^Ibias 0 ibs .*/Ibias 0 ibs 0/' benches/common/pins.sp > $(REC)/pins_no_ibias.sp
	{ echo '* bist with the LO stopped (generated by make records from benches/bist.sp)'; \
	  sed '1d; s#benches/common/pins.sp#$(REC)/pins_no_lo.sp#' benches/bist.sp; } > $(REC)/bist_no_lo.sp
	{ echo '* bist with IBIAS absent (generated by make records from benches/bist.sp)'; \
	  sed '1d; s#benches/common/pins.sp#$(REC)/pins_no_ibias.sp#' benches/bist.sp; } > $(REC)/bist_no_ibias.sp
	{ echo '* bist_low with the RF pins terminated in 100 ohm differential (generated by make records from benches/bist_low.sp)'; \
	  sed '1d; s#^Rte tes test_en 50#Rte tes test_en 50\nRrfterm rfp rfn 100#' benches/bist_low.sp; } > $(REC)/bist_low_rf_terminated.sp
	{ echo '* bist from power-up: every node at 0 V, IBIAS ramping from 0, TEST_EN at 1 us (generated by make records from benches/bist.sp)'; \
	  sed '1d; /^\.ic /d; /floating gates at VSS at the start/d; s#^\.param ib0=100u#.param ib0=0#; s#PWL(0 0 60n 0 60.1n {vdd})#PWL(0 0 1u 0 1.0001u {vdd})#; s#^tran 10p \([0-9.]*\)u \([0-9.]*\)u 10p$$#tran 10p $(POWER_UP_STOP) $(POWER_UP_FROM) 10p uic#' benches/bist.sp; } > $(REC)/bist_power_up.sp
	grep -q ' uic$$' $(REC)/bist_power_up.sp
	{ echo 'include = "signoff/bielt.toml"'; for r in $(RECORDS); do \
	  printf '[[bench]]\nname = "%s"\ndeck = "$(REC)/%s.sp"\npost = "$(PY) -m meas.signature"\nminutes = 60\n' $$r $$r; done; } > $(REC)/records.toml
	signoff sim $(REC)/records.toml $(RECORDS) --corner $(CORNER) -j $(J) --out $(REC)/$(CORNER)

# The spot-defect campaign (tools/faults.py): from src/gilbert_core.sp, a 1 ohm short and a
# 1 kohm bridge across each terminal pair of each core device, an open (1 Gohm in series)
# at each terminal, and each gate open also pulled to VSS and to VDD through 100 kohm,
# collapsed into classes of identical faulted netlists; each class on copies in
# build/faults/CLASS/ through signoff sim (--schematic): the analog IP's operating point at
# tt (test mode off) against the good parts' windows (four corners, 20 mismatch samples),
# bist at tt, and conv at tt and ss_hot where the signature misses. J classes at a time, one
# ngspice thread each; a finished class is not run again. Run it in a tree that nobody
# edits meanwhile: a class whose circuit changed during its runs gets no result. FAULTS_LIMIT=N runs
# N classes beyond the fault-free and named ones, FAULTS_ONLY=A,B those classes. Writes
# build/faults/summary.md and table.csv; exits non-zero if a run gave no result.
FAULTS_LIMIT ?=
FAULTS_ONLY ?=
faults: setup rtl
	$(PY) tools/faults.py run -j $(J) $(if $(FAULTS_LIMIT),--limit $(FAULTS_LIMIT)) $(if $(FAULTS_ONLY),--only $(FAULTS_ONLY))

signoff: setup rtl layout
	@for f in signoff/*.toml; do case $$f in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$f"; signoff run $$f || exit 1; done

# The behavioural model: OpenVAF compiles model/bielt_mixer.va for ngspice (never
# committed). The model bench runs this target itself; the rename keeps benches at several
# corners from reading a half-written file.
model: build/model/bielt_mixer.osdi
build/model/bielt_mixer.osdi: model/bielt_mixer.va
	mkdir -p build/model
	openvaf model/bielt_mixer.va -o $@.$$$$.tmp >&2 && mv $@.$$$$.tmp $@

# The model's two-tone over input power (outside CI): the model bench fits the model at tt
# from its block runs, then runs pairs of two-tone runs of the model alone (2.408 and
# 2.412 GHz, the second pair member with 2.408 GHz inverted) from -40 to -10 dBm a tone. The
# CSV holds the model's input, IF tone, IM3, IM2 and intercepts (dBm in 100 ohm), not the
# transistors', and marks each point where the model is outside what its fit covers.
# A record of the model bench at tt: $(1) its folder, $(2) the bench's name, $(3) the bench's
# option, $(4) the CSV that it writes in the folder; a configuration that includes
# signoff/bielt.toml lists the command bench, and signoff sim runs it.
define MODEL_RECORD
mkdir -p $(1)
printf 'include = "signoff/bielt.toml"\n[[bench]]\nname = "$(2)"\ncommand = "$(PY) -m model.bench $(3) $(CURDIR)/$(1)/$(4)"\ncell = ["gilbert_core", "rf_port", "tail_mirror", "if_buffer"]\n' > $(1)/$(2).toml
signoff sim $(1)/$(2).toml $(2) --corner tt --out $(1)/tt
test -s $(1)/$(4)
endef

MSWEEP := build/model-sweep
model-sweep: setup layout model
	$(call MODEL_RECORD,$(MSWEEP),model_sweep,--sweep,model_sweep_tt.csv)

# The transistors' two-tone over input power beside the model's (outside CI): the model
# bench fits the model at tt, then runs the same pairs on the mixer path (core.sp's circuit,
# as the worst of its mismatch samples, whose IIP2 the model is given) and on the model, from
# -40 to -10 dBm a tone in 5 dB steps; the CSV holds both (the mixer path's columns ip_*).
TWOTONE := build/two-tone
two-tone: setup layout model
	$(call MODEL_RECORD,$(TWOTONE),two_tone,--two-tone,two_tone_tt.csv)

# The datasheet's plots (doc/*.png) from the run records: a whole `signoff run` of
# signoff/bielt.toml (RUNS: its build folder), make crossings, make corners (the
# rectifier_law thresholds), make model-sweep; and the drawn core from its GDS (KLayout's
# Python, $(PYTHON_EXE)).
RUNS ?= build/signoff/bielt
plots: setup layout
	$(PY) doc/plots.py --runs $(RUNS) --crossings build/crossings --blocks build/blocks/corners \
	  --sweep $(MSWEEP)/model_sweep_tt.csv --out doc
	$(PYTHON_EXE) layout/plot_core.py build/layout/gilbert_core.gds doc/gilbert_core_layout.png

# The I/Q pair (signoff/bielt_iq.toml), outside CI: the iq bench at a corner (nominal, no
# mismatch samples), at LO2's duty off 50%, and at the crossings; the pair's block benches
# on the schematics. Figures on signoff sim's last lines, decks and logs in build/iq*/,
# recorded in docs/blocks.md.
IQ_BLOCKS := lo_divider lo_buffer iq_bias lo_detect
iq: setup layout
	signoff sim signoff/bielt_iq.toml iq --corner $(CORNER) --samples 0 --out build/iq/$(CORNER)
iq-blocks: setup
	signoff sim signoff/bielt_iq.toml $(IQ_BLOCKS) --schematic --corner tt,ss_hot,ss_cold,ff_cold -j $(J) --out build/iq-blocks
iq-duty: setup layout
	signoff sim signoff/bielt_iq.toml iq --corner tt --at lo2duty=0.495,0.505 --samples 0 -j $(J) --out build/iq-duty
iq-crossings: setup layout
	@failed=""; for x in $(CROSSINGS); do IFS=: read n c v t <<< "$$x"; echo "== crossing $$n: $$c at $$v V, $$t C"; \
	  signoff sim benches/crossings_iq.toml $(IQ_BLOCKS) --schematic --corner $$c --at vdd=$$v --at temp=$$t -j $(J) \
	    --out build/iq-crossings/$$n || failed="$$failed $$n(blocks)"; \
	  signoff sim benches/crossings_iq.toml iq --corner $$c --at vdd=$$v --at temp=$$t --samples 0 \
	    --out build/iq-crossings/$$n-iq || failed="$$failed $$n(iq)"; done; \
	if [ -n "$$failed" ]; then echo "iq-crossings: runs that failed:$$failed"; exit 1; fi

# The pair's self-test records (outside CI; CI runs iq_bist at ss_hot alone): iq_bist at
# the other three corners; and benches of iq_bist changed by one stated substitution (sed),
# written to build/iq-records/ with a first line that says so and run through signoff sim
# from a configuration there that includes signoff/bielt_iq.toml: the tone 10 dB lower
# at every corner, LO2 absent at ss_hot and ff_cold, LO2 the iq bench's trapezoid at
# ss_hot, IBIAS absent at tt, from power-up at
# tt (every node at 0 V, TEST_EN 1 us later), and a 110 ohm bridge across the Q channel's
# Gm drains at tt. All 13 runs at once (a run takes one core for about 20 minutes), each
# group's log in build/iq-records/; meas.iq_selftest reads each run; recorded in
# docs/blocks.md.
IQREC := build/iq-records
IQ_RECORDS := iq_bist_low iq_bist_no_lo2 iq_bist_trapezoid iq_bist_no_ibias iq_bist_power_up iq_bist_bridge_q
iq-records: setup rtl layout
	mkdir -p $(IQREC)
	sed 's/^Vlo2p lo2ps 0 SIN.*/Vlo2p lo2ps 0 0/; s/^Vlo2n lo2ns 0 SIN.*/Vlo2n lo2ns 0 0/' benches/common/lo2_sine.sp > $(IQREC)/lo2_absent.sp
	test $$(grep -c ' 0 0$$' $(IQREC)/lo2_absent.sp) = 2
	sed 's/^Ibias 0 ibs .*/Ibias 0 ibs 0/' benches/common/pins_iq.sp > $(IQREC)/pins_no_ibias.sp
	{ echo '* iq_bist with the tone 10 dB lower, -35 dBm (generated by make iq-records from benches/iq_bist.sp)'; \
	  sed '1d; s/^Vtp tps 0 SIN(0 25.149m 2.42G)/Vtp tps 0 SIN(0 7.953m 2.42G)/; s/^Vtn tns 0 SIN(0 -25.149m 2.42G)/Vtn tns 0 SIN(0 -7.953m 2.42G)/' benches/iq_bist.sp; } > $(IQREC)/iq_bist_low.sp
	test $$(grep -c '7.953m' $(IQREC)/iq_bist_low.sp) = 2
	{ echo '* iq_bist with LO2 absent, its sources at 0 V behind their 50 ohm (generated by make iq-records from benches/iq_bist.sp)'; \
	  sed '1d; s#benches/common/lo2_sine.sp#$(IQREC)/lo2_absent.sp#' benches/iq_bist.sp; } > $(IQREC)/iq_bist_no_lo2.sp
	{ echo '* iq_bist with LO2 the trapezoid of the iq bench (generated by make iq-records from benches/iq_bist.sp)'; \
	  sed '1d; s#^\.param ib0=100u$$#.param ib0=100u lo2duty=0.5#; s#benches/common/lo2_sine.sp#benches/common/lo2_trapezoid.sp#' benches/iq_bist.sp; } > $(IQREC)/iq_bist_trapezoid.sp
	grep -q 'lo2duty=0.5' $(IQREC)/iq_bist_trapezoid.sp
	{ echo '* iq_bist with IBIAS absent (generated by make iq-records from benches/iq_bist.sp)'; \
	  sed '1d; s#benches/common/pins_iq.sp#$(IQREC)/pins_no_ibias.sp#' benches/iq_bist.sp; } > $(IQREC)/iq_bist_no_ibias.sp
	{ echo '* iq_bist from power-up: every node at 0 V, IBIAS ramping from 0, the kick at 3-6 ns, TEST_EN at 1 us (generated by make iq-records from benches/iq_bist.sp)'; \
	  sed '1d; /^\.ic /d; /floating gates at VSS at the start/d; s#^\.param ib0=100u#.param ib0=0#; s#^Ikick .*#Ikick 0 xip.xan.lip PWL(0 0 3n 0 3.01n 1u 6n 1u 6.01n 0)#; s#PWL(0 0 60n 0 60.1n {vdd})#PWL(0 0 1u 0 1.0001u {vdd})#; s#^tran 10p 1.97u 0.98u 10p$$#tran 10p $(IQ_POWER_UP_STOP) $(IQ_POWER_UP_FROM) 10p uic#' benches/iq_bist.sp; } > $(IQREC)/iq_bist_power_up.sp
	grep -q ' uic$$' $(IQREC)/iq_bist_power_up.sp
	{ echo '* iq_bist with a 110 ohm bridge across the Q channel s Gm drains (generated by make iq-records from benches/iq_bist.sp)'; \
	  sed '1d; s#^Rte tes test_en 50#Rte tes test_en 50\nRbridge xip.xan.xgcq.csp xip.xan.xgcq.csn 110#' benches/iq_bist.sp; } > $(IQREC)/iq_bist_bridge_q.sp
	grep -q '^Rbridge' $(IQREC)/iq_bist_bridge_q.sp
	{ echo 'include = "signoff/bielt_iq.toml"'; for r in $(IQ_RECORDS); do \
	  printf '[[bench]]\nname = "%s"\ndeck = "$(IQREC)/%s.sp"\npost = "$(PY) -m meas.iq_selftest"\nminutes = 90\n' $$r $$r; done; } > $(IQREC)/records.toml
	@pids=""; \
	signoff sim signoff/bielt_iq.toml iq_bist --corner tt,ss_cold,ff_cold --samples 0 -j 3 --out $(IQREC)/bist > $(IQREC)/bist.log 2>&1 & pids="$$pids $$!:bist"; \
	signoff sim $(IQREC)/records.toml iq_bist_low --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out $(IQREC)/low > $(IQREC)/low.log 2>&1 & pids="$$pids $$!:low"; \
	signoff sim $(IQREC)/records.toml iq_bist_no_lo2 --corner ss_hot,ff_cold --samples 0 -j 2 --out $(IQREC)/no_lo2 > $(IQREC)/no_lo2.log 2>&1 & pids="$$pids $$!:no_lo2"; \
	signoff sim $(IQREC)/records.toml iq_bist_trapezoid --corner ss_hot --samples 0 --out $(IQREC)/trapezoid > $(IQREC)/trapezoid.log 2>&1 & pids="$$pids $$!:trapezoid"; \
	signoff sim $(IQREC)/records.toml iq_bist_no_ibias iq_bist_power_up iq_bist_bridge_q --corner tt --samples 0 -j 3 --out $(IQREC)/tt > $(IQREC)/tt.log 2>&1 & pids="$$pids $$!:tt"; \
	failed=""; for p in $$pids; do wait $${p%%:*} || failed="$$failed $${p#*:}"; done; \
	for g in bist low no_lo2 trapezoid tt; do echo "== $$g"; grep -v '^row\|^Not a sign-off' $(IQREC)/$$g.log; done; \
	if [ -n "$$failed" ]; then echo "iq-records: runs that failed:$$failed"; exit 1; fi

clean:
	rm -rf build
