# ----------------------------------------------------------------------
# Makefile  Fritone build, benches and checks
# ----------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/fritone.toml
BENCH   ?= wake_5mv
CORNER  ?= tt
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

export TMPDIR := /tmp

.PHONY: all build gmid seq seq-update gds model layout-png bench demo crossings logic flow test check clean

all: build

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------
build: gmid seq gds model

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py

doc/gmid.png: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --plot $@

seq: build/seq/fritone_seq.spice

build/seq/fritone_seq.json: rtl/fritone_seq.sv syn/synth.tcl
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -c syn/synth.tcl

build/seq/fritone_seq.spice: build/seq/fritone_seq.json scripts/seq2spice.py
	$(PYTHON) scripts/seq2spice.py $< $@

# The committed netlist must equal the built one; signoff's rebuilt check compares them.
seq-update: build/seq/fritone_seq.spice
	cp $< spice/fritone_seq.spice

model: build/models/fritone.osdi

build/models/fritone.osdi: models/fritone.va
	mkdir -p build/models
	openvaf $< -o $@

gds: build/gds/fritone_biquad.gds

build/gds/fritone_biquad.gds: scripts/draw_biquad.py
	$(PYTHON) scripts/draw_biquad.py --out $@

layout-png: doc/fritone_biquad_layout.png

doc/fritone_biquad_layout.png: build/gds/fritone_biquad.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@

# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo: build
	signoff sim $(CONFIG) wake_5mv --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff/fritone.sim.wake_5mv/spec/wake_5mv/tt/demo.txt doc/wake_5mv.png

# Block benches and key rows at the crossings of the ranges, outside CI
CROSSINGS := ss_cold,ff_hot_low,ss_low_rc,ff_high_rc

# A missed row is a result to record here, so make goes on past it.
crossings: build
	-signoff sim signoff/crossings/fritone_crossings.toml bias_block gm_block cmp_block rect_block \
		headroom biquad_ac threshold wake_6mv idle_noise --corner $(CROSSINGS) --out build/signoff/crossings
	-signoff sim signoff/crossings/fritone_crossings.toml biquad_block --schematic \
		--corner $(CROSSINGS) --out build/signoff/crossings_core

# Sequencer benches in Icarus, RTL and gates
logic:
	$(PYTHON) -m fritone.logic

# Stock flow of the sequencer, timed at the slow and fast corners
flow:
	flow/run.sh build/flow

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: build test
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
